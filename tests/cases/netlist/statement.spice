* a parameter statement inside the cell
.subckt pair A Y VDD VSS
.param width=0.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
