# Idle length study

set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

set netlist [file join $project build signoff komdelay netlists komdelay_8n.spice]
set idles {10e-6 100e-6 1e-3}
set reltol 1e-5
while {[string index [lindex $argv 0] 0] eq "-"} {
    switch -- [lindex $argv 0] {
        -netlist {set netlist [file normalize [lindex $argv 1]]}
        -idles {set idles [lindex $argv 1]}
        -reltol {set reltol [lindex $argv 1]}
        default {puts stderr "idle study: unknown option [lindex $argv 0]"; exit 1}
    }
    set argv [lrange $argv 2 end]
}
set names [expr {[llength $argv] > 0 ? $argv : {ss_cold ff_hot}}]

# Deck for a clock with given phases from the rest state after a low phase
#
# ngspice's default tolerance lets a 1 ms idle move the next delay by about
# 0.1 ns at ff_hot where no node has moved, so every case runs at a tighter
# tolerance.
proc phase_deck {phases measures} {
    return [komdelay::stimulus::phase_deck $phases $measures $::current [list ".options reltol=$::reltol"]]
}

# Idle bench for the first edges after an infinite idle, at the study's tolerance
proc infinite_deck {} {
    set text [komdelay::stimulus::bench [file join $::project benches element idle.sp] $::current]
    return [join [list ".options reltol=$::reltol" [join [lrange [split $text \n] 1 end] \n]] \n]
}

if {[catch {
    if {![file readable $netlist]} {
        error "idle study: cannot read $netlist; run make signoff first or give -netlist"
    }
    set ::current [komdelay::stimulus::stand_in_current [file join $project benches element delay.sp]]
    set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]

    # list the cases: running clocks, finite idles and the infinite idle
    set cases [list \
        running [phase_deck {20e-9 20e-9 20e-9 20e-9 20e-9 20e-9} {rise_run_ns rise 2 fall_run_ns fall 2}] \
        2mhz [phase_deck {20e-9 250e-9 250e-9 250e-9 250e-9} {rise_2mhz_ns rise 2 fall_2mhz_ns fall 2}] \
        12ns [phase_deck {20e-9 12e-9 12e-9 12e-9 12e-9 12e-9 12e-9} {rise_12ns_ns rise 3 fall_12ns_ns fall 3}] \
        infinite [infinite_deck]]
    foreach idle $idles {
        set phases [list 20e-9 20e-9 20e-9 20e-9 20e-9 $idle $idle 20e-9]
        lappend cases idle_$idle [phase_deck $phases [list fall_idle_ns fall 3 rise_idle_ns rise 4]]
    }

    # write one run a case and corner
    set runs {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "no corner '$name' in signoff/komdelay.limits.toml"
        }
        foreach {case body} $cases {
            set folder [file join $project build studies idle $name-$case]
            file delete -force $folder
            lappend runs [list $name-$case $folder [join [list "* komdelay idle study, $case at $name" \
                [komdelay::corners::header [dict get $corners $name]] ".include $netlist" $body] \n]]
        }
    }
    set figures [komdelay::jobs::run $runs -result figures -who "idle study"]
} message]} {
    puts stderr $message
    exit 1
}

# Print rising and falling delays of each case and their step from the running clock
puts [format "%-10s %-16s %10s %10s %10s %10s" corner case rise_ns fall_ns "rise step" "fall step"]
foreach name $names {
    set running [dict get $figures $name-running]
    set base_rise [dict get $running rise_run_ns]
    set base_fall [dict get $running fall_run_ns]
    foreach {case body} $cases {
        set values [dict get $figures $name-$case]
        set rise [lindex [dict values [dict filter $values key *rise*_ns]] 0]
        set fall [lindex [dict values [dict filter $values key *fall*_ns]] 0]
        if {$rise eq "" || $fall eq ""} {
            puts stderr "idle study: $name-$case printed no delay"
            exit 1
        }
        set label [expr {[string match idle_* $case] ? "idle [format %g [string range $case 5 end]] s" : $case}]
        puts [format "%-10s %-16s %10.3f %10.3f %+10.3f %+10.3f" $name $label $rise $fall \
            [expr {$rise - $base_rise}] [expr {$fall - $base_fall}]]
    }
}
