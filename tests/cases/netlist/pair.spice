* inverter pair for the netlist reader tests, with comments, continuations and another cell
.subckt other A Y
XMO Y A A A sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt pair A Y VDD VSS W_DEFAULT=1
* the n device, its parameters over two lines
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42u ; the width in um
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1

XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=1.0
.ends
