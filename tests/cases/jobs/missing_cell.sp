* a call of a subcircuit that no file defines
V1 a 0 1
X1 a 0 nosuch_cell
.control
set num_threads=1
op
.endc
.end
