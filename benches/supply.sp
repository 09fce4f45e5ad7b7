* komdelay supply bench
*
* The delay bench runs three times, at 1.62, 1.80 and 1.98 V, at the corner's
* process, passives and temperature. Each run restarts after alterparam and
* reset. sv is the largest magnitude of (dtd/td)/(dVdd/Vdd) over the two
* segments and both edges, with td and Vdd taken at 1.80 V.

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

* delays at each supply, kept in the const plot, which every later plot sees
alterparam vdd = 1.62
reset
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
set here = $curplot
setplot const
let td_rise_162_ns = {$here}.rise_s * 1e9
let td_fall_162_ns = {$here}.fall_s * 1e9
setplot $here
alterparam vdd = 1.80
reset
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
set here = $curplot
setplot const
let td_rise_180_ns = {$here}.rise_s * 1e9
let td_fall_180_ns = {$here}.fall_s * 1e9
setplot $here
alterparam vdd = 1.98
reset
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
set here = $curplot
setplot const
let td_rise_198_ns = {$here}.rise_s * 1e9
let td_fall_198_ns = {$here}.fall_s * 1e9
setplot $here

* sensitivity
print td_rise_162_ns td_rise_180_ns td_rise_198_ns td_fall_162_ns td_fall_180_ns td_fall_198_ns
let segments = vector(4)
let segments[0] = abs((td_rise_180_ns - td_rise_162_ns) / td_rise_180_ns / ((1.80 - 1.62) / 1.80))
let segments[1] = abs((td_rise_198_ns - td_rise_180_ns) / td_rise_180_ns / ((1.98 - 1.80) / 1.80))
let segments[2] = abs((td_fall_180_ns - td_fall_162_ns) / td_fall_180_ns / ((1.80 - 1.62) / 1.80))
let segments[3] = abs((td_fall_198_ns - td_fall_180_ns) / td_fall_180_ns / ((1.98 - 1.80) / 1.80))
let sv = vecmax(segments)
print sv
.endc
.end
