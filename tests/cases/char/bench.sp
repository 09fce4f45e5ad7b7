* bench lines for the characterisation tests
Xbias iref pd vdd 0 komdelay_bias
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Xdut clk out outb iref pd vdd 0 komdelay_8n
.control
tran 10p 100n 0 20p
meas tran rise_s trig v(clk) val=0.9 rise=1 td=50n targ v(out) val=0.9 rise=1 td=50n
meas tran fall_s trig v(clk) val=0.9 fall=1 td=70n targ v(out) val=0.9 fall=1 td=70n
meas tran idd_a avg i(vdd) from=60n to=100n
.endc
