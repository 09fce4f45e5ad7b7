* komdelay delay bench
*
* The element takes IREF from its bias reference, which runs from the
* operating point on.

* supply and reference
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Xbias iref pd vdd 0 komdelay_bias

* 25 MHz clock, first rising edge at 20 ns, second cycle measured
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)

Xdut clk out outb iref pd vdd 0 komdelay_8n

* stated output load on both outputs
Cout out 0 50f
Coutb outb 0 50f

.control
set num_threads=1
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran td_rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran td_fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
meas tran td_outb_rise_s trig v(clk) val=$&half rise=1 td=50n targ v(outb) val=$&half fall=1 td=50n
meas tran td_outb_fall_s trig v(clk) val=$&half fall=1 td=70n targ v(outb) val=$&half rise=1 td=70n
meas tran idd_a avg i(vdd) from=60n to=100n
let td_rise_ns = td_rise_s * 1e9
let td_fall_ns = td_fall_s * 1e9
let skew_ns = td_rise_ns - td_fall_ns
let td_outb_rise_ns = td_outb_rise_s * 1e9
let td_outb_fall_ns = td_outb_fall_s * 1e9
let idd_ua = abs(idd_a) * 1e6
print td_rise_ns td_fall_ns skew_ns td_outb_rise_ns td_outb_fall_ns idd_ua
.endc
.end
