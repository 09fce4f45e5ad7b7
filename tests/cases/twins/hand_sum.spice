* twins case: Q and QB wired in Magic's forms
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
X0 qb q_charge VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29
+ ps=2.58 w=1 l=0.15
Cw0 q VSS 1.25e-15
Cw1 Q qb 4.0e-16
Cw2 q cs 0.5f
Cw3 q
* split by the writer
+ left_n 2.5E-16
c4 q_charge Q 300a
Cw5 qb VSS 1.1fF
Cw6 qb VDD .35e-15
Cw7 QB clk_i 0.0002p
Cw12 latch_q VSS 4e-15
Cw13 latch_qb VSS 4e-15
Cw14 set_n VSS 2e-15
Cw15 reset_n VSS 2e-15
Cw16 clk_pass VSS 2e-15
Cw17 clk_n VSS 2e-15
Cw18 clk_i VSS 3e-15
Cw19 clkb_i VSS 3e-15
Cw20 clk_dly VSS 2e-15
Cw21 clkb_dly VSS 2e-15
Cw22 clk_d VSS 1.5e-15
Cw23 clkb_d VSS 1.5e-15
Cw24 q_charge VSS 3e-15
Cw25 qb_charge VSS 3e-15
Cw26 latch_q_mid VSS 1e-15
Cw27 latch_qb_mid VSS 1e-15
Cw28 left_p VDD 4e-15
Cw29 right_p VDD 4e-15
Cw30 left_n VSS 4e-15
Cw31 right_n VSS 4e-15
Cw32 left_d VSS 2.5e-15
Cw33 right_d VSS 2.5e-15
Cw34 nenable VSS 6e-15
Cw35 penable VSS 6e-15
Cw36 q_charge_n VSS 2e-15
Cw37 qb_charge_n VSS 2e-15
Cw38 q_charge_mid VSS 1e-15
Cw39 qb_charge_mid VSS 1e-15
Cw40 q_charge_low VSS 1e-15
Cw41 qb_charge_low VSS 1e-15
.ends komdelay_8n
