* komdelay crossing test element, never simulated
.subckt komdelay_8n CLK OUT OUTB IREF PD VDD VSS
.ends
