* komdelay short low phase
*
* One normal clock cycle, then a falling edge followed by a low phase of
* t_low. The rising delay after the short phase is printed with the normal
* one. td_short_rise_ns is the time from the late rising edge of CLK to OUT
* rising, so an edge that came early shows as a short figure.

.param t_low=12n
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Iref vdd iref {stand_in_current}
Vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ {80.1n + t_low} 0 {80.2n + t_low} {vdd} 200n {vdd})
Xdut clk out outb iref pd vdd 0 komdelay_8n
Cout out 0 50f
Coutb outb 0 50f

.control
set num_threads=1
tran 10p 200n 0 20p
let half = v(half)[0]
meas tran td_normal_s trig v(clk) val=$&half rise=1 td=55n targ v(out) val=$&half rise=1 td=55n
meas tran td_short_s trig v(clk) val=$&half rise=1 td=85n targ v(out) val=$&half rise=1 td=85n
meas tran out_rises_after_s when v(out)=$&half rise=1 td=85n
meas tran out_falls_s when v(out)=$&half fall=1 td=75n
let td_normal_ns = td_normal_s * 1e9
let td_short_rise_ns = td_short_s * 1e9
let out_low_ns = (out_rises_after_s - out_falls_s) * 1e9
print td_normal_ns td_short_rise_ns out_low_ns
.endc
.end
