# Netlist reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::project tests cases netlist]

# Read one case netlist's pair cell
proc read_case {name} {
    komdelay::netlist::read [file join $::cases $name.spice] pair
}

test netlist-ports "the pair cell gives its ports and devices in order, and the other cell is left out" -body {
    set netlist [read_case pair]
    list [dict get $netlist ports] [dict keys [dict get $netlist devices]]
} -result {{A Y VDD VSS} {XMN XMP}}

test netlist-device "a device over two lines gives its model, nodes, size and parameter text" -body {
    set device [dict get [read_case pair] devices XMN]
    list [dict get $device model] [dict get $device nodes] [dict get $device w] [dict get $device l] \
        [dict get $device nf] [dict get $device parameters]
} -result {sky130_fd_pr__nfet_01v8 {Y A VSS VSS} 0.42 0.15 1 {L=0.15 W=0.42u  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1}}

test netlist-fingers "nf and a multiplier written as 1.0 are read" -body {
    set device [dict get [read_case pair] devices XMP]
    list [dict get $device w] [dict get $device nf]
} -result {1.68 2}

test netlist-element "the element reads with every device on four nodes" -body {
    set netlist [komdelay::netlist::read [file join $::project netlist komdelay_8n.spice] komdelay_8n]
    set counts [lsort -unique [lmap {name device} [dict get $netlist devices] {llength [dict get $device nodes]}]]
    list [dict get $netlist ports] [dict size [dict get $netlist devices]] $counts
} -result {{CLK OUT OUTB IREF PD VDD VSS} 98 4}

test netlist-continuation-first "a continuation line before any statement fails" -body {
    read_case continuation_first
} -returnCodes error -match glob -result {netlist: *continuation_first.spice: continuation line before any statement}

test netlist-three-nodes "a device with three nodes fails" -body {
    read_case three_nodes
} -returnCodes error -match glob -result {netlist: *: device XMN has 3 nodes, not 4}

test netlist-five-nodes "a device with five nodes fails" -body {
    read_case five_nodes
} -returnCodes error -match glob -result {netlist: *: device XMN has 5 nodes, not 4}

test netlist-passives "a kit resistor reads with three nodes and a kit capacitor with two" -body {
    set devices [dict get [read_case passives] devices]
    list [dict get $devices XR1 nodes] [dict get $devices XR1 l] [dict get $devices XC1 nodes] [dict get $devices XC1 w]
} -result {{A Y VSS} 40.0 {Y VSS} 10.0}

test netlist-resistor-two-nodes "a kit resistor with two nodes fails" -body {
    read_case resistor_two_nodes
} -returnCodes error -match glob -result {netlist: *: device XR1 has 2 nodes, not 3}

test netlist-resistor-four-nodes "a kit resistor with four nodes fails" -body {
    read_case resistor_four_nodes
} -returnCodes error -match glob -result {netlist: *: device XR1 has 4 nodes, not 3}

test netlist-capacitor-three-nodes "a kit capacitor with three nodes fails" -body {
    read_case capacitor_three_nodes
} -returnCodes error -match glob -result {netlist: *: device XC1 has 3 nodes, not 2}

test netlist-capacitor-one-node "a kit capacitor with one node fails" -body {
    read_case capacitor_one_node
} -returnCodes error -match glob -result {netlist: *: device XC1 has 1 nodes, not 2}

test netlist-capacitor-multiplied "a kit capacitor with MF=2 fails" -body {
    read_case capacitor_multiplied
} -returnCodes error -match glob -result {netlist: *: device XC1 has mf=2; draw it as separate devices}

test netlist-multiplied "a device with m=2 fails" -body {
    read_case multiplied
} -returnCodes error -match glob -result {netlist: *: device XMN has m=2; draw it as separate devices}

test netlist-mult "a device with mult=2 fails" -body {
    read_case mult
} -returnCodes error -match glob -result {netlist: *: device XMN has mult=2; draw it as separate devices}

test netlist-twice "a device named twice fails" -body {
    read_case twice
} -returnCodes error -match glob -result {netlist: *: device XMN appears twice}

test netlist-cell-twice "a cell defined twice fails" -body {
    read_case cell_twice
} -returnCodes error -match glob -result {netlist: *: .subckt pair appears twice}

test netlist-no-subckt "a netlist without the cell fails" -body {
    komdelay::netlist::read [file join $::cases pair.spice] absent
} -returnCodes error -match glob -result {netlist: *pair.spice: no .subckt absent}

test netlist-empty "a cell with no devices fails" -body {
    read_case empty
} -returnCodes error -match glob -result {netlist: *: subcircuit pair has no devices}

test netlist-statement "a statement inside the cell fails" -body {
    read_case statement
} -returnCodes error -match glob -result {netlist: *: statement '.param' inside pair is not supported}

test netlist-resistor "a device that is neither a MOSFET nor a call fails" -body {
    read_case resistor
} -returnCodes error -match glob -result {netlist: *: device R1 is neither a MOSFET nor a subcircuit call}

test netlist-width-expression "a width that is not a number in um fails" -body {
    read_case width_expression
} -returnCodes error -match glob -result {netlist: *: device XMN has W='2*0.21', which is not a length in um}

test netlist-no-length "a device without L fails" -body {
    read_case no_length
} -returnCodes error -match glob -result {netlist: *: device XMN has no L}

test netlist-no-fingers "a device with nf=0 fails" -body {
    read_case no_fingers
} -returnCodes error -match glob -result {netlist: *: device XMN has nf=0}

test netlist-after-parameters "a node after the parameters fails" -body {
    read_case after_parameters
} -returnCodes error -match glob -result {netlist: *: device XMN has 'VSS' among its parameters}

test netlist-parameter-twice "a parameter given twice fails" -body {
    read_case parameter_twice
} -returnCodes error -match glob -result {netlist: *: device XMN has w twice}

test netlist-missing-file "a missing netlist fails" -body {
    read_case absent
} -returnCodes error -match glob -result {netlist: cannot read *absent.spice}

cleanupTests
