# Supply sensitivity study

# Usage: tclsh studies/supply.tcl ?-netlist file? ?-bench file? ?corner ...?
# Runs the delay bench on the schematic netlist (or the one given) at 1.62, 1.80 and 1.98 V at
# each corner's process and temperature, and prints S_V as the supply bench
# will define it.
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
set netlist [file join $project netlist komdelay_8n.spice]
set bench_path [file join $project benches delay.sp]
while {[string index [lindex $argv 0] 0] eq "-"} {
    switch -- [lindex $argv 0] {
        -netlist {set netlist [file normalize [lindex $argv 1]]}
        -bench {set bench_path [file normalize [lindex $argv 1]]}
        default {puts stderr "supply study: unknown option [lindex $argv 0]"; exit 1}
    }
    set argv [lrange $argv 2 end]
}
set names [expr {[llength $argv] > 0 ? $argv : {tt ss_cold}}]
set channel [open $bench_path r]
set bench [read $channel]
close $channel

# Start every run in the background
set jobs {}
foreach name $names {
    foreach vdd {1.62 1.80 1.98} {
        set corner [dict replace [dict get $corners $name] vdd $vdd]
        set folder [file join $project build studies supply $name-$vdd]
        file delete -force $folder
        file mkdir $folder
        lappend jobs [list $name $vdd $folder [join [list \
            [komdelay::corners::header $corner] ".include $netlist" $bench] \n]]
    }
}

# Run two at a time, or as many as KOMDELAY_JOBS gives
set parallel 2
if {[info exists env(KOMDELAY_JOBS)] && [string is integer -strict $env(KOMDELAY_JOBS)] && $env(KOMDELAY_JOBS) > 0} {
    set parallel $env(KOMDELAY_JOBS)
}
set results [dict create]
set queue $jobs
while {[llength $queue] > 0} {
    set batch [lrange $queue 0 [expr {$parallel - 1}]]
    set queue [lrange $queue $parallel end]
    set running {}
    foreach job $batch {
        lassign $job name vdd folder deck
        puts "supply study: $name at $vdd V"
        set script [format {lappend auto_path %s; package require komdelay; puts [komdelay::ngspice::figures [komdelay::ngspice::run %s %s]]} \
            [list [file join $project sizer]] [list $folder] [list $deck]]
        lappend running [list $name $vdd [open |[list tclsh << $script] r]]
    }
    foreach entry $running {
        lassign $entry name vdd channel
        set text [read $channel]
        if {[catch {close $channel} message]} {
            puts stderr "supply study: $name at $vdd V failed: $message"
            exit 1
        }
        set figures [komdelay::ngspice::pick [string trim $text] {td_rise_ns td_fall_ns}]
        dict set results $name $vdd [list [dict get $figures td_rise_ns] [dict get $figures td_fall_ns]]
    }
}

# Print the table
puts [format "%-12s %-24s %-24s %-24s %s" corner "1.62 V rise/fall ns" "1.80 V rise/fall ns" "1.98 V rise/fall ns" S_V]
foreach name $names {
    set row [list $name]
    foreach vdd {1.62 1.80 1.98} {
        lappend row [format "%.3f / %.3f" {*}[dict get $results $name $vdd]]
    }
    lappend row [format %.3f [komdelay::sensitivity::largest [dict get $results $name]]]
    puts [format "%-12s %-24s %-24s %-24s %s" {*}$row]
}
