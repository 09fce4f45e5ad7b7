* a kit resistor with one node too many
.subckt pair A Y VDD VSS
XR1 A Y VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=40 mult=1 m=1
.ends
