* komdelay power-down after an edge
*
* CLK falls at 60 ns and PD is asserted 20 ns later, as the port rule asks.
* OUT must already be low, stay low through the power-down and after it.

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Iref vdd iref {stand_in_current}
Vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Vpd pd 0 pwl(0 0 80n 0 80.1n {vdd} 300n {vdd} 300.1n 0)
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
meas tran out_after_v max v(out) from=300n to=400n
let out_fall_ns = (out_fall_s - 60.05e-9) * 1e9
print out_in_pd_v out_fall_ns out_after_v
.endc
.end
