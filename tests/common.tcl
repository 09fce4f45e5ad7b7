# Shared test set-up

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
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

# Take the stand-in reference current from the delay bench, so that every test deck follows it
set stand_in_current [komdelay::stimulus::stand_in_current [file join $project benches element delay.sp]]

# Run a deck on the element at one corner and return its figures
#
# -map replaces text in the deck and fails if nothing was replaced.
proc run_element {name corner deck_path args} {
    set options [dict merge {-netlist netlist/komdelay_8n.spice -extra {} -map {}} $args]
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

    set text [project_file $deck_path]
    if {[string match benches/* $deck_path]} {
        set text [komdelay::stimulus::bench [file join $::project $deck_path] $::stand_in_current]
    }
    set map [dict get $options -map]
    if {$map ne ""} {
        set mapped [string map $map $text]
        if {$mapped eq $text} {
            error "nothing of {$map} is in $deck_path"
        }
        set text $mapped
    }
    set deck [join [list \
        [komdelay::corners::header [dict get $::corners $corner]] \
        ".param stand_in_current=$::stand_in_current" \
        ".include [file join $folder cell.spice]" \
        $text] \n]
    puts "  running $deck_path at $corner in [file tail $folder]"
    flush stdout
    return [komdelay::ngspice::figures [komdelay::ngspice::run $folder $deck]]
}

# Write a deck that drives the element with a clock of given phases from the rest state after a low phase
proc phase_deck {name phases measures} {
    set path [file join $::project build tests $name.sp]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* komdelay $name"
    puts $channel [komdelay::stimulus::phase_deck $phases $measures {{stand_in_current}}]
    close $channel
    return $path
}

# Build the layout and extract it once
proc extracted_netlist {} {
    if {[info exists ::extracted]} {
        return $::extracted
    }
    set make [komdelay::tools::find make]
    puts "  building the layout and extracting it"
    flush stdout
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $make --no-print-directory -C $::project layout 2>@1} output]} {
        error "make layout failed: [lindex [split [string trim $output] \n] end]"
    }
    komdelay::tools::require extracted signoff
    if {[catch {exec signoff extract [file join $::project signoff komdelay.toml] 2>@1} output]} {
        error "signoff extract failed: [lindex [split [string trim $output] \n] end]"
    }
    set path build/extracted/komdelay_8n.spice
    if {![file readable [file join $::project $path]]} {
        error "signoff extract wrote no $path"
    }
    set ::extracted $path
    return $path
}
