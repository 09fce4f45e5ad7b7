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
        [regexp -line {^twins: Q/QB: 5\.101 and 5\.000 fF, difference 0\.101 fF \(Q larger\), tolerance 0\.1 fF: FAIL$} $output] \
        [regexp -line {^twins: FAIL, 1 of 13 pairs out: Q/QB$} $output]
} -result {1 1 1}

test twins-qb-over "QB 0.101 fF above Q fails on Q/QB alone" -body {
    lassign [run_check [file join $cases qb_over.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB: 5\.000 and 5\.101 fF, difference 0\.101 fF \(QB larger\), tolerance 0\.1 fF: FAIL$} $output] \
        [regexp -line {^twins: FAIL, 1 of 13 pairs out: Q/QB$} $output]
} -result {1 1 1}

test twins-inside "Q 0.099 fF above QB passes" -body {
    lassign [run_check [file join $cases inside.spice]] status output
    list $status \
        [regexp -line {^twins: Q/QB: 5\.099 and 5\.000 fF, difference 0\.099 fF \(Q larger\), tolerance 0\.1 fF: pass$} $output] \
        [regexp -line {^twins: PASS, all 13 pairs within tolerance$} $output]
} -result {0 1 1}

# Each pair of the table gets 1 aF past its tolerance on one net, then on the
# other, then 1 aF inside it, on a copy of the balanced case.
test twins-every-limit "every pair fails just past its tolerance in both orders and passes just inside" -body {
    set base [project_file tests/cases/twins/balanced.spice]
    set wrong {}
    foreach {first second tolerance} $::twins::tolerances {
        foreach {net offset expected} [list $first 0.001 1 $second 0.001 1 $first -0.001 0] {
            set line [format "Cextra %s cs %.4ff" [string tolower $net] [expr {$tolerance + $offset}]]
            if {[regsub {\n\.ends} $base "\n$line\n.ends" text] != 1} {
                error "no .ends in balanced.spice"
            }
            set path [file join $::folder [string tolower $net]_[expr {$offset > 0 ? "over" : "inside"}].spice]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            lassign [run_check $path] status output
            set verdict [expr {$expected
                ? "twins: FAIL, 1 of 13 pairs out: $first/$second"
                : "twins: PASS, all 13 pairs within tolerance"}]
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
test twins-hand-sum "per-net totals agree with a sum by hand over Magic's forms" -body {
    lassign [run_check [file join $cases hand_sum.spice]] status output
    set result {}
    foreach {pair hand} {Q/QB {2.70 2.05} LEFT_N/RIGHT_N {4.25 4.00} Q_CHARGE/QB_CHARGE {3.30 3.00} CLK_I/CLKB_I {3.20 3.00}} {
        foreach printed [totals $output $pair] expected $hand {
            lappend result [expr {abs($printed - $expected) < 0.0005}]
        }
    }
    lappend result $status [regexp -line {^twins: FAIL, 2 of 13 pairs out: Q/QB, LEFT_N/RIGHT_N$} $output]
} -result {1 1 1 1 1 1 1 1 1 1}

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
    list $status [expr {$output eq "twins: FAIL, $path:8: garbled capacitor line, name, two nodes and a value expected: 'Cw5 reset_n 2e-15'"}]
} -result {1 1}

test twins-garbled-value "a capacitor line with a negative value fails at its line" -body {
    set path [file join $cases garbled_value.spice]
    lassign [run_check $path] status output
    list $status [expr {$output eq "twins: FAIL, $path:27: garbled capacitor line, '-6e-15' is not a finite positive capacitance: 'Cw24 nenable VSS -6e-15'"}]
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

test twins-missing-net "a net absent from the netlist fails its pair" -body {
    lassign [run_check [file join $cases missing_net.spice]] status output
    list $status \
        [regexp -line {^twins: LATCH_Q/LATCH_QB: FAIL, net LATCH_QB is not in the netlist$} $output] \
        [regexp -line {^twins: FAIL, 1 of 13 pairs out: LATCH_Q/LATCH_QB$} $output]
} -result {1 1 1}

test twins-unwired-net "a net on a device but on no capacitor fails its pair" -body {
    lassign [run_check [file join $cases unwired_net.spice]] status output
    list $status \
        [regexp -line {^twins: LATCH_Q/LATCH_QB: FAIL, net LATCH_QB has no wiring capacitor$} $output] \
        [regexp -line {^twins: FAIL, 1 of 13 pairs out: LATCH_Q/LATCH_QB$} $output]
} -result {1 1 1}

cleanupTests
