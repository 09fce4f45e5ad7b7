* variant cell lines for the characterisation tests
.subckt komdelay_16n CLK OUT OUTB IREF PD VDD VSS
XM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
