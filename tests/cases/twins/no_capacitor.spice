* twins case: devices and no capacitor
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
X0 latch_qb reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 latch_q set_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends komdelay_8n
