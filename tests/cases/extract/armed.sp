* armed state of the left thyristor, Q held low

* supplies, clock and reference
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 {vdd}
vpd PD 0 0
iref VDD IREF {iref}

* left thyristor armed, precharge released, holds off
vclk_i CLK_I 0 {vdd}
vclkb_i CLKB_I 0 0
vlatch_q LATCH_Q 0 0
vlatch_qb LATCH_QB 0 {vdd}
vqb_charge QB_CHARGE 0 {vdd}
vq_charge Q_CHARGE 0 {vdd}
vq Q 0 0
