# Node capacitor study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies node_capacitor.tcl]

set element [project_file tests/cases/node_capacitor/element.spice]
set reference [project_file tests/cases/node_capacitor/bias.spice]
set committed {W 2.6 L 1 nf 2}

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

puts "node capacitor study: rewriting the element"

test capacitor-rewrite-nfet "each node's two fingers become one device of the asked area, the rest stays" -body {
    set text [::capacitor::rewrite $element $committed nfet 1.3 1]
    list [lines_of $text {^XC}] [llength [lines_of $text {^X[0-9]}]] [llength [lines_of $text {^C0 }]]
} -result {{{XCNq VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1} {XCNqb VSS qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1}} 2 1}

test capacitor-rewrite-none "no fingers leave no capacitor on either node" -body {
    set text [::capacitor::rewrite $element $committed nfet 0.0 0]
    list [llength [lines_of $text {^XC}]] [llength [lines_of $text {^X[0-9]}]]
} -result {0 2}

# The MIM side holds the NMOS gate's charge: sqrt(2.6 um2 * 8.3 / 2.0) = 3.285 um
test capacitor-rewrite-mim "a MIM of the same charge as the gate area, by hand" -body {
    lines_of [::capacitor::rewrite $element $committed mim 2.6 2] {^XCMq }
} -result {{XCMq q VSS sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28}}

test capacitor-rewrite-half "half make-ups split the area between the NMOS and the other device" -body {
    set text [::capacitor::rewrite $element $committed pfet_half 2.6 2]
    lines_of $text {^XC.q }
} -result {{XCNq VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1} {XCPq VDD q VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=1 nf=1}}

test capacitor-rewrite-lvt "the lvt make-up changes only the model" -body {
    lines_of [::capacitor::rewrite $element $committed lvt 2.6 2] {^XCNqb }
} -result {{XCNqb VSS qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=1 nf=2}}

test capacitor-rewrite-count "a node with three fingers fails" -body {
    study_error ::capacitor::rewrite [string map {{X1 left_n q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3} {X1 VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1}} $element] $committed nfet 1.3 1
} -result {capacitor study: the element holds 3 fingers of the node capacitor on q, not 2}

test capacitor-rewrite-width "a finger of another width fails" -body {
    study_error ::capacitor::rewrite [string map {{ps=0 w=1.3 l=1} {ps=0 w=1.2 l=1}} $element] $committed nfet 1.3 1
} -result {capacitor study: a finger on qb is 1.2 um wide, not the committed 1.3 um}

test capacitor-rewrite-missing "an element without the capacitor fails" -body {
    study_error ::capacitor::rewrite [string map {{w=1.3 l=1} {w=1.3 l=2}} $element] $committed nfet 1.3 1
} -result {capacitor study: the element holds no finger of the node capacitor}

test capacitor-makeup-unknown "an unknown make-up fails" -body {
    study_error ::capacitor::rewrite $element $committed pmim 1.3 1
} -result {capacitor study: no make-up 'pmim'; give one of nfet, lvt, pfet_half, pfet, mim_half, mim}

puts "node capacitor study: scaling the reference"

# Half the current: 21 of MPO's 42 fingers, 10.5 um, and MDO at 0.5 um
test capacitor-bias-scale "MPO's fingers and MDO's width scale together and RS takes its length" -body {
    set text [::capacitor::bias $reference 0.5 46]
    list [regexp {XMPO IREF G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 w=10.5 nf=21 } $text] \
        [regexp {XMDO IREF D VSS VSS sky130_fd_pr__nfet_01v8 L=1 w=0.5 nf=1 } $text] \
        [regexp {XRS D TS VSS sky130_fd_pr__res_xhigh_po W=0.69 l=46 } $text] \
        [regexp -all {W/nf} $text]
} -result {1 1 1 4}

# 0.667 of 42 fingers rounds to 28, so MDO takes 28/42 of its width
test capacitor-bias-round "MDO follows MPO's rounded finger count, not the asked share" -body {
    regexp -inline {XMDO \S+ \S+ \S+ \S+ \S+ L=1 w=\S+} [::capacitor::bias $reference 0.66 ""]
} -result {{XMDO IREF D VSS VSS sky130_fd_pr__nfet_01v8 L=1 w=0.667}}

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
} -match glob -result {*not a number*}

cleanupTests
