# komdelay_bias sizing inputs

# 'komdelay-sizer size' reads this file and writes sizes/komdelay_bias.tcl.
# The roles sense (the sensing nfet MS) and reference (the resistor RREF)
# are sized by the engine, and the sizes given here for them are only where
# the first run starts. Every other role keeps the size given here. Widths
# and lengths are in um.
#
# The loop: RREF carries Vgs of MS, MPR drives RREF, MS's drain B is pulled
# up by MPB and drives MN2, and MN2 closes the loop through the diode MPD,
# whose gate line G feeds every PMOS. MPO mirrors MPD into IREF. CC and RZ
# compensate the loop from A to B. The start-up senses the loop current in
# MPK and MK, flips S through MSD against the long pull-ups MSW1 and MSW2,
# and while S is high it lifts B through MSU and holds A at VSS through MSA.
# PD opens the resistor branch at its VDD end (MPRS), pulls G to VDD, B and K
# to VSS, holds S high and opens the injector (MSUS).
#
# The subtracting branch RS and the diode MD carry (VDD - Vgs)/RS, and MDO
# takes that current from IREF, so IREF falls a little as VDD rises. PD opens
# RS at its VDD end (MPSS) and pulls D to VSS (MDD).

set cell komdelay_bias
set iref_ua 21.0

# Budgets, SI units unless named
#
# sense_widths are the widths of MS that the corner rule tries, each in
# fingers of sense_finger um. The resistors' lengths are solved at tt until
# IREF is within iref_tolerance of the element's current and the subtracted
# current within the same share of subtract_share of it, on a grid of
# resistor_grid um, in at most resistor_rounds runs. wake_tau bounds the
# time constant Cgg/gm of MS at tt (finding R8). The corner rule runs the
# element at current_samples times its current and interpolates between them,
# and it tries the subtracting branch at each of subtract_shares and IREF at
# each of current_shares times the element's current. Where a row is met by
# no candidate, the rule keeps the candidates that miss it least, within
# margin_tie of the best, among those that keep every other row margin_floor
# inside its limit, and takes the largest smallest margin among them.
set budgets {
    sense_widths    {3 6 9 12 15 18 21 24 27 30 33 36 39 42 57}
    sense_finger    3
    iref_tolerance  0.002
    resistor_grid   0.01
    resistor_rounds 6
    wake_tau        60e-9
    subtract_share  0.2
    subtract_shares {0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45}
    current_samples {0.5 1.0 1.6}
    current_shares  {0.96 0.98 1.0 1.02 1.04 1.06 1.08}
    margin_floor    0.05
    margin_tie      0.02
}

# ports in the order of the subcircuit
set ports {IREF out PD in VDD inout VSS inout}

# kit symbol and nodes of each device, in the symbol's pin order
array set device_nodes {
    MS    {nfet B A VSS VSS}
    RREF  {res A VSS VSS}
    MPRS  {pfet TOP PD VDD VDD}
    MPR   {pfet A G TOP VDD}
    MPB   {pfet B G VDD VDD}
    MN2   {nfet G B VSS VSS}
    MPD   {pfet G G VDD VDD}
    CC    {cap A CZ}
    RZ    {res CZ B VSS}
    MPO   {pfet IREF G VDD VDD}
    MPK   {pfet K G VDD VDD}
    MK    {nfet K K VSS VSS}
    MSD   {nfet S K VSS VSS}
    MSW1  {pfet W VSS VDD VDD}
    MSW2  {pfet S VSS W VDD}
    MXP   {pfet SN S VDD VDD}
    MXN   {nfet SN S VSS VSS}
    MSUS  {pfet J PD VDD VDD}
    MSU   {pfet B SN J VDD}
    MSA   {nfet A S VSS VSS}
    MIP   {pfet PDB PD VDD VDD}
    MIN   {nfet PDB PD VSS VSS}
    MGU   {pfet G PDB VDD VDD}
    MBD   {nfet B PD VSS VSS}
    MKD   {nfet K PD VSS VSS}
    MSS   {pfet S PDB VDD VDD}
    MPSS  {pfet TS PD VDD VDD}
    RS    {res TS D VSS}
    MD    {nfet D D VSS VSS}
    MDO   {nfet IREF D VSS VSS}
    MDD   {nfet D PD VSS VSS}
}

# sizes by role
#
# Every PMOS mirror device is built of fingers 0.5 um wide and 0.5 um long,
# because pfet_01v8's narrow-width effect would otherwise upset the ratios.
array set role_size {
    sense        {W 57     L 0.5   nf 19}
    reference    {W 0.69   L 145.2}
    zero         {W 0.69   L 40}
    compensation {W 10     L 10}
    resistor_p   {W 1      L 0.5   nf 2}
    load_p       {W 0.5    L 0.5   nf 1}
    loop_n       {W 0.42   L 4     nf 1}
    diode_p      {W 2      L 0.5   nf 4}
    output_p     {W 21     L 0.5   nf 42}
    copy_p       {W 0.5    L 0.5   nf 1}
    copy_n       {W 1      L 1     nf 1}
    flip_n       {W 4      L 1     nf 4}
    pullup_p     {W 0.42   L 20    nf 1}
    inv_p        {W 0.42   L 0.15  nf 1}
    inv_n        {W 0.42   L 0.15  nf 1}
    switch_p     {W 0.84   L 0.15  nf 1}
    inject_p     {W 0.42   L 4     nf 1}
    clamp_n      {W 0.42   L 0.15  nf 1}
    open_p       {W 1      L 0.15  nf 1}
    pull_p       {W 0.42   L 0.15  nf 1}
    pull_n       {W 0.42   L 0.15  nf 1}
    subtract     {W 0.69   L 80}
    subtract_n   {W 1      L 1     nf 1}
}

# role of each device
array set device_role {
    MS sense  RREF reference  RZ zero  CC compensation
    MPRS open_p  MPR resistor_p  MPB load_p  MN2 loop_n  MPD diode_p  MPO output_p
    MPK copy_p  MK copy_n  MSD flip_n  MSW1 pullup_p  MSW2 pullup_p  MXP inv_p  MXN inv_n
    MSUS switch_p  MSU inject_p  MSA clamp_n  MIP switch_p  MIN inv_n
    MGU pull_p  MBD pull_n  MKD pull_n  MSS pull_p
    MPSS open_p  RS subtract  MD subtract_n  MDO subtract_n  MDD pull_n
}
