# Twin net wiring check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project checks twins.tcl]

set cases [file join $::project tests cases twins]
set folder [file join $::project build tests twins]
file delete -force $folder
file mkdir $folder

# Run the check on a netlist and return its exit status and output
proc run_check {path} {
    set channel [open |[list [info nameofexecutable] [file join $::project checks twins.tcl] $path 2>@1] r]
    set output [string trimright [read $channel] \n]
    set status [catch {close $channel}]
    puts "  [file tail $path]: [lindex [split $output \n] end]"
    flush stdout
    return [list $status $output]
}

# Take the two totals that the check printed for one pair
proc totals {output pair} {
    if {![regexp -line "^twins: $pair: (\[0-9.\]+) and (\[0-9.\]+) fF," $output -> first second]} {
        error "no totals for $pair in the output"
    }
    return [list $first $second]
}

test twins-q-over "Q 0.101 fF above QB fails on Q/QB alone" -body {
    lassign [run_check [file join $cases q_over.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB: 5\.401 and 5\.300 fF, difference 0\.101 fF \(Q larger\), tolerance 0\.1 fF: FAIL$} $output] \
        [regexp -line {^twins: FAIL, 1 of 25 items out: Q/QB$} $output]
} -result {1 1 1}

test twins-qb-over "QB 0.101 fF above Q fails on Q/QB alone" -body {
    lassign [run_check [file join $cases qb_over.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB: 5\.300 and 5\.401 fF, difference 0\.101 fF \(QB larger\), tolerance 0\.1 fF: FAIL$} $output] \
        [regexp -line {^twins: FAIL, 1 of 25 items out: Q/QB$} $output]
} -result {1 1 1}

test twins-inside "Q 0.099 fF above QB passes" -body {
    lassign [run_check [file join $cases inside.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB: 5\.399 and 5\.300 fF, difference 0\.099 fF \(Q larger\), tolerance 0\.1 fF: pass$} $output] \
        [regexp -line {^twins: PASS, all 25 items within tolerance$} $output]
} -result {0 1 1}

test twins-q-cs-over "Q coupled 0.101 fF more to CS than QB, with equal totals, fails on that coupling alone" -body {
    lassign [run_check [file join $cases q_cs_over.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB: 5\.401 and 5\.401 fF, difference 0\.000 fF \(equal\), tolerance 0\.1 fF: pass$} $output] \
        [regexp -line {^twins: Q/QB to CS: 0\.401 and 0\.300 fF, difference 0\.101 fF \(Q larger\), tolerance 0\.1 fF: FAIL$} $output] \
        [regexp -line {^twins: FAIL, 1 of 25 items out: Q/QB to CS$} $output]
} -result {1 1 1 1}

