# Thyristor node co-sizing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set element [project_file tests/cases/node_capacitor/element.spice]
set committed {W 2.6 L 1 nf 2}

# Run a procedure and return its error message
proc node_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Lines of a text that match a pattern
proc lines_of {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

puts "node sizing: rewriting the node capacitor"

test node-capacitor-nfet "each node's two fingers become one device of the asked area, the rest stays" -body {
    set text [komdelay::node::capacitor $element $committed nfet 1.3 1]
    list [lines_of $text {^XC}] [llength [lines_of $text {^X[0-9]}]] [llength [lines_of $text {^C0 }]]
} -result {{{XCNq VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1} {XCNqb VSS qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1}} 5 1}

test node-capacitor-none "no fingers leave no capacitor on either node" -body {
    set text [komdelay::node::capacitor $element $committed nfet 0.0 0]
    list [llength [lines_of $text {^XC}]] [llength [lines_of $text {^X[0-9]}]]
} -result {0 5}

# The MIM side holds the NMOS gate's charge: sqrt(2.6 um2 * 8.3 / 2.0) = 3.285 um
test node-capacitor-mim "a MIM of the same charge as the gate area, by hand" -body {
    lines_of [komdelay::node::capacitor $element $committed mim 2.6 2] {^XCMq }
} -result {{XCMq q VSS sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28}}

test node-capacitor-half "half make-ups split the area between the NMOS and the other device" -body {
    set text [komdelay::node::capacitor $element $committed pfet_half 2.6 2]
    lines_of $text {^XC.q }
} -result {{XCNq VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1} {XCPq VDD q VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=1 nf=1}}

test node-capacitor-lvt "the lvt make-up changes only the model" -body {
    lines_of [komdelay::node::capacitor $element $committed lvt 2.6 2] {^XCNqb }
} -result {{XCNqb VSS qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=1 nf=2}}

test node-capacitor-count "a node with three fingers fails" -body {
    node_error komdelay::node::capacitor [string map {{X1 left_n q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3} {X1 VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1}} $element] $committed nfet 1.3 1
} -result {node: the element holds 3 fingers of the node capacitor on q, not 2}

test node-capacitor-width "a finger of another width fails" -body {
    node_error komdelay::node::capacitor [string map {{ps=0 w=1.3 l=1} {ps=0 w=1.2 l=1}} $element] $committed nfet 1.3 1
} -result {node: a capacitor finger on qb is 1.2 um wide, not the committed 1.3 um}

test node-capacitor-missing "an element without the capacitor fails" -body {
    node_error komdelay::node::capacitor [string map {{w=1.3 l=1} {w=1.3 l=2}} $element] $committed nfet 1.3 1
} -result {node: the element holds no finger of the node capacitor}

test node-makeup-unknown "an unknown make-up fails" -body {
    node_error komdelay::node::capacitor $element $committed pmim 1.3 1
} -result {node: no make-up 'pmim'; give one of nfet, lvt, pfet_half, pfet, mim_half, mim}

puts "node sizing: rewriting M1"

test node-m1 "both M1 devices take the new width, written either way round, and the enable switch keeps its own" -body {
    set text [komdelay::node::m1 $element {W 2.76 L 0.5 nf 1} 5.5]
    list [lines_of $text {w=5.5 }] [llength [lines_of $text {w=2.76 }]]
} -result {{{X6 right_p q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.8004 pd=6.1 as=0.8004 ps=6.1 w=5.5 l=0.5} {X7 VDD qb left_p VDD sky130_fd_pr__pfet_01v8 ad=0.8004 pd=6.1 as=0.8004 ps=6.1 w=5.5 l=0.5}} 1}

test node-m1-missing "an element whose M1 on Q is of another width fails" -body {
    node_error komdelay::node::m1 [string map {{ps=6.1 w=2.76 l=0.5} {ps=6.1 w=2.8 l=0.5}} $element] {W 2.76 L 0.5 nf 1} 5.5
} -result {node: the element holds 0 M1 devices with their gate on q, not one}

test node-m1-twice "an element with two M1 devices on QB fails" -body {
    node_error komdelay::node::m1 "$element\nX9 left_p qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.76 l=0.5" {W 2.76 L 0.5 nf 1} 5.5
} -result {node: the element holds 2 M1 devices with their gate on qb, not one}

puts "node sizing: finding the current"

# Delays that go as 1/I are fitted exactly: the middle is 8.2 ns uA / I, so 5 ns needs 1.64 uA
set power_law {rise {{1e-6 8.0} {2e-6 4.0} {4e-6 2.0}} fall {{1e-6 8.4} {2e-6 4.2} {4e-6 2.1}}}
test node-current "the current that puts the middle delay on a target, by hand" -body {
    format %.4f [expr {[komdelay::node::current_for $power_law 5.0] * 1e6}]
} -result {1.6400}

test node-current-outside "a delay the samples do not reach fails, just past either end" -body {
    list [node_error komdelay::node::current_for $power_law 8.21] [node_error komdelay::node::current_for $power_law 2.04]
} -result {{node: a delay of 8.210 ns lies outside the 2.050 to 8.200 ns that the samples give} {node: a delay of 2.040 ns lies outside the 2.050 to 8.200 ns that the samples give}}

test node-current-garbled "a garbled sample fails" -body {
    node_error komdelay::node::current_for {rise {{1e-6 8.0} {2e-6 x} {4e-6 2.0}} fall {{1e-6 8.4} {2e-6 4.2} {4e-6 2.1}}} 5.0
} -match glob -result {*not a positive number*}

puts "node sizing: writing and reading the node sizes"

set cosized {chosen {m1 5.5 capacitor {W 1.3 L 1 nf 1}} rows {
    {m1 2.76 capacitor {W 1.3 L 1 nf 1} ictrl 14.9e-6 bias {width 18 subtract 0.3 share 1.0} least {-0.05 B2 ss_low_rc flat}}
    {m1 5.5 capacitor {W 1.3 L 1 nf 1} ictrl 14.6e-6 bias {width 21 subtract 0.325 share 0.98} least {0.12 B2 ff_high_rc flat}}
    {m1 7 capacitor {W 2.6 L 1 nf 2} failed {bias: every margin is left out}}
}}
test node-file "the node sizes file reads back, with every candidate in its comments" -body {
    set path [file join $project build tests node_sizes.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [komdelay::node::file_text $cosized "komdelay-sizer size --delay 8n --extracted x.spice"]
    close $channel
    set text [project_file build/tests/node_sizes.tcl]
    list [komdelay::node::load $path] [regexp -all -line {^#   } $text] [string match "*not sized: bias: every margin is left out*" $text] \
        [string match "*+12 % *B2 at ff_high_rc, flat*" $text]
} -result {{m1_width 5.5 capacitor {W 1.3 L 1 nf 1}} 4 1 1}

test node-file-missing "a missing node sizes file fails and says how to write it" -body {
    node_error komdelay::node::load [file join $project build tests no_node_sizes.tcl]
} -match glob -result {node: cannot read */no_node_sizes.tcl; run 'komdelay-sizer size --extracted' to write it}

test node-file-garbled "a node sizes file with a garbled width or no capacitor fails" -body {
    set path [file join $project build tests node_garbled.tcl]
    set channel [open $path w]
    puts $channel "set m1_width wide\nset capacitor {W 1.3 L 1 nf 1}"
    close $channel
    set first [node_error komdelay::node::load $path]
    set channel [open $path w]
    puts $channel "set m1_width 5.5"
    close $channel
    list $first [node_error komdelay::node::load $path]
} -match glob -result {{node: * m1_width is not a positive number: 'wide'} {node: * sets no 'capacitor'}}

puts "node sizing: picking a candidate"

test node-pick-tie "the smallest candidate within the tie of the best wins, wherever the best lies" -body {
    set small {name small least {0.180 B2 ss_low_rc silicon}}
    set failed {name failed failed {bias: every margin is left out}}
    set middle {name middle least {0.201 B1 ss_hot flat}}
    set large {name large least {0.203 B3 fs silicon}}
    list [dict get [komdelay::node::pick [list $small $failed $middle $large] 0.02] name] \
        [dict get [komdelay::node::pick [list $small $failed $middle $large] 0.0] name] \
        [dict get [komdelay::node::pick [list $failed $large $middle $small] 0.02] name]
} -result {middle large large}

# Just past the tie: 0.183 lies 0.0201 under 0.2031
test node-pick-past "a candidate just outside the tie loses to a larger one" -body {
    dict get [komdelay::node::pick {{name small least {0.183 B2 x flat}} {name large least {0.2031 B2 y flat}}} 0.02] name
} -result {large}

test node-pick-none "no candidate that could be sized fails and names the first failure" -body {
    list [node_error komdelay::node::pick {{name a failed {bias: no candidate's currents lie inside the element's table}}} 0.02] \
        [node_error komdelay::node::pick {} 0.02]
} -result {{node: no node candidate could be sized: bias: no candidate's currents lie inside the element's table} {node: no node candidate could be sized: none was tried}}

cleanupTests
