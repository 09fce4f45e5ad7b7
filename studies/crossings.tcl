# Crossing run

set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

namespace eval ::crossings {
    variable processes {tt ss ff sf fs}
    variable passives {low nominal high}
    variable temperatures {0 27 85}
    variable supplies {1.62 1.80 1.98}
    variable ways {flat silicon}
    variable jobs 3
    variable rows {rise B1_rise_corners fall B1_fall_corners}
    variable sweep_rows {sv B2_supply st B3_temperature}
    variable landing 0.02
    variable injector_most 1e-9
    variable stop 2u
}

# Fail with one line
proc ::crossings::fail {text} {
    error "crossings: [regsub -all {\s*\n\s*} [string trim $text] {; }]"
}

# Name of one crossing
proc ::crossings::name {process passive temperature vdd} {
    return [format %s_%s_%gC_%.2fV $process $passive $temperature $vdd]
}

# Every crossing of process, passives, temperature and supply
#
# The resistors and capacitors move together, as in the locked corners.
proc ::crossings::points {} {
    variable processes
    variable passives
    variable temperatures
    variable supplies
    set points [dict create]
    foreach process $processes {
        foreach passive $passives {
            foreach temperature $temperatures {
                foreach vdd $supplies {
                    set name [name $process $passive $temperature $vdd]
                    dict set points $name [dict create name $name process $process vdd $vdd temp $temperature \
                        res $passive cap $passive]
                }
            }
        }
    }
    return $points
}

# Crossing of each locked corner
proc ::crossings::locked {corners points} {
    set result [dict create]
    dict for {corner values} $corners {
        if {[dict get $values res] ne [dict get $values cap]} {
            fail "locked corner $corner sets res and cap apart, and no crossing does"
        }
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $values $key]]} {
                fail "locked corner $corner has a $key that is not a number: '[dict get $values $key]'"
            }
        }
        set name [name [dict get $values process] [dict get $values res] [dict get $values temp] [dict get $values vdd]]
        if {![dict exists $points $name]} {
            fail "locked corner $corner lies on no crossing"
        }
        dict set result $corner $name
    }
    return $result
}

# Limits of one specification row in a limits file, in the order of keys
proc ::crossings::limits {path row keys} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel

    # read every spec table's name and limits
    set found [dict create]
    set current [dict create]
    set in_spec 0
    set number 0
    foreach line [concat [split $text \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$in_spec && [dict exists $current name] && [dict get $current name] eq $row} {
                set found $current
            }
            set in_spec [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*)$} $line -> key value]} {
            fail "$path:$number: cannot read '$line'"
        }
        if {$in_spec && $key in {name min max}} {
            regexp {^"([^"]*)"} $value -> value
            regsub {\s*#.*$} $value {} value
            dict set current $key $value
        }
    }

    # check the row's limits
    if {[dict size $found] == 0} {
        fail "no row $row in $path"
    }
    set result {}
    foreach key $keys {
        if {![dict exists $found $key]} {
            fail "row $row in $path has no $key"
        }
        if {![komdelay::sizes::finite [dict get $found $key]]} {
            fail "row $row in $path has a $key that is not a number: '[dict get $found $key]'"
        }
        lappend result [dict get $found $key]
    }
    return $result
}

# Lower and upper limit of a row that holds a window
proc ::crossings::window {path row} {
    lassign [limits $path $row {min max}] low high
    if {$low >= $high} {
        fail "row $row in $path has its min at or above its max"
    }
    return [list $low $high]
}

# Edges of one point whose delay lies outside their row's window
proc ::crossings::delay_misses {delays windows} {
    set misses {}
    foreach edge {rise fall} {
        if {![dict exists $delays $edge] || ![komdelay::sizes::finite [dict get $delays $edge]]} {
            fail "no $edge delay to judge"
        }
        lassign [dict get $windows $edge] low high
        set value [dict get $delays $edge]
        if {$value < $low || $value > $high} {
            lappend misses $edge
        }
    }
    return $misses
}