# Write a copy of the balanced case with extra lines and check it
proc check_with {name lines} {
    set text [project_file tests/cases/twins/balanced.spice]
    if {[regsub {\n\.ends} $text "\n[join $lines \n]\n.ends" text] != 1} {
        error "no .ends in balanced.spice"
    }
    set path [file join $::folder $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [run_check $path]
}

# Each pair of the totals table gets 1 aF past its tolerance on one net, then
# on the other, then 1 aF inside it, on a copy of the balanced case.
test twins-every-limit "every pair fails just past its tolerance in both orders and passes just inside" -body {
    set wrong {}
    foreach {first second tolerance} $::twins::tolerances {
        foreach {net offset expected} [list $first 0.001 1 $second 0.001 1 $first -0.001 0] {
            set line [format "Cextra %s VSS %.4ff" [string tolower $net] [expr {$tolerance + $offset}]]
            lassign [check_with [string tolower $net]_[expr {$offset > 0 ? "over" : "inside"}] [list $line]] status output
            set verdict [expr {$expected
                ? "twins: FAIL, 1 of 25 items out: $first/$second"
                : "twins: PASS, all 25 items within tolerance"}]
            if {$status != $expected || [lindex [split $output \n] end] ne $verdict} {
                lappend wrong "$net $offset"
            }
        }
    }
    set wrong
} -result {}

# Each pair of the coupling table gets 1 aF past its tolerance in its coupling
# to CS on one net, then on the other, then 1 aF inside it. The other net gets
# the same capacitance to VSS, so the totals stay equal.
test twins-every-coupling-limit "every coupling fails just past its tolerance in both orders and passes just inside" -body {
    set wrong {}
    foreach {first second tolerance} [dict get $::twins::couplings CS] {
        foreach {net other offset expected} [list $first $second 0.001 1 $second $first 0.001 1 $first $second -0.001 0] {
            set value [format %.4f [expr {$tolerance + $offset}]]
            set lines [list "Cextra [string tolower $net] cs ${value}f" "Cother [string tolower $other] VSS ${value}f"]
            lassign [check_with [string tolower $net]_cs_[expr {$offset > 0 ? "over" : "inside"}] $lines] status output
            set verdict [expr {$expected
                ? "twins: FAIL, 1 of 25 items out: $first/$second to CS"
                : "twins: PASS, all 25 items within tolerance"}]
            if {$status != $expected || [lindex [split $output \n] end] ne $verdict} {
                lappend wrong "$net $offset"
            }
        }
    }
    set wrong
} -result {}

# By hand, in fF:
#   Q         = 1.25 (Cw0) + 0.40 (Cw1, to QB) + 0.50 (Cw2) + 0.25 (Cw3, continued)
#               + 0.30 (c4, 300a) = 2.70
#   QB        = 0.40 (Cw1, to Q) + 1.10 (Cw5) + 0.35 (Cw6) + 0.20 (Cw7, 0.0002p) = 2.05
#   LEFT_N    = 4.00 (Cw30) + 0.25 (Cw3) = 4.25
#   Q_CHARGE  = 3.00 (Cw24) + 0.30 (c4) = 3.30
#   CLK_I     = 3.00 (Cw18) + 0.20 (Cw7) = 3.20
#   Q to CS   = 0.50 (Cw2), QB to CS = 0
test twins-hand-sum "per-net totals and couplings agree with a sum by hand over Magic's forms" -body {
    lassign [run_check [file join $cases hand_sum.spice]] status output
    set result {}
    foreach {pair hand} {Q/QB {2.70 2.05} LEFT_N/RIGHT_N {4.25 4.00} Q_CHARGE/QB_CHARGE {3.30 3.00} CLK_I/CLKB_I {3.20 3.00}} {
        foreach printed [totals $output $pair] expected $hand {
            lappend result [expr {abs($printed - $expected) < 0.0005}]
        }
    }
    foreach printed [totals $output {Q/QB to CS}] expected {0.50 0} {
        lappend result [expr {abs($printed - $expected) < 0.0005}]
    }
    lappend result $status [regexp -line {^twins: FAIL, 3 of 25 items out: Q/QB, LEFT_N/RIGHT_N, Q/QB to CS$} $output]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test twins-missing-netlist "a missing netlist fails in one line" -body {
    set path [file join $::folder absent.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, no netlist at $path"}]
} -result {1 1}

test twins-empty "a netlist with no line but its title fails" -body {
    set path [file join $cases empty.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path is empty"}]
} -result {1 1}

test twins-no-capacitor "a netlist with devices and no capacitor fails" -body {
    set path [file join $cases no_capacitor.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path holds no capacitor"}]
} -result {1 1}

test twins-garbled-node "a capacitor line with one node fails at its line" -body {
    set path [file join $cases garbled_node.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path:7: garbled capacitor line, name, two nodes and a value expected: 'Cw5 reset_n 2e-15'"}]
} -result {1 1}

test twins-garbled-value "a capacitor line with a negative value fails at its line" -body {
    set path [file join $cases garbled_value.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path:26: garbled capacitor line, '-6e-15' is not a finite positive capacitance: 'Cw24 nenable VSS -6e-15'"}]
} -result {1 1}

test twins-include "an include line fails, since the check reads one flat file" -body {
    set path [file join $cases include.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path:3: the check does not follow '.include', a flat netlist is expected"}]
} -result {1 1}

test twins-two-subcircuits "a netlist of two subcircuits fails" -body {
    set path [file join $cases two_subcircuits.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path holds 2 subcircuits, a flat netlist is expected"}]
} -result {1 1}

test twins-missing-net "a net absent from the netlist fails its pair's items" -body {
    lassign [run_check [file join $cases missing_net.spice]] status output
    list $status \
        [regexp -line {^twins: SET_N/RESET_N: FAIL, net RESET_N is not in the netlist$} $output] \
        [regexp -line {^twins: SET_N/RESET_N to CS: FAIL, net RESET_N is not in the netlist$} $output] \
        [regexp -line {^twins: FAIL, 2 of 25 items out: SET_N/RESET_N, SET_N/RESET_N to CS$} $output]
} -result {1 1 1 1}

test twins-no-cs "a netlist without CS fails every coupling item" -body {
    lassign [run_check [file join $cases no_cs.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB to CS: FAIL, net CS is not in the netlist$} $output] \
        [regexp -line {^twins: FAIL, 13 of 25 items out: Q/QB to CS, } $output]
} -result {1 1 1}

test twins-unwired-net "a net on a device but on no capacitor fails its pair's items" -body {
    lassign [run_check [file join $cases unwired_net.spice]] status output
    list $status \
        [regexp -line {^twins: SET_N/RESET_N: FAIL, net RESET_N has no wiring capacitor$} $output] \
        [regexp -line {^twins: FAIL, 2 of 25 items out: SET_N/RESET_N, SET_N/RESET_N to CS$} $output]
} -result {1 1 1}

cleanupTests
