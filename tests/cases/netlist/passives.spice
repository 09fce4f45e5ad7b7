* a kit resistor and a kit capacitor with their own node counts
.subckt pair A Y VDD VSS
XR1 A Y VSS sky130_fd_pr__res_xhigh_po W=0.69 L=40 mult=1 m=1
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