# Reason a start from zero missed its running current, or nothing
#
# The end current must lie within the landing share of the running current,
# and the start-up injector must carry less than injector_most A there.
proc ::crossings::landing_miss {end running injector} {
    variable landing
    variable injector_most
    foreach value [list $end $running $injector] {
        if {![komdelay::sizes::finite $value]} {
            fail "a start-up figure is not a number: '$value'"
        }
    }
    if {$running <= 0} {
        fail "the running current is not positive: '$running'"
    }
    set error [expr {($end - $running) / $running}]
    if {abs($error) > $landing} {
        return [format "IREF landed %+.2f %% from its running current" [expr {100.0 * $error}]]
    }
    if {abs($injector) >= $injector_most} {
        return [format "the start-up injector still carries %.3g A" [expr {abs($injector)}]]
    }
    return ""
}

# Least and greatest of the values by point, each with its point
proc ::crossings::extremes {values} {
    if {[dict size $values] == 0} {
        fail "no figures to compare"
    }
    set least ""
    set greatest ""
    dict for {point value} $values {
        if {![komdelay::sizes::finite $value]} {
            fail "the figure at $point is not a number: '$value'"
        }
        if {$least eq "" || $value < $least} {
            set least $value
            set least_point $point
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
            set greatest_point $point
        }
    }
    return [list $least $least_point $greatest $greatest_point]
}

# S_V of every supply sweep and S_T of every temperature sweep that the points hold
#
# delays holds each point's rise and fall delay. A supply sweep is one
# process, passives and temperature over the three supplies, and a
# temperature sweep one process, passives and supply over the three
# temperatures, each with the arithmetic of its signoff bench. A sweep with
# a point missing is left out.
proc ::crossings::sensitivities {delays} {
    variable processes
    variable passives
    variable temperatures
    variable supplies
    set result [dict create sv [dict create] st [dict create]]
    foreach process $processes {
        foreach passive $passives {

            # sweep the supply at each temperature
            foreach temperature $temperatures {
                set names [lmap vdd $supplies {name $process $passive $temperature $vdd}]
                if {![all_present $delays $names]} {
                    continue
                }
                set sweep [dict create]
                foreach vdd $supplies name $names {
                    dict set sweep $vdd [list [edge $delays $name rise] [edge $delays $name fall]]
                }
                if {[catch {komdelay::sensitivity::largest $sweep} value]} {
                    fail $value
                }
                dict set result sv [sweep_name $process $passive ${temperature}C] $value
            }

            # sweep the temperature at each supply
            foreach vdd $supplies {
                set names [lmap temperature $temperatures {name $process $passive $temperature $vdd}]
                if {![all_present $delays $names]} {
                    continue
                }
                set value 0.0
                foreach edge {rise fall} {
                    set values [lmap name $names {edge $delays $name $edge}]
                    if {[catch {komdelay::margins::sensitivity $temperatures $values temperature} segment]} {
                        fail $segment
                    }
                    set value [expr {max($value, $segment)}]
                }
                dict set result st [sweep_name $process $passive [format %.2fV $vdd]] $value
            }
        }
    }
    return $result
}

# Name of one sweep
proc ::crossings::sweep_name {process passive held} {
    return ${process}_${passive}_$held
}

# Whether every named point has its delays
proc ::crossings::all_present {delays names} {
    foreach name $names {
        if {![dict exists $delays $name]} {
            return 0
        }
    }
    return 1
}

# One edge's delay at a point, failing unless it is a positive number
proc ::crossings::edge {delays name edge} {
    if {![dict exists $delays $name $edge]} {
        fail "no $edge delay at $name"
    }
    set value [dict get $delays $name $edge]
    if {![komdelay::sizes::finite $value] || $value <= 0} {
        fail "the $edge delay at $name is not a positive number: '$value'"
    }
    return $value
}

