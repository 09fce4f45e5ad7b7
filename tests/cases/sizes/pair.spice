* inverter pair for the sizes tests
.subckt pair A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends
