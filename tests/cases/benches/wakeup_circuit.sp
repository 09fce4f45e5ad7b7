* synthetic wakeup circuit
*
* CLK crosses half supply 50 ps after each pulse corner. OUT is a PWL source
* whose crossings the test places at known delays after those of CLK.

Vhalf half 0 0.9
Vclk clk 0 pulse(0 1.8 20n 100p 100p 19.9n 40n)
Vout out 0 pwl(@OUT@)

@CONTROL@
.end
