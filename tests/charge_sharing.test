# Charge-sharing study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies charge_sharing.tcl]

set cell [project_file tests/cases/charge_sharing/cell.spice]
set cases [file join $project tests cases charge_sharing]

# Run a procedure and return its error message
proc study_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Series of one value at every point
proc flat_series {points value} {
    lmap point $points {expr {$value}}
}

# Log that prints three constant capacitance series
proc capacitance_log {c0 c1 c2} {
    set lines {}
    foreach figure {c0 c1 c2} value [list $c0 $c1 $c2] {
        for {set k 0} {$k <= $::sharing::steps} {incr k} {
            lappend lines [format "%s_%02d = %.6e" $figure $k $value]
        }
    }
    return [join $lines \n]
}

# Run the study as a command and return its exit status and the lines it wrote on stderr
proc study_run {args} {
    set errors [file join $::project build tests charge_sharing stderr.txt]
    file mkdir [file dirname $errors]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::project studies charge_sharing.tcl] {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "none"}]
    }
    set channel [open $errors r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list $status $lines]
}

puts "charge-sharing study: estimate arithmetic"

# By hand: 1.8 V x 60 / (60 + 8 + 12) = 1.35 V, a step of 0.45 V, and
# 70 fF x 0.45 V / 17 uA = 1.8529 ns off the first term.
test sharing-estimate-hand "equation (9) and the shift of the first term match the hand figures" -body {
    set level [::sharing::estimate 1.8 60e-15 8e-15 12e-15]
    set shift [::sharing::shift 70e-15 [expr {1.8 - $level}] 17e-6]
    list [format %.6f $level] [format %.4f [expr {$shift * 1e9}]]
} -result {1.350000 1.8529}

test sharing-estimate-garbled "a capacitance that is not a positive number fails" -body {
    list [study_error ::sharing::estimate 1.8 60e-15 0 12e-15] [study_error ::sharing::shift 70e-15 0.45 abc]
} -result {{charge-sharing study: C1 is not a positive number: '0'} {charge-sharing study: ICTRL is not a positive number: 'abc'}}

# Constant series give the constants back and the level of equation (9),
# 1.35 V with both joined nodes and 1.8 x 60 / 68 = 1.588235 V with C1 alone.
test sharing-shared-constant "constant capacitances share to the hand level and come back unchanged" -body {
    set points [::sharing::points 1.8]
    lassign [::sharing::shared $points [flat_series $points 60e-15] \
        [list [flat_series $points 8e-15] [flat_series $points 12e-15]]] level capacitances
    lassign [::sharing::shared $points [flat_series $points 60e-15] [list [flat_series $points 8e-15]]] first
    list [format %.6f $level] [lmap value $capacitances {format %.3f [expr {$value * 1e15}]}] [format %.6f $first]
} -result {1.350000 {60.000 8.000 12.000} 1.588235}

# C1 = 8 fF + 4 fF/V x v holds 8 V + 2 V^2 fC up to V, against 60 (1.8 - V)
# fC on C0, so 2 V^2 + 68 V - 108 = 0 and V = 1.520259 V; C1 over its swing
# is 8 + 2 V = 11.0405 fF.
test sharing-shared-linear "a capacitance that grows with voltage shares to the root of the charge balance" -body {
    set points [::sharing::points 1.8]
    set growing [lmap point $points {expr {8e-15 + 4e-15 * $point}}]
    lassign [::sharing::shared $points [flat_series $points 60e-15] [list $growing]] level capacitances
    list [format %.6f $level] [format %.4f [expr {[lindex $capacitances 1] * 1e15}]]
} -result {1.520259 11.0405}

# 60 fF and 8 fF over a window of 0.9 V below 1.8 V
test sharing-first-window "the first window holds the armed node and its joined nodes" -body {
    set points [::sharing::points 1.8]
    format %.3f [expr {[::sharing::first_window $points [flat_series $points 60e-15] [flat_series $points 8e-15] 0.9] * 1e15}]
} -result 68.000

puts "charge-sharing study: netlist copy"

test sharing-rewrite "only the two precharge devices change, each with its gate on its source" -body {
    set before [::qcharge::lines $cell]
    set after [split [::sharing::without_restore $cell] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] $changed
} -result {21 21 {{X0 qb VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15} {X1 VDD VDD q VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15}}}

test sharing-rewrite-missing "a netlist without the precharge device of QB fails, and one with two of Q" -body {
    list [study_error ::sharing::without_restore [string map {"X0 qb qb_charge" "X0 qb qb_charge_n"} $cell]] \
        [study_error ::sharing::without_restore [string map {".ends" "X99 q q_charge VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends"} $cell]]
} -result {{charge-sharing study: the netlist holds 0 precharge devices of QB, not one} {charge-sharing study: the netlist holds 2 precharge devices of Q, not one}}

test sharing-rewrite-source "a precharge device whose source is not VDD fails" -body {
    study_error ::sharing::without_restore [string map {"X0 qb qb_charge VDD" "X0 qb qb_charge VSS"} $cell]
} -result {charge-sharing study: the precharge device X0 of QB has its source on VSS, not VDD}

