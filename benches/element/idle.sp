* komdelay idle bench, element alone
*
* The first delay after a long idle is taken from the operating point with
* CLK held at one level, which is the limit of an idle of any length. The
* element rests in the state after an edge to that level, and the nodesets
* only guide the solver there. A second transient restarts from the other
* level after alterparam and reset, so the bench takes seconds, where a 10 us
* idle at a fine step takes minutes.

.param start_high=0
.param level_a={vdd*start_high} level_b={vdd*(1-start_high)}

* supply and ideal reference current
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
.include komdelay_8n_iref.sp
Iref vdd iref {iref_stand_in}

* one edge at 5 ns after the idle, then a normal phase
Vclk clk 0 pwl(0 {level_a} 5n {level_a} 5.1n {level_b} 45n {level_b} 45.1n {level_a})

Xdut clk out outb iref pd vdd 0 komdelay_8n

* stated output load on both outputs
Cout out 0 50f
Coutb outb 0 50f

.nodeset v(xdut.q)={level_a} v(xdut.qb)={level_b} v(xdut.latch_q)={level_a} v(xdut.latch_qb)={level_b}
+ v(xdut.nenable)={level_a} v(xdut.penable)={level_b} v(out)={level_a} v(outb)={level_b}

.control
set num_threads=1
tran 10p 30n 0 20p
let half = v(half)[0]
meas tran td_rise_s trig v(clk) val=$&half rise=1 targ v(out) val=$&half rise=1
let td_rise_ns = td_rise_s * 1e9
print td_rise_ns
alterparam start_high=1
reset
tran 10p 30n 0 20p
let half = v(half)[0]
meas tran td_fall_s trig v(clk) val=$&half fall=1 targ v(out) val=$&half fall=1
let td_fall_ns = td_fall_s * 1e9
print td_fall_ns
.endc
.end
