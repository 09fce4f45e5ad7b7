* komdelay standby bench
*
* The clock makes an edge to each level and then stops, 40 ns before PD is
* asserted, so that no edge is in progress when the mirror turns off. The
* standby current is the average supply current from 100 us to 200 us after
* PD rises. The charge that PD moves takes microseconds to leave the floating
* nodes. On the schematic netlists this window reads within 0.04 % of a
* window from 1 ms to 2 ms at tt, 1.4 % (2 pA) at ss_cold and 0.001 % at
* ff_hot. The flat PWL corners of PD put time points on the window's ends,
* because avg does not interpolate at its limits, and past the end of the
* run it gives zero, which the control block refuses. A second transient
* holds CLK high after alterparam and reset.

.options method=gear
.param held_high=0
.param level_held={vdd*held_high} level_other={vdd*(1-held_high)}

* supply, power-down asserted at 100 ns
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 0 100n 0 100.1n {vdd} 100.1001u {vdd} 200.1001u {vdd})

* edges to the other level and back, then still from 60.1 ns
Vclk clk 0 pwl(0 {level_held} 20n {level_held} 20.1n {level_other} 60n {level_other} 60.1n {level_held})

Xbias iref pd vdd 0 komdelay_bias
Xdut clk out outb iref pd vdd 0 komdelay_8n

* stated output load on both outputs
Cout out 0 50f
Coutb outb 0 50f

.nodeset v(xdut.q)={level_held} v(xdut.qb)={level_other} v(xdut.latch_q)={level_held} v(xdut.latch_qb)={level_other}
+ v(xdut.nenable)={level_held} v(xdut.penable)={level_other} v(out)={level_held} v(outb)={level_other}

.control
set num_threads=1
set window_from = 100.1001e-6
set window_to = 200.1001e-6

* clock held low
tran 100p 200.1001u 0 20u
meas tran out_low_v find v(out) at=99n
meas tran idd_low_a avg i(vdd) from=$window_from to=$window_to
let istandby_low_na = abs(idd_low_a) * 1e9

* check the window, because avg gives zero past the end of the run
let end_s = time[length(time) - 1]
if end_s < $window_to | idd_low_a = 0
  echo Error: the window ends after the run and no istandby is given
  quit 1
end

* keep the low figure, because the next transient starts a new plot
set low_na = $&istandby_low_na

* clock held high
alterparam held_high=1
reset
tran 100p 200.1001u 0 20u
meas tran out_high_v find v(out) at=99n
meas tran idd_high_a avg i(vdd) from=$window_from to=$window_to
let istandby_high_na = abs(idd_high_a) * 1e9
let end_s = time[length(time) - 1]
if end_s < $window_to | idd_high_a = 0
  echo Error: the window ends after the run and no istandby is given
  quit 1
end
let istandby_low_na = $low_na

* larger of the two
let istandby_na = istandby_low_na
if istandby_high_na > istandby_low_na
  let istandby_na = istandby_high_na
end
print istandby_low_na istandby_high_na istandby_na
.endc
.end
