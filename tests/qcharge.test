# Q_CHARGE study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies qcharge_window.tcl]

set cell [project_file tests/cases/qcharge/cell.spice]

# Run a procedure and return its error message
proc study_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

test qcharge-without "only the PMOS with its gate on Q_CHARGE and its channel on Q goes" -body {
    set text [::qcharge::without_precharge $cell]
    list [string match "*X0 *" $text] [string match "*X1 *" $text] [string match "*X2 *" $text]
} -result {0 1 1}

test qcharge-without-none "a netlist without the precharge device of Q fails, and one with two" -body {
    list [study_error ::qcharge::without_precharge [string map {q_charge qb_charge} $cell]] \
        [study_error ::qcharge::without_precharge [string map {{qb_charge qb} {q_charge q}} $cell]]
} -result {{qcharge study: the netlist holds 0 precharge devices of Q, not one} {qcharge study: the netlist holds 2 precharge devices of Q, not one}}

test qcharge-length "the four devices of the two long inverters take the new length, the last inverter keeps its own" -body {
    set text [::qcharge::enable_length $cell 0.15]
    list [regexp -all {l=0.15} $text] [string match "*X6 nenable enable_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15*" $text]
} -result {7 1}

test qcharge-length-missing "a chain with three long devices fails" -body {
    study_error ::qcharge::enable_length [string map {{X5 VDD enable_2} {X5 VDD enable_9}} $cell] 0.5
} -result {qcharge study: the netlist holds 3 devices of the two long enable inverters, not four}

test qcharge-load "a load goes in before .ends in fF, and no load leaves the text alone" -body {
    list [regexp {Cstudy_enable enable_2 VSS 26f\n\.ends} [::qcharge::with_load $cell 26e-15]] \
        [expr {[::qcharge::with_load $cell 0.0] eq $cell}]
} -result {1 1}

# t'd of 4 ns plus 0.1 ns a fF: a target of 6.6 ns needs 26 fF
proc linear_tdp {capacitance} {
    expr {4.0 + 0.1 * $capacitance * 1e15}
}

test qcharge-bisect-hand "ten halvings find the load of a linear t'd within 0.06 fF, the nearer end kept" -body {
    lassign [::qcharge::bisect linear_tdp 6.6 0.0 60e-15 10] load reached
    list [expr {abs($load * 1e15 - 26.0) < 0.06}] [expr {abs($reached - 6.6) < 0.006}]
} -result {1 1}

test qcharge-bisect-edges "a target just below the unloaded t'd fails, and one just above the largest load" -body {
    list [study_error ::qcharge::bisect linear_tdp 3.999 0.0 60e-15 10] [study_error ::qcharge::bisect linear_tdp 10.001 0.0 60e-15 10]
} -result {{qcharge study: t'd is 4.000 ns with no load, above the target 3.999 ns} {qcharge study: t'd is 10.000 ns at the largest load, below the target 10.001 ns}}

cleanupTests
