# Supply sensitivity study

# Usage: tclsh studies/supply.tcl ?-netlist file? ?-bench file? ?-sizes file? ?corner ...?
# Runs the delay bench on the schematic netlist (or the one given) at 1.62, 1.80 and 1.98 V at
# each corner's process and temperature, and prints S_V as the supply bench
# will define it. The sizes file must agree with the schematic first.
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

set schematic [file join $project netlist komdelay_8n.spice]
set netlist $schematic
set bench_path [file join $project benches element delay.sp]
set sizes_path [file join $project sizes komdelay_8n.tcl]
while {[string index [lindex $argv 0] 0] eq "-"} {
    switch -- [lindex $argv 0] {
        -netlist {set netlist [file normalize [lindex $argv 1]]}
        -bench {set bench_path [file normalize [lindex $argv 1]]}
        -sizes {set sizes_path [file normalize [lindex $argv 1]]}
        default {puts stderr "supply study: unknown option [lindex $argv 0]"; exit 1}
    }
    set argv [lrange $argv 2 end]
}
set names [expr {[llength $argv] > 0 ? $argv : {tt ss_cold}}]

if {[catch {
    # check the sizes against the schematic
    komdelay::sizes::check [komdelay::sizes::read $sizes_path] [komdelay::netlist::read $schematic komdelay_8n]

    # write one deck a run
    set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
    set bench [komdelay::stimulus::bench $bench_path [komdelay::stimulus::stand_in_current $bench_path]]
    set runs {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "no corner '$name' in signoff/komdelay.limits.toml"
        }
        foreach vdd {1.62 1.80 1.98} {
            set corner [dict replace [dict get $corners $name] vdd $vdd]
            set folder [file join $project build studies supply $name-$vdd]
            file delete -force $folder
            file mkdir $folder
            lappend runs [list $name-$vdd $folder [join [list \
                [komdelay::corners::header $corner] ".include $netlist" $bench] \n]]
        }
    }

    # run them, two at a time or as many as KOMDELAY_JOBS gives
    set figures [komdelay::jobs::run $runs -result figures -who "supply study"]
    set results [dict create]
    foreach name $names {
        foreach vdd {1.62 1.80 1.98} {
            set picked [komdelay::ngspice::pick [dict get $figures $name-$vdd] {td_rise_ns td_fall_ns}]
            dict set results $name $vdd [list [dict get $picked td_rise_ns] [dict get $picked td_fall_ns]]
        }
    }
} message options]} {
    # print the error as one line, the package's own as it stands
    if {[lindex [dict get $options -errorcode] 0] eq "KOMDELAY"} {
        puts stderr $message
    } else {
        puts stderr "supply study: $message"
    }
    exit 1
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
