* komdelay crossing test reference, never simulated
.subckt komdelay_bias IREF PD VDD VSS
XRREF VSS A VSS sky130_fd_pr__res_xhigh_po W=0.69 L=144.43 mult=1 m=1
.ends