# Sweeps of the locked corners, each with the corners that signoff sweeps there
proc ::crossings::locked_sweeps {corners} {
    set result [dict create sv [dict create] st [dict create]]
    dict for {corner values} $corners {
        set process [dict get $values process]
        set passive [dict get $values res]
        foreach figure {sv st} held [list [format %gC [dict get $values temp]] [format %.2fV [dict get $values vdd]]] {
            set sweep [sweep_name $process $passive $held]
            set names [expr {[dict exists $result $figure $sweep] ? [dict get $result $figure $sweep] : {}}]
            dict set result $figure $sweep [linsert $names end $corner]
        }
    }
    return $result
}

# Names whose value lies above a lone maximum
proc ::crossings::above {values limit} {
    set result {}
    dict for {name value} $values {
        if {![komdelay::sizes::finite $value]} {
            fail "the figure of $name is not a number: '$value'"
        }
        if {$value > $limit} {
            lappend result $name
        }
    }
    return $result
}

# Rise and fall delay of a delay bench's log
proc ::crossings::delays {log where} {
    if {[catch {komdelay::ngspice::numbers $log {td_rise_ns td_fall_ns} $where 1} values]} {
        fail $values
    }
    return [dict create rise [dict get $values td_rise_ns] fall [dict get $values td_fall_ns]]
}

# End current and injector current of a start from zero
proc ::crossings::start_figures {log where} {
    if {[catch {komdelay::ngspice::numbers $log {iref_end_ua injector_end_na} $where} values]} {
        fail $values
    }
    return $values
}

# Text of a readable file, failing with one line
proc ::crossings::text {what path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read the $what $path"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "the $what $path is empty"
    }
    return $text
}

# Deck of the delay bench at one point
proc ::crossings::delay_deck {point way bias_path element_path bench} {
    return [join [list "* komdelay crossing run, delay bench at [dict get $point name], $way" \
        [komdelay::corners::header $point] ".include $bias_path" ".include $element_path" $bench] \n]
}

