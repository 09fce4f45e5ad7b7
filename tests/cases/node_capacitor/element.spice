* extracted-style element lines for the node capacitor study tests
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
X0 VSS q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.59 as=18.6 ps=157.5 w=1.3 l=1
X1 left_n q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X2 VSS qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.59 as=0 ps=0 w=1.3 l=1
X3 VSS q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.59 as=0 ps=0 w=1.3 l=1
X4 VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7424 pd=5.7 as=0 ps=0 w=2.56 l=1.5
X5 VSS qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.59 as=0 ps=0 w=1.3 l=1
X6 right_p q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.8004 pd=6.1 as=0.8004 ps=6.1 w=2.76 l=0.5
X7 VDD qb left_p VDD sky130_fd_pr__pfet_01v8 ad=0.8004 pd=6.1 as=0.8004 ps=6.1 w=2.76 l=0.5
X8 q nenable left_p VDD sky130_fd_pr__pfet_01v8 ad=0.8004 pd=6.1 as=0.8004 ps=6.1 w=2.76 l=0.15
C0 q VSS 9.4f
.ends komdelay_8n
