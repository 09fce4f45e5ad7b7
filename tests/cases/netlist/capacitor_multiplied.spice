* a kit capacitor multiplied with MF
.subckt pair A Y VDD VSS
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1
.ends