# Comma-separated file of rows
proc ::crossings::write_table {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set started [clock milliseconds]
    if {[catch {
        set options [komdelay::tools::options crossings [dict create \
            -element [file join $project build signoff komdelay netlists komdelay_8n.spice] \
            -bias [file join $project netlist komdelay_bias.spice] \
            -bench [file join $project benches delay.sp] \
            -limits [file join $project signoff komdelay.limits.toml] \
            -folder [file join $project build studies crossings] -points *] $argv]

        # read the inputs
        set element [::crossings::text element [dict get $options -element]]
        set reference [::crossings::text reference [dict get $options -bias]]
        set bench [::crossings::text bench [dict get $options -bench]]
        set limits [dict get $options -limits]
        if {[catch {komdelay::corners::read $limits} corners]} {
            ::crossings::fail $corners
        }
        set windows [dict create]
        dict for {edge row} $::crossings::rows {
            dict set windows $edge [::crossings::window $limits $row]
        }
        set maxima [dict create]
        dict for {figure row} $::crossings::sweep_rows {
            dict set maxima $figure [lindex [::crossings::limits $limits $row max] 0]
        }
        set locked_sweeps [::crossings::locked_sweeps $corners]
        set points [::crossings::points]
        set locked [::crossings::locked $corners $points]
        set corner_of [dict create]
        dict for {corner point} $locked {
            dict set corner_of $point $corner
        }

        # pick the points asked for
        set names {}
        foreach name [dict keys $points] {
            foreach pattern [dict get $options -points] {
                if {[string match $pattern $name]} {
                    lappend names $name
                    break
                }
            }
        }
        if {[llength $names] == 0} {
            ::crossings::fail "no crossing matches [dict get $options -points]"
        }
        set locked_count [llength [lmap name $names {expr {[dict exists $corner_of $name] ? $name : [continue]}}]]
        puts "crossings: [llength $names] of [dict size $points] points, $locked_count of them locked corners"
        puts "crossings: B1 window [join [dict get $windows rise] { to }] ns rising and [join [dict get $windows fall] { to }] ns falling,\
            largest S_V [dict get $maxima sv], largest S_T [dict get $maxima st] ppm/C"

        # write the netlists once
        set folder [file normalize [dict get $options -folder]]
        file delete -force $folder
        set element_path [komdelay::bias::save $folder element.spice $element]
        set bias_paths [dict create flat [komdelay::bias::save [file join $folder flat] bias.spice $reference]]
        foreach passive $::crossings::passives {
            set coefficients [komdelay::bias::coefficients [dict create res $passive]]
            puts [format "crossings: res_xhigh_po at %s passives, tc1 %.4g, tc2 %.4g" $passive \
                [dict get $coefficients tc1] [dict get $coefficients tc2]]
            foreach temperature $::crossings::temperatures {
                dict set bias_paths silicon $passive $temperature [komdelay::bias::save [file join $folder silicon] \
                    bias_${passive}_$temperature.spice [komdelay::bias::silicon $reference $temperature $coefficients]]
            }
        }

        # list the runs, the reference's short ones first
        set runs {}
        foreach way $::crossings::ways {
            foreach name $names {
                set point [dict get $points $name]
                set bias_path [expr {$way eq "flat" ? [dict get $bias_paths flat] \
                    : [dict get $bias_paths silicon [dict get $point res] [dict get $point temp]]}]
                lappend runs [list reference:$way:$name:op [file join $folder reference $way-$name-op] \
                    [komdelay::bias::op_deck $point [dict get $point temp] $bias_path $element_path]]
                lappend runs [list reference:$way:$name:start [file join $folder reference $way-$name-start] \
                    [komdelay::bias::startup_deck $point $bias_path $element_path $::crossings::stop]]
            }
        }
        foreach way $::crossings::ways {
            foreach name $names {
                set point [dict get $points $name]
                set bias_path [expr {$way eq "flat" ? [dict get $bias_paths flat] \
                    : [dict get $bias_paths silicon [dict get $point res] [dict get $point temp]]}]
                lappend runs [list delay:$way:$name [file join $folder delay $way-$name] \
                    [::crossings::delay_deck $point $way $bias_path $element_path $bench]]
            }
        }
        puts "crossings: [llength $runs] runs, $::crossings::jobs at a time"
        flush stdout
        if {[catch {komdelay::jobs::run $runs -jobs $::crossings::jobs -who crossings} logs]} {
            ::crossings::fail $logs
        }

        # judge the reference's start from zero
        set misses 0
        set reference_rows {}
        foreach way $::crossings::ways {
            set running [dict create]
            set errors [dict create]
            set way_misses {}
            foreach name $names {
                set where [file join $folder reference $way-$name-op run.log]
                if {[catch {komdelay::bias::read_op [dict get $logs reference:$way:$name:op] $where} op]} {
                    ::crossings::fail $op
                }
                set start [::crossings::start_figures [dict get $logs reference:$way:$name:start] \
                    [file join $folder reference $way-$name-start run.log]]
                set iref [dict get $op iref_ua]
                set end [dict get $start iref_end_ua]
                set injector [dict get $start injector_end_na]
                set reason [::crossings::landing_miss [expr {$end * 1e-6}] [expr {$iref * 1e-6}] [expr {$injector * 1e-9}]]
                set error [expr {100.0 * ($end - $iref) / $iref}]
                dict set running $name $iref
                dict set errors $name $error
                set corner [expr {[dict exists $corner_of $name] ? [dict get $corner_of $name] : ""}]
                lappend reference_rows [list $way $name $corner $iref $end $injector [format %.3f $error] \
                    [expr {$reason eq "" ? "ok" : "MISS"}]]
                if {$reason ne ""} {
                    lappend way_misses [format "  MISS %-22s %-12s running %7.3f uA, after %s from zero %7.3f uA: %s" \
                        $name [expr {$corner eq "" ? "-" : $corner}] $iref $::crossings::stop $end $reason]
                }
            }
            incr misses [llength $way_misses]
            puts "crossings: reference start-up, $way, [llength $way_misses] of [llength $names] points miss"
            foreach line $way_misses {
                puts $line
            }
            lassign [::crossings::extremes $running] least least_point greatest greatest_point
            puts [format "  running IREF %.3f uA at %s to %.3f uA at %s" $least $least_point $greatest $greatest_point]
            lassign [::crossings::extremes $errors] least least_point greatest greatest_point
            puts [format "  landing %+.3f %% at %s to %+.3f %% at %s" $least $least_point $greatest $greatest_point]
        }

        # judge the delay bench
        set delay_rows {}
        set sweep_rows {}
        foreach way $::crossings::ways {
            set figures [dict create rise [dict create] fall [dict create]]
            set way_delays [dict create]
            set way_misses {}
            foreach name $names {
                set delays [::crossings::delays [dict get $logs delay:$way:$name] [file join $folder delay $way-$name run.log]]
                dict set way_delays $name $delays
                foreach edge {rise fall} {
                    dict set figures $edge $name [dict get $delays $edge]
                }
                set edges [::crossings::delay_misses $delays $windows]
                set corner [expr {[dict exists $corner_of $name] ? [dict get $corner_of $name] : ""}]
                lappend delay_rows [list $way $name $corner [dict get $delays rise] [dict get $delays fall] \
                    [expr {[llength $edges] == 0 ? "ok" : "MISS"}]]
                if {[llength $edges] > 0} {
                    lappend way_misses [format "  MISS %-22s %-12s rise %7.3f ns, fall %7.3f ns, outside on %s" \
                        $name [expr {$corner eq "" ? "-" : $corner}] [dict get $delays rise] [dict get $delays fall] \
                        [join $edges " and "]]
                }
            }
            incr misses [llength $way_misses]
            puts "crossings: delay bench, $way, [llength $way_misses] of [llength $names] points miss B1"
            foreach line $way_misses {
                puts $line
            }
            foreach edge {rise fall} {
                lassign [::crossings::extremes [dict get $figures $edge]] least least_point greatest greatest_point
                puts [format "  %s %.3f ns at %s to %.3f ns at %s" $edge $least $least_point $greatest $greatest_point]
            }

            # judge the supply and temperature sweeps of the same runs
            set sensitivities [::crossings::sensitivities $way_delays]
            foreach {figure row bench format} {sv B2_supply supply %.3f st B3_temperature temperature %.0f} {
                set values [dict get $sensitivities $figure]
                if {[dict size $values] == 0} {
                    puts "crossings: $bench sweeps, $way, not judged, because no sweep has all of its points"
                    continue
                }
                set limit [dict get $maxima $figure]
                set over [::crossings::above $values $limit]
                incr misses [llength $over]
                puts "crossings: $bench sweeps, $way, [llength $over] of [dict size $values] sweeps miss $row (largest $figure $limit)"
                dict for {sweep value} $values {
                    set tag [expr {[dict exists $locked_sweeps $figure $sweep] ? [join [dict get $locked_sweeps $figure $sweep] +] : ""}]
                    set verdict [expr {$sweep in $over ? "MISS" : "ok"}]
                    lappend sweep_rows [list $way $figure $sweep $tag $value $verdict]
                    if {$verdict eq "MISS"} {
                        puts [format "  MISS %-22s %-12s %s $format" $sweep [expr {$tag eq "" ? "-" : $tag}] $figure $value]
                    }
                }
                lassign [::crossings::extremes $values] least least_point greatest greatest_point
                puts [format "  $figure $format at %s to $format at %s" $least $least_point $greatest $greatest_point]
            }
        }

        # keep every figure
        ::crossings::write_table [file join $folder reference.csv] \
            {way point corner iref_running_ua iref_end_ua injector_end_na landing_pct verdict} $reference_rows
        ::crossings::write_table [file join $folder delay.csv] \
            {way point corner td_rise_ns td_fall_ns verdict} $delay_rows
        ::crossings::write_table [file join $folder sweeps.csv] \
            {way figure sweep corners value verdict} $sweep_rows
        puts [format "crossings: %d misses, figures in %s, %.0f s" $misses [file join $folder delay.csv] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
    } message]} {
        puts stderr [lindex [split [string trim $message] \n] 0]
        exit 1
    }
}
