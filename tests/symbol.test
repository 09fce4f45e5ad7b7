# Element symbol tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Netlist a bench that places the symbol, with the kit's xschemrc and the project's folder on the library path
proc symbol_netlist {bench} {
    set folder [file join $::project build tests symbol]
    file delete -force $folder
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rc]} {
        error "no xschemrc in the kit at $rc"
    }
    puts "  netlisting [file tail $bench] with the kit's xschemrc"
    file mkdir [file join $folder .xschem]
    exec env HOME=$folder xschem -n -s -q -x --rcfile $rc \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $::project xschem]" \
        -o $folder -N bench.spice $bench 2>@1
    set channel [open [file join $folder bench.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

puts "symbol: placing the element in a bench with the kit's set-up"

test symbol-kit-rc "the symbol netlists with the kit's xschemrc, its pins in the subcircuit's order" -body {
    set text [symbol_netlist [file join $project tests cases symbol symbol_bench.sch]]
    set instance [regexp -inline -line {^x1 .*$} $text]
    set ports [regexp -inline -line {^\.subckt komdelay_8n .*$} $text]
    list [lrange [lindex $instance 0] 1 end] [lrange [lindex $ports 0] 2 end]
} -result {{CLK OUT OUTB IREF PD VDD VSS komdelay_8n} {CLK OUT OUTB IREF PD VDD VSS}}

test symbol-pins "the symbol's pins are the element's ports with their directions" -body {
    set pins {}
    foreach {- name direction} [regexp -all -inline {name=(\S+) dir=(\S+)\}} [project_file xschem/komdelay_8n.sym]] {
        lappend pins $name $direction
    }
    set pins
} -result {CLK in OUT out OUTB out IREF in PD in VDD inout VSS inout}

cleanupTests
