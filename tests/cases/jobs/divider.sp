* divider for the runner tests, VOLTS across 1 kOhm
V1 a 0 VOLTS
R1 a 0 1k
.control
set num_threads=1
op
let current_ma = -i(v1) * 1000
print current_ma
.endc
.end
