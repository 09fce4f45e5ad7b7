* komdelay power-down during an edge
*
* CLK falls at 60 ns and PD is asserted on the same edge, against the port
* rule. The falling delay is still in progress when the mirror turns off.

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Iref vdd iref {stand_in_current}
Vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Vpd pd 0 pwl(0 0 60n 0 60.1n {vdd} 300n {vdd} 300.1n 0)
Xdut clk out outb iref pd vdd 0 komdelay_8n
Cout out 0 50f
Coutb outb 0 50f

.control
set num_threads=1
tran 20p 400n 0 50p
let half = v(half)[0]
meas tran out_in_pd_v find v(out) at=290n
meas tran q_in_pd_v find v(xdut.q) at=290n
meas tran out_fall_s when v(out)=$&half fall=1 td=60n
let out_after_release_ns = (out_fall_s - 300.05e-9) * 1e9
print out_in_pd_v q_in_pd_v out_after_release_ns
.endc
.end
