* komdelay wakeup bench
*
* The run starts from a long stop: the operating point with PD asserted and
* CLK low, and the element in its state after a falling edge (the nodesets
* only guide the solver there). PD is released at time zero, and the 25 MHz
* clock rises first at 20 ns.
*
* The delay from CLK to OUT at half supply is taken on both edges of 30
* cycles. The settled delay of each direction is the mean of its last four
* delays, which begin 1.06 us after the release. t_wake_ns is the time from
* the release to the output edge of the last delay that lies more than 2 %
* from its direction's settled delay, or to the first output edge if none
* does. A run in which any delay is missing, or in which one of the last
* four lies outside 2 %, stops with an error and prints no t_wake_ns.
*
* With a 50 ps maximum step every delay lies within 0.25 % of a run at 20 ps
* at tt, and t_wake within 10 ps. Gear integration is used because the
* trapezoidal rule makes the reference's output current flip by about 1.5 %
* from step to step.

.options method=gear

* supply, power-down released at time zero
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vpd pd 0 pwl(0 {vdd} 100p 0)

* 25 MHz clock, first rising edge at 20 ns
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)

Xbias iref pd vdd 0 komdelay_bias
Xdut clk out outb iref pd vdd 0 komdelay_8n

* stated output load on both outputs
Cout out 0 50f
Coutb outb 0 50f

.nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.latch_q)=0 v(xdut.latch_qb)={vdd}
+ v(xdut.nenable)=0 v(xdut.penable)={vdd} v(out)=0 v(outb)={vdd}

.control
set num_threads=1
let cycles = 30
let averaged = 4
tran 10p 1220n 0 50p
let half = v(half)[0]

* delay and output crossing of every edge
* A failed meas leaves its vector as it was, so each one starts at -1. The
* delay is taken with trig and targ, not as a difference of crossing times,
* because meas hands its result over with seven digits, 1 ps at 1 us.
let rise = vector(cycles)
let fall = vector(cycles)
let rise_out = vector(cycles)
let fall_out = vector(cycles)
let missing = 0
let k = 0
while k < cycles
  let start = 19e-9 + k * 40e-9
  let delay_s = -1
  let out_s = -1
  meas tran delay_s trig v(clk) val=$&half rise=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
  meas tran out_s when v(out)=$&half rise=1 td=$&start
  if delay_s <= -1 | out_s < 0
    let missing = missing + 1
  end
  let rise[k] = delay_s * 1e9
  let rise_out[k] = out_s * 1e9
  let start = start + 20e-9
  let delay_s = -1
  let out_s = -1
  meas tran delay_s trig v(clk) val=$&half fall=1 td=$&start targ v(out) val=$&half fall=1 td=$&start
  meas tran out_s when v(out)=$&half fall=1 td=$&start
  if delay_s <= -1 | out_s < 0
    let missing = missing + 1
  end
  let fall[k] = delay_s * 1e9
  let fall_out[k] = out_s * 1e9
  let k = k + 1
end
if missing > 0
  echo Error: $&missing of the delays are missing and no t_wake is given
  quit 1
end

* print every delay
let k = 0
while k < cycles
  let number = k + 1
  set tag = $&number
  let rise_value = rise[k]
  let fall_value = fall[k]
  if number < 10
    echo rise_0{$tag}_ns = $&rise_value
    echo fall_0{$tag}_ns = $&fall_value
  else
    echo rise_{$tag}_ns = $&rise_value
    echo fall_{$tag}_ns = $&fall_value
  end
  let k = k + 1
end

* settled delays from the last few of each direction
let first = cycles - averaged
let last = cycles - 1
let td_rise_settled_ns = mean(rise[first,last])
let td_fall_settled_ns = mean(fall[first,last])
print td_rise_settled_ns td_fall_settled_ns

* wake-up time at the output edge of the last delay outside 2 %
let t_wake_ns = rise_out[0]
let late = -1
let k = 0
while k < cycles
  if abs(rise[k] - td_rise_settled_ns) > 0.02 * td_rise_settled_ns
    let t_wake_ns = rise_out[k]
    let late = k
  end
  if abs(fall[k] - td_fall_settled_ns) > 0.02 * td_fall_settled_ns
    let t_wake_ns = fall_out[k]
    let late = k
  end
  let k = k + 1
end
if late >= first
  echo Error: a delay among the last $&averaged lies outside 2 % and the run is too short to settle
  quit 1
end
print t_wake_ns
.endc
.end
