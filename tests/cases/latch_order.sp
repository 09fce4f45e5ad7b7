* komdelay sense latch order test
*
* The second clock cycle is measured. The latch must not switch on the linear
* discharge of the node that the current source pulls down, so each output
* edge must come after the charging node has crossed half supply.

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Iref vdd iref {stand_in_current}
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Xdut clk out outb iref pd vdd 0 komdelay_8n
Cout out 0 50f
Coutb outb 0 50f

.control
set num_threads=1
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran q_rise_s when v(xdut.q)=$&half rise=1 td=60n
meas tran out_rise_s when v(out)=$&half rise=1 td=60n
meas tran qb_rise_s when v(xdut.qb)=$&half rise=1 td=80n
meas tran out_fall_s when v(out)=$&half fall=1 td=80n
let out_after_q_ns = (out_rise_s - q_rise_s) * 1e9
let out_after_qb_ns = (out_fall_s - qb_rise_s) * 1e9
print out_after_q_ns out_after_qb_ns
.endc
.end
