# Shared test set-up

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]

# Read a file of the project
proc project_file {path} {
    set channel [open [file join $::project $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a deck on the element at one corner and return its figures
proc run_element {name corner deck_path args} {
    set options [dict merge {-netlist netlist/komdelay_8n.spice -extra {}} $args]
    set folder [file join $::project build tests $name-$corner]
    file delete -force $folder
    file mkdir $folder

    # copy the netlist, adding any extra lines inside the cell
    set netlist [project_file [dict get $options -netlist]]
    set extra [dict get $options -extra]
    if {$extra ne ""} {
        if {![regsub {\n\.ends} $netlist "\n$extra\n.ends" netlist]} {
            error "no .ends in [dict get $options -netlist]"
        }
    }
    set channel [open [file join $folder cell.spice] w]
    puts $channel $netlist
    close $channel

    set deck [join [list \
        [komdelay::corners::header [dict get $::corners $corner]] \
        ".include [file join $folder cell.spice]" \
        [project_file $deck_path]] \n]
    puts "  running $deck_path at $corner in [file tail $folder]"
    flush stdout
    return [komdelay::ngspice::figures [komdelay::ngspice::run $folder $deck]]
}
