# komdelay_8n layout

# The lower two rows hold the thyristor pair, its switches, node capacitors,
# precharge, hold devices and mirror; the upper two hold the clock, release,
# restore NAND, latch, output and enable logic. The library orders each pair of
# rows itself. Devices on Q take the left half of the core and their twins on QB
# the right, mirrored about a centre line that the logic rows share, so twin
# nets get mirror-image wiring in both pairs of rows.
#
# The enable chain, the clock input inverter and the output pair have no twins
# and stay on the centre line. The pass gate and the inverter after the input
# inverter differ, but are placed as mirror images of each other, so CLK_PASS
# and CLK_N, which feed the matched clock pair, are wired alike. Twin nets are
# not split at the line: a split would join the halves of NENABLE and PENABLE
# through the core channel, beside Q and QB.
#
# The shared source node CS swings on every edge, so crossing twin pairs are
# placed either side of its track and it reaches both nets of each pair alike.
#
# The release delays' nets are weighted so that their inverters stay close,
# because wiring on CLK_DLY and CLKB_DLY slows the precharge release with a
# delay that falls with VDD (S_V 0.35 at ss_cold with 11 fF on each). Seed 18
# is kept because it was the only one of seeds 1 to 19 whose extraction met
# the twin check at the sizes that the engine wrote at commit 9ee0d05, and it
# meets it again with the guard ring and the mirror block.
#
# The mirror block's halves are twins about the centre line, with the
# pull-down between them. Its dummies take their gates from IREF, because
# dummies with their gates on VSS needed a VSS track across one half of the
# channel, which left Q and QB 0.2 fF apart on every seed tried.
if {[catch {
    source layout/lib/build.tcl
    komlayout::build komdelay_8n \
        -netlist netlist/komdelay_8n.spice \
        -sizes sizes/komdelay_8n.tcl \
        -gds [komlayout::from_env LAYOUT_GDS build/gds/komdelay_8n.gds] \
        -magdir [komlayout::from_env LAYOUT_MAGDIR build/layout/komdelay_8n] \
        -rows {
            {nmos XMMIRIN XMMIROUT XMMIRD XMPD XM2L XM2R XM4L XM4R XM5L XM5R XM6L XM6R
                  XMKNL XMKNR XM7L XM7R XMCQN XMCQBN XMHOLDQ XMHOLDQB XMSETN XMRESETN XMHOLDQIN XMHOLDQBIN}
            {pmos XM1L XM1R XM3L XM3R XM8L XM8R XM9L XM9R XMKPL XMKPR XMPREQ XMPREQB XMSETP XMRESETP XMHOLDQIP XMHOLDQBIP}
            {pmos -south XMCKINP XMTGP XMCKBP XMCKNP XMCKIP XMRELB1P XMRELB2P XMREL1P XMREL2P
                  XMQCHPA XMQCHPB XMQCHPC XMQBCHPA XMQBCHPB XMQBCHPC
                  XMLQPA XMLQPB XMLQBPA XMLQBPB XMOUT1P XMOUTTGP XMOUT2P XMOUTB1P XMOUTB2P
                  XMEN1P XMEN2P XMEN3P XMEN4P XMEN5P}
            {nmos -north XMCKINN XMTGN XMCKBN XMCKNN XMCKIN XMRELB1N XMRELB2N XMREL1N XMREL2N
                  XMQCHNA XMQCHNB XMQCHNC XMQBCHNA XMQBCHNB XMQBCHNC
                  XMLQNA XMLQNB XMLQBNA XMLQBNB XMOUT1N XMOUTTGN XMOUT2N XMOUTB1N XMOUTB2N
                  XMEN1N XMEN2N XMEN3N XMEN4N XMEN5N}
        } \
        -twins {
            XM1L XM1R XM2L XM2R XM3L XM3R XM4L XM4R XM5L XM5R XM6L XM6R
            XM7L XM7R XM8L XM8R XM9L XM9R XMKPL XMKPR XMKNL XMKNR
            XMCQN XMCQBN XMPREQ XMPREQB XMHOLDQ XMHOLDQB
            XMHOLDQIN XMHOLDQBIN XMHOLDQIP XMHOLDQBIP
            XMSETN XMRESETN XMSETP XMRESETP
            XMQCHNA XMQBCHNA XMQCHNB XMQBCHNB XMQCHNC XMQBCHNC
            XMQCHPA XMQBCHPA XMQCHPB XMQBCHPB XMQCHPC XMQBCHPC
            XMCKIN XMCKBN XMCKIP XMCKBP XMREL1N XMRELB1N XMREL2N XMRELB2N
            XMREL1P XMRELB1P XMREL2P XMRELB2P XMLQNA XMLQBNA XMLQNB XMLQBNB
            XMLQPA XMLQBPA XMLQPB XMLQBPB
        } \
        -images {XMTGN XMCKNN XMTGP XMCKNP} \
        -block {XMMIRD/1/2 XMMIRIN/1/2 XMMIROUT/1/2 XMPD XMMIROUT/2/2 XMMIRIN/2/2 XMMIRD/2/2} \
        -ring {0 1} \
        -clusters {Q QB} \
        -weights {
            Q 10 QB 10 CS 4 CLK_I 6 CLKB_I 6
            CLK_BAR 3 CLK_PASS 6 CLK_N 6 CLK_DLY 8 CLKB_DLY 8 CLK_D 6 CLKB_D 6
            Q_CHARGE 3 QB_CHARGE 3 Q_CHARGE_N 2 QB_CHARGE_N 2
            SET_N 3 RESET_N 3 LATCH_Q 3 LATCH_QB 3 OUT_PRE 3 OUT_PASS 3 OUTB_PRE 3
            LEFT_N 4 RIGHT_N 4 LEFT_D 3 RIGHT_D 3 LEFT_P 3 RIGHT_P 3
        } \
        -quiet {Q QB} \
        -shared {CS} \
        -centre 1 \
        -split 0 \
        -seed 18 \
        -restarts 1 \
        -ports {CLK OUT OUTB IREF PD VDD VSS}
} message options]} {
    # Print a reader's error as its one line, any other with its trace.
    if {[lindex [dict get $options -errorcode] 0] eq "KOMDELAY"} {
        puts stderr $message
    } else {
        puts stderr "komdelay_8n: $::errorInfo"
    }
    exit 1
}
exit 0
