* komdelay temperature bench
*
* The delay bench runs three times, at 0, 27 and 85 C, at the corner's
* process, passives and supply. The temperature is set with option temp
* after each reset, because reset drops a temperature set before it.
* st_ppm is the largest magnitude of dtd/(td dT) over the two segments and
* both edges, with td taken at 27 C, in ppm/C.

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

* delays at each temperature, kept in the const plot, which every later plot sees
reset
option temp = 0
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
set here = $curplot
setplot const
let td_rise_0_ns = {$here}.rise_s * 1e9
let td_fall_0_ns = {$here}.fall_s * 1e9
setplot $here
reset
option temp = 27
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
set here = $curplot
setplot const
let td_rise_27_ns = {$here}.rise_s * 1e9
let td_fall_27_ns = {$here}.fall_s * 1e9
setplot $here
reset
option temp = 85
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
set here = $curplot
setplot const
let td_rise_85_ns = {$here}.rise_s * 1e9
let td_fall_85_ns = {$here}.fall_s * 1e9
setplot $here

* sensitivity
print td_rise_0_ns td_rise_27_ns td_rise_85_ns td_fall_0_ns td_fall_27_ns td_fall_85_ns
let segments = vector(4)
let segments[0] = abs((td_rise_27_ns - td_rise_0_ns) / (td_rise_27_ns * (27 - 0))) * 1e6
let segments[1] = abs((td_rise_85_ns - td_rise_27_ns) / (td_rise_27_ns * (85 - 27))) * 1e6
let segments[2] = abs((td_fall_27_ns - td_fall_0_ns) / (td_fall_27_ns * (27 - 0))) * 1e6
let segments[3] = abs((td_fall_85_ns - td_fall_27_ns) / (td_fall_27_ns * (85 - 27))) * 1e6
let st_ppm = vecmax(segments)
print st_ppm
.endc
.end
