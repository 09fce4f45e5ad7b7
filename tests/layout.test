# Layout netlist and sizes reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project layout lib netlist.tcl]

set cases [file join $::project tests cases layout]

# Compare the pair netlist with a sizes array
proc check_pair {entries} {
    array unset ::test_sizes
    array set ::test_sizes $entries
    komlayout::check_sizes [komlayout::read_netlist [file join $::cases pair.spice] pair] ::test_sizes
}

test layout-read "the pair netlist reads with its ports and sizes" -body {
    set netlist [komlayout::read_netlist [file join $cases pair.spice] pair]
    list [dict get $netlist ports] [dict get $netlist devices XMN w] [dict get $netlist devices XMP g]
} -result {{A Y VDD VSS} 0.42 A}

test layout-sizes-agree "matching sizes pass" -body {
    check_pair {MN {W 0.42 L 0.15 nf 1} MP {W 0.84 L 0.15 nf 1}}
} -result {}

test layout-sizes-wider "a netlist narrower than the sizes fails" -body {
    check_pair {MN {W 0.5 L 0.15 nf 1} MP {W 0.84 L 0.15 nf 1}}
} -returnCodes error -result {device XMN has W=0.42 in the netlist but W=0.5 in the sizes array}

test layout-sizes-narrower "a netlist wider than the sizes fails" -body {
    check_pair {MN {W 0.42 L 0.15 nf 1} MP {W 0.8 L 0.15 nf 1}}
} -returnCodes error -result {device XMP has W=0.84 in the netlist but W=0.8 in the sizes array}

test layout-sizes-missing "a device missing from the sizes fails" -body {
    check_pair {MN {W 0.42 L 0.15 nf 1}}
} -returnCodes error -result {device XMP is in the netlist but not in the sizes array}

test layout-sizes-extra "a sizes entry with no device fails" -body {
    check_pair {MN {W 0.42 L 0.15 nf 1} MP {W 0.84 L 0.15 nf 1} MQ {W 1 L 1 nf 1}}
} -returnCodes error -result {device MQ is in the sizes array but not in the netlist}

test layout-three-nodes "a device line with a missing node fails" -body {
    komlayout::read_netlist [file join $cases three_nodes.spice] pair
} -returnCodes error -match glob -result {*device XMN has 3 nodes, not 4}

test layout-multiplied "a device with a multiplier fails" -body {
    komlayout::read_netlist [file join $cases multiplied.spice] pair
} -returnCodes error -match glob -result {*device XMN has m=2; draw it as separate devices}

test layout-missing-file "a missing netlist fails" -body {
    komlayout::read_netlist [file join $cases absent.spice] pair
} -returnCodes error -match glob -result {netlist * is not readable}

cleanupTests
