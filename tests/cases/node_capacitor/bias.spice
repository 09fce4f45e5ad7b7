* schematic-style reference lines for the node capacitor study tests
.subckt komdelay_bias IREF PD VDD VSS
XMDO IREF D VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMPO IREF G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=21 nf=42 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XRS D TS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=52.2 mult=1 m=1
.ends
