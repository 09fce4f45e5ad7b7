* a kit capacitor with one node
.subckt pair A Y VDD VSS
XC1 Y sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
