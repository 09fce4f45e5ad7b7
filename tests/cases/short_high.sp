* komdelay short high phase
*
* One normal clock cycle, then a rising edge followed by a high phase of
* t_high. The falling delay after the short phase is printed with the normal
* one. td_short_fall_ns is the time from the late falling edge of CLK to OUT
* falling, so an edge that came early shows as a short figure.

.param t_high=12n
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Iref vdd iref {stand_in_current}
Vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd}
+ {60.1n + t_high} {vdd} {60.2n + t_high} 0 200n 0)
Xdut clk out outb iref pd vdd 0 komdelay_8n
Cout out 0 50f
Coutb outb 0 50f

.control
set num_threads=1
tran 10p 200n 0 20p
let half = v(half)[0]
meas tran td_normal_s trig v(clk) val=$&half fall=1 td=30n targ v(out) val=$&half fall=1 td=30n
meas tran td_short_s trig v(clk) val=$&half fall=1 td=65n targ v(out) val=$&half fall=1 td=65n
meas tran out_falls_after_s when v(out)=$&half fall=1 td=65n
meas tran out_rises_s when v(out)=$&half rise=1 td=55n
let td_normal_ns = td_normal_s * 1e9
let td_short_fall_ns = td_short_s * 1e9
let out_high_ns = (out_falls_after_s - out_rises_s) * 1e9
print td_normal_ns td_short_fall_ns out_high_ns
.endc
.end
