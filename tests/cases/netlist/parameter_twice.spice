* a width given twice
.subckt pair A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 W=0.84
.ends
