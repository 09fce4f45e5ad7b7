* two lone M1 devices at two gate voltages, drain at half supply

vsupply supply 0 {vdd}
vdrain drain 0 {vdd/2}
vgate_low gate_low 0 {vdd - gate_low}
vgate_high gate_high 0 {vdd - gate_high}

.control
set num_threads=1
op
let low_a = abs(@m.xm1_low.msky130_fd_pr__pfet_01v8[id])
let high_a = abs(@m.xm1_high.msky130_fd_pr__pfet_01v8[id])
print low_a high_a
.endc
.end
