# komdelay_8n sizing inputs

# 'komdelay-sizer size' reads this file and writes sizes/komdelay_8n.tcl. The
# roles m1, cap_n and mirror are sized by the engine, and the sizes given
# here for them are only where the first run starts. Every other role keeps
# the size given here. Widths and lengths are in um.

set cell komdelay_8n
set template xschem/komdelay_8n_template.sch
set iref_ua 19.0

# M1's least width and the node capacitor are chosen by the co-sizing of
# 'size --extracted', which writes node_sizes. It tries every M1 width and
# count of capacitor fingers below, the fingers as wide as the committed ones,
# and keeps the pair whose smallest margin over B1 to B3 at every corner is
# largest once the reference's corner rule has sized the reference for it.
set node_sizes sizes/komdelay_8n_node.tcl
set node_candidates {
    m1_widths         {2.76 4 5.5 7}
    capacitor_fingers {1 2 4}
}

# Budgets, SI units unless named
#
# avt_p is the pfet_01v8 threshold mismatch coefficient in V um that the
# architecture's mismatch budget uses, and m1_mismatch is the 3 sigma that
# M1 may add to one edge. regeneration caps the second term of equation (8)
# as a share of the target. The mirror must keep the current ratio of finding
# R11 at ss_cold, its drain charge over ICTRL must stay under drain_charge so
# that even a one-sided charge keeps the skew inside B4's window, and it runs
# at mirror_square_current a square. ICTRL is solved between ictrl_least and
# ictrl_most in uA. The rounds stop within tolerance ns of the target, and a
# design that has landed keeps its sizes unless the rules move one of them by
# more than the settling share. t'd must end inside enable_share of the
# shortest half period in ns.
set budgets {
    avt_p                 5.9e-3
    m1_mismatch           0.08e-9
    regeneration          0.3
    mirror_ratio          0.40
    mirror_accuracy       0.03
    mirror_square_current 6.333e-6
    mirror_lengths        {0.5 1 1.5 2 3 4}
    drain_charge          1.0e-9
    ictrl_least           1
    ictrl_most            60
    rounds                4
    tolerance             0.1
    settling              0.02
    half_period           20
    enable_share          0.75
}

# sizes by role
array set role_size {
    input_n    {W 0.84 L 0.15 nf 1}
    input_p    {W 2.52 L 0.15 nf 1}
    tg_n       {W 0.84 L 0.15 nf 1}
    tg_p       {W 1.68 L 0.15 nf 1}
    inv_n      {W 0.42 L 0.15 nf 1}
    clock_n    {W 0.84 L 0.15 nf 1}
    clock_p    {W 1.68 L 0.15 nf 1}
    inv_p      {W 0.84 L 0.15 nf 1}
    release_n  {W 0.84 L 0.15 nf 1}
    release_p  {W 1.68 L 0.15 nf 1}
    m1         {W 4    L 0.5  nf 1}
    m2         {W 2    L 0.3  nf 1}
    m3         {W 4    L 0.15 nf 1}
    m4         {W 2    L 0.15 nf 1}
    switch     {W 1    L 0.15 nf 1}
    gate_n     {W 0.42 L 0.15 nf 1}
    gate_p     {W 0.42 L 0.15 nf 1}
    mirror     {W 6    L 2    nf 1}
    pulldown   {W 0.42 L 0.15 nf 1}
    nand_n     {W 0.84 L 0.15 nf 1}
    latch_n    {W 2    L 0.15 nf 1}
    latch_p    {W 2    L 0.15 nf 1}
    nand_p     {W 0.84 L 0.15 nf 1}
    nand3_n    {W 1.26 L 0.15 nf 1}
    keeper_n   {W 0.42 L 0.15 nf 1}
    keeper_p   {W 0.42 L 0.15 nf 1}
    precharge  {W 2    L 0.15 nf 1}
    hold       {W 0.42 L 0.15 nf 1}
    cap_n      {W 5.2  L 1    nf 4}
    buf_n      {W 2    L 0.15 nf 1}
    sense_n    {W 1.26 L 0.15 nf 1}
    outbuf_n   {W 1    L 0.15 nf 1}
    outbuf_p   {W 2    L 0.15 nf 1}
    sense_p    {W 2.52 L 0.15 nf 1}
    buf_p      {W 4    L 0.15 nf 1}
    slow_n     {W 0.42 L 1    nf 1}
    slow_p     {W 0.42 L 1    nf 1}
}

# role of each schematic device
array set device_role {
    MCKINN input_n  MCKINP input_p  MTGN tg_n  MTGP tg_p  MCKIN clock_n  MCKIP clock_p 
    MCKNN clock_n  MCKNP clock_p  MCKBN clock_n  MCKBP clock_p  MRELB1N release_n 
    MRELB1P release_p  MRELB2N release_n  MRELB2P release_p  MREL1N release_n 
    MREL1P release_p  MREL2N release_n  MREL2P release_p
    M1L m1  M3L m3  M4L m4  M2L m2  M5L switch  M6L switch  MKPL keeper_p  MKNL keeper_n
    M7L gate_n  M8L gate_p  M9L gate_p
    M1R m1  M3R m3  M4R m4  M2R m2  M5R switch  M6R switch  MKPR keeper_p  MKNR keeper_n
    M7R gate_n  M8R gate_p  M9R gate_p
    MMIRIN mirror  MMIROUT mirror  MMIRD mirror  MPD pulldown
    MQBCHPA nand_p  MQBCHPB nand_p  MQBCHPC nand_p  MQBCHNA nand3_n  MQBCHNB nand3_n 
    MQBCHNC nand3_n  MQCHPA nand_p  MQCHPB nand_p  MQCHPC nand_p  MQCHNA nand3_n 
    MQCHNB nand3_n  MQCHNC nand3_n  MPREQB precharge  MPREQ precharge
    MHOLDQBIN inv_n  MHOLDQBIP inv_p  MHOLDQB hold  MHOLDQIN inv_n  MHOLDQIP inv_p 
    MHOLDQ hold
    MCQN cap_n  MCQBN cap_n
    MSETN sense_n  MSETP sense_p  MRESETN sense_n  MRESETP sense_p  MLQPA latch_p  MLQPB latch_p 
    MLQNA latch_n  MLQNB latch_n  MLQBPA latch_p  MLQBPB latch_p  MLQBNA latch_n 
    MLQBNB latch_n
    MOUT1N outbuf_n  MOUT1P outbuf_p  MOUT2N buf_n  MOUT2P buf_p  MOUTB1N outbuf_n  MOUTB1P outbuf_p 
    MOUTB2N buf_n  MOUTB2P buf_p  MOUTTGN tg_n  MOUTTGP tg_p
    MEN1N inv_n  MEN1P inv_p  MEN2N slow_n  MEN2P slow_p  MEN3N slow_n  MEN3P slow_p 
    MEN4N inv_n  MEN4P inv_p  MEN5N inv_n  MEN5P inv_p
}

