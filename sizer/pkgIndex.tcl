# komdelay package index
package ifneeded komdelay 0.1 [list apply {{dir} {
    foreach part {tools stimulus corners ngspice sensitivity model netlist sizes jobs extract rules mirror fit schematic engine check bias margins silicon node char} {
        source [file join $dir $part.tcl]
    }
    package provide komdelay 0.1
}} $dir]
