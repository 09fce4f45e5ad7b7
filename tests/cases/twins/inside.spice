* twins case: Q 0.099 fF above QB
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
Cw0 q VSS 5e-15
Cw1 qb VSS 5e-15
Cw2 cs VSS 2e-15
Cw4 set_n VSS 2e-15
Cw5 reset_n VSS 2e-15
Cw6 clk_pass VSS 2e-15
Cw7 clk_n VSS 2e-15
Cw8 clk_i VSS 3e-15
Cw9 clkb_i VSS 3e-15
Cw10 clk_dly VSS 2e-15
Cw11 clkb_dly VSS 2e-15
Cw12 clk_d VSS 1.5e-15
Cw13 clkb_d VSS 1.5e-15
Cw14 q_charge VSS 3e-15
Cw15 qb_charge VSS 3e-15
Cw16 latch_q_mid VSS 1e-15
Cw17 latch_qb_mid VSS 1e-15
Cw18 left_p VDD 4e-15
Cw19 right_p VDD 4e-15
Cw20 left_n VSS 4e-15
Cw21 right_n VSS 4e-15
Cw22 left_d VSS 2.5e-15
Cw23 right_d VSS 2.5e-15
Cw24 nenable VSS 6e-15
Cw25 penable VSS 6e-15
Cw26 q_charge_n VSS 2e-15
Cw27 qb_charge_n VSS 2e-15
Cw28 q_charge_mid VSS 1e-15
Cw29 qb_charge_mid VSS 1e-15
Cw30 q_charge_low VSS 1e-15
Cw31 qb_charge_low VSS 1e-15
Cw32 q cs 3e-16
Cw33 qb cs 3e-16
Cw34 q VSS 9.9e-17
.ends komdelay_8n
