# Node capacitor study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies node_capacitor.tcl]

set reference [project_file tests/cases/node_capacitor/bias.spice]

# Run a procedure and return its error message
proc study_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Lines of a text that start with a name
proc lines_of {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

puts "node capacitor study: scaling the reference"

# Half the current: 21 of MPO's 42 fingers, 10.5 um, and MDO at 0.5 um
test capacitor-bias-scale "MPO's fingers and MDO's width scale together and RS takes its length" -body {
    set text [::capacitor::bias $reference 0.5 46]
    list [regexp {XMPO IREF G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10.5 nf=21 } $text] \
        [regexp {XMDO IREF D VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 } $text] \
        [regexp {XRS D TS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=46 } $text] \
        [regexp -all {W/nf} $text]
} -result {1 1 1 4}

# 0.667 of 42 fingers rounds to 28, so MDO takes 28/42 of its width
test capacitor-bias-round "MDO follows MPO's rounded finger count, not the asked share" -body {
    regexp -inline {XMDO \S+ \S+ \S+ \S+ \S+ L=1 W=\S+} [::capacitor::bias $reference 0.66 ""]
} -result {{XMDO IREF D VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.667}}

# The head length is 0.0592 um; at 85 C the kit's tc1 and tc2 move the body of 46 um by their factor.
test capacitor-bias-silicon "a reference the study wrote can be scaled for temperature" -body {
    set text [komdelay::bias::silicon [::capacitor::bias $reference 0.5 46] 85 {tc1 -2.47e-3 tc2 2.7e-6}]
    set factor [expr {1.0 - 2.47e-3 * 60 + 2.7e-6 * 3600}]
    list [regexp -inline {XRS \S+ \S+ \S+ \S+ W=0.69 L=\S+} $text] [format %.6g [expr {0.0592 + (46 - 0.0592) * $factor}]]
} -result {{{XRS D TS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=39.6381}} 39.6381}

test capacitor-bias-missing "a reference without MPO, or with two RS, fails" -body {
    list [study_error ::capacitor::bias [string map {XMPO XMPX} $reference] 0.5 46] \
        [study_error ::capacitor::bias "$reference\nXRS D TS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=10" 0.5 46]
} -result {{capacitor study: the reference holds no XMPO with a finger count} {capacitor study: the reference holds 2 devices named XRS, not one}}

test capacitor-bias-garbled "a scale that is not a positive number fails" -body {
    list [study_error ::capacitor::bias $reference 0 46] [study_error ::capacitor::bias $reference half 46]
} -result {{capacitor study: the current scale is not a positive number: '0'} {capacitor study: the current scale is not a positive number: 'half'}}

puts "node capacitor study: picking the worst corner"

# By hand: tt (8.2-8.0)/8.2/0.1 = 0.2439, ss (7.0-7.3)/7.0/0.1 = 0.4286 on the fall edge
set tt_delays {1.62 {8.0 8.1} 1.80 {8.2 8.2} 1.98 {8.3 8.3}}
set ss_delays {1.62 {7.1 7.3} 1.80 {7.0 7.0} 1.98 {7.1 7.1}}
test capacitor-summary-order "the larger S_V is picked in either order, with the delay range at 1.80 V" -body {
    set one [::capacitor::summary [dict create tt $tt_delays ss $ss_delays]]
    set two [::capacitor::summary [dict create ss $ss_delays tt $tt_delays]]
    list [format %.4f [lindex $one 0]] [lrange $one 1 end] [format %.4f [lindex $two 0]] [lrange $two 1 end]
} -result {0.4286 {ss 7.0 8.2} 0.4286 {ss 7.0 8.2}}

test capacitor-summary-empty "no corner fails" -body {
    study_error ::capacitor::summary {}
} -result {capacitor study: no corner was run}

test capacitor-summary-garbled "a missing delay fails" -body {
    study_error ::capacitor::summary [dict create tt {1.62 {8.0} 1.80 {8.2 8.2} 1.98 {8.3 8.3}}]
} -match glob -result {*not a positive number*}

cleanupTests
