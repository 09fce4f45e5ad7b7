* extracted-style element lines for the charge-sharing study tests
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
X0 qb qb_charge VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 VDD q_charge q VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.15
X2 VDD clk_d q_charge VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 VDD q_charge q_charge_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 VSS q_charge q_charge_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 qb q_charge_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 VSS qb_charge_n q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 qb penable left_d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 left_d nenable qb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 left_d clk_i cs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 qb penable left_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X11 right_d nenable q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 cs clkb_i right_d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 q nenable right_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X14 cs IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
Cw1 qb VSS 1.5e-15
Cw2 VDD q 1.2e-15
.ends
