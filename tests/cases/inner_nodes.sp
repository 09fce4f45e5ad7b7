* komdelay inner node levels
*
* The delay bench with the extremes of the thyristors' inner nodes printed.
* The keepers must hold LEFT_P and RIGHT_P near VDD and LEFT_N near VSS.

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
meas tran left_p_max max v(xdut.left_p) from=30n to=100n
meas tran right_p_max max v(xdut.right_p) from=30n to=100n
meas tran left_n_min min v(xdut.left_n) from=30n to=100n
meas tran left_d_min min v(xdut.left_d) from=30n to=100n
let p_over_vdd_v = max(left_p_max, right_p_max) - half * 2
print p_over_vdd_v left_n_min left_d_min
.endc
.end
