* extracted-style element lines for the Q_CHARGE study tests
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
X0 VDD q_charge q VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 VDD qb_charge qb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 enable_2 enable_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=1
X3 enable_2 enable_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X4 VSS enable_2 enable_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X5 VDD enable_2 enable_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X6 nenable enable_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
