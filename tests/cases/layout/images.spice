* pass gate and inverter for the image pair tests
.subckt images CLK_BAR OUT_A OUT_B VDD VSS
XTGN CLK_BAR VDD CLK_PASS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XTGP CLK_BAR VSS CLK_PASS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XCKNN CLK_N CLK_BAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XCKNP CLK_N CLK_BAR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XWIDE OUT_A CLK_PASS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XLOADN OUT_B CLK_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
.ends