test sharing-flat "the cell's lines come out of the subcircuit, and a missing cell or node fails" -body {
    set text [::sharing::flat $cell]
    list [regexp -nocase {\.subckt|\.ends} $text] [llength [split $text \n]] \
        [study_error ::sharing::flat [string map {komdelay_8n komdelay_4n} $cell]] \
        [study_error ::sharing::flat [string map {right_n right_x} $cell]]
} -result {0 17 {charge-sharing study: the netlist holds no .subckt komdelay_8n} {charge-sharing study: the netlist has no node RIGHT_N}}

puts "charge-sharing study: capacitance decks"

test sharing-deck-rise "the rising edge's deck disarms the left thyristor and drives QB, LEFT_D, LEFT_N and CS" -body {
    set deck [::sharing::capacitance_deck [dict get $corners tt] [::sharing::flat $cell] 16.925u rise]
    list [regexp -all -line {^(vpenable penable 0 0|vnenable nenable 0 \{vdd\}|vclk_i clk_i 0 0|vclkb_i clkb_i 0 0)$} $deck] \
        [regexp -all -line {^v\S+ \S+ 0 dc \S+ ac 1$} $deck] [regexp -inline -line {^vqb .*$} $deck] \
        [regexp -inline -line {^vright_n .*$} $deck] [regexp -all {ac lin 1} $deck] \
        [regexp -inline -line {^let c1_18 .*$} $deck]
} -result {4 4 {{vqb qb 0 dc {vdd} ac 1}} {{vright_n right_n 0 dc 0 ac 0}} 57 {{let c1_18 = -imag(i(vleft_d) + i(vleft_n)) / (2 * pi * 1e7)}}}

test sharing-deck-fall "the falling edge's deck is the mirror, with Q at the supply" -body {
    set deck [::sharing::capacitance_deck [dict get $corners tt] [::sharing::flat $cell] 16.925u fall]
    list [regexp -inline -line {^vpenable .*$} $deck] [regexp -inline -line {^vq .*$} $deck] \
        [regexp -inline -line {^vqb .*$} $deck] [regexp -inline -line {^vright_d .*$} $deck] \
        [regexp -all -line {^alter vq dc = } $deck]
} -result {{{vpenable penable 0 {vdd}}} {{vq q 0 dc {vdd} ac 1}} {{vqb qb 0 dc 0 ac 0}} {{vright_d right_d 0 dc 0 ac 1}} 20}

test sharing-log "a log of constant capacitances shares to the hand level, and one short of a point fails" -body {
    set log [capacitance_log 60e-15 8e-15 12e-15]
    set series [::sharing::capacitances $log case.log]
    lassign [::sharing::shared [::sharing::points 1.8] [dict get $series c0] [list [dict get $series c1] [dict get $series c2]]] level
    list [format %.6f $level] [study_error ::sharing::capacitances [regsub -line {^c2_18 .*$} $log ""] case.log]
} -result {1.350000 {charge-sharing study: figure c2_18 was not printed in case.log}}

puts "charge-sharing study: inputs"

test sharing-figures "a figures file gives c1 and vtp, and one without c1, with a garbled vtp or missing fails" -body {
    list [::sharing::figures [file join $cases figures.tcl]] \
        [string map [list $cases CASES] [study_error ::sharing::figures [file join $cases figures_without_c1.tcl]]] \
        [string map [list $cases CASES] [study_error ::sharing::figures [file join $cases figures_garbled.tcl]]] \
        [string map [list $cases CASES] [study_error ::sharing::figures [file join $cases figures_none.tcl]]]
} -result {{c1 5.2e-14 vtp 9.8e-01} {charge-sharing study: CASES/figures_without_c1.tcl has no figure c1} {charge-sharing study: figure vtp in CASES/figures_garbled.tcl is not a positive number: '0.98V'} {charge-sharing study: cannot read CASES/figures_none.tcl}}

test sharing-delays "a delay log gives both delays, the armed levels and the source node levels, and a log without a delay fails" -body {
    list [::sharing::delays [project_file tests/cases/charge_sharing/delay.txt] delay.log] \
        [study_error ::sharing::delays [project_file tests/cases/charge_sharing/no_delay.txt] no_delay.log]
} -result {{td_rise_ns 6.304682e+00 td_fall_ns 4.040389e+00 qb_armed_v 1.532688e+00 q_armed_v 1.020385e+00 cs_rise_v 7.563210e-01 cs_fall_v 6.532870e-01} {charge-sharing study: figure td_rise_ns was not printed in no_delay.log}}

test sharing-command "the command fails with one line and status 1 on a missing netlist, a netlist without QB's precharge and a figures file without c1" -body {
    set broken [file join $project build tests charge_sharing no_precharge.spice]
    file mkdir [file dirname $broken]
    set channel [open $broken w]
    puts $channel [string map {"X0 qb qb_charge" "X0 qb qb_charge_n"} $cell]
    close $channel
    list [study_run -netlist [file join $cases none.spice]] [study_run -netlist $broken] \
        [study_run -netlist [file join $cases cell.spice] -figures [file join $cases figures_without_c1.tcl]]
} -match glob -result {{1 {{charge-sharing study: cannot read */none.spice}}} {1 {{charge-sharing study: the netlist holds 0 precharge devices of QB, not one}}} {1 {{charge-sharing study: */figures_without_c1.tcl has no figure c1}}}}

cleanupTests
