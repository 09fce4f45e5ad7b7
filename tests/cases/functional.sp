* komdelay functional test
*
* Two full clock cycles, then the clock stopped high for 1 us and low for
* 1 us. IREF is fed from its own supply so that idd is the element's own.

Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Iref vref iref {stand_in_current}

* edges at 20, 60, 100, 140 and 180 ns, then high until 1180 ns
Vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd}
+ 140n {vdd} 140.1n 0 180n 0 180.1n {vdd} 1180n {vdd} 1180.1n 0 2200n 0)

Xdut clk out outb iref pd vdd 0 komdelay_8n
Cout out 0 50f
Coutb outb 0 50f

.control
set num_threads=1
tran 20p 2200n 0 50p
let half = v(half)[0]
meas tran td_rise_s trig v(clk) val=$&half rise=1 td=95n targ v(out) val=$&half rise=1 td=95n
meas tran td_fall_s trig v(clk) val=$&half fall=1 td=135n targ v(out) val=$&half fall=1 td=135n
meas tran td_rise_b_s trig v(clk) val=$&half rise=1 td=95n targ v(outb) val=$&half fall=1 td=95n
meas tran td_stop_high_s trig v(clk) val=$&half fall=1 td=1175n targ v(out) val=$&half fall=1 td=1175n
meas tran out_rise_v find v(out) at=120n
meas tran outb_rise_v find v(outb) at=120n
meas tran out_fall_v find v(out) at=160n
meas tran outb_fall_v find v(outb) at=160n
meas tran out_high_v find v(out) at=1175n
meas tran outb_high_v find v(outb) at=1175n
meas tran out_low_v find v(out) at=2195n
meas tran outb_low_v find v(outb) at=2195n
meas tran idd_high_a avg i(vdd) from=1000n to=1175n
meas tran idd_low_a avg i(vdd) from=2000n to=2195n
let td_rise_ns = td_rise_s * 1e9
let td_fall_ns = td_fall_s * 1e9
let td_rise_outb_ns = td_rise_b_s * 1e9
let td_stop_high_ns = td_stop_high_s * 1e9
let idd_high_na = abs(idd_high_a) * 1e9
let idd_low_na = abs(idd_low_a) * 1e9
print td_rise_ns td_fall_ns td_rise_outb_ns td_stop_high_ns
print out_rise_v outb_rise_v out_fall_v outb_fall_v out_high_v outb_high_v out_low_v outb_low_v
print idd_high_na idd_low_na
.endc
.end
