# Temperature check with the kit's resistor coefficients

namespace eval ::komdelay::silicon {
    variable prefix check:silicon_temperature
    variable row B3_temperature
    variable header corner,temperature,figure,value,unit
    variable defaults {
        -corners {}
        -element build/signoff/komdelay/netlists/komdelay_8n.spice
        -bias netlist/komdelay_bias.spice
        -bench benches/delay.sp
        -wakeup benches/wakeup.sp
        -flat build/signoff/komdelay/spec/values.csv
        -folder build/check/silicon
        -jobs {}
        -limits signoff/komdelay.limits.toml
        -pending signoff/pending
    }
}

# Fail with one line
proc ::komdelay::silicon::fail {text} {
    throw {KOMDELAY SILICON} "silicon: $text"
}

# Upper limit of one specification row in a limits file
proc ::komdelay::silicon::limit {path name} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found ""
    set in_spec 0
    set current ""
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$in_spec && [dict exists $current name] && [dict get $current name] eq $name} {
                if {![dict exists $current max]} {
                    fail "row $name in $path has no max"
                }
                set found [dict get $current max]
            }
            set in_spec [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {$in_spec && [regexp {^(name|max)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$found eq ""} {
        fail "no row $name in $path"
    }
    if {![string is double -strict $found]} {
        fail "row $name in $path has a max that is not a number: '$found'"
    }
    return $found
}

# Figures that signoff printed for one row, by corner, from its values.csv
proc ::komdelay::silicon::flat {path name} {
    package require csv
    if {[catch {open $path r} channel]} {
        fail "cannot read signoff's figures $path; run the sign-off first"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with signoff's header line"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path: cannot read '$line'"
        }
        lassign $fields row where value
        if {$row ne $name} {
            continue
        }
        if {![komdelay::sizes::finite $value]} {
            fail "$path: $row at $where is not a number: '$value'"
        }
        if {[dict exists $result $where]} {
            fail "$path holds $name at $where twice"
        }
        dict set result $where $value
    }
    if {[dict size $result] == 0} {
        fail "$path holds no figure of $name"
    }
    return $result
}

# Deck of one temperature point: the bench on the element and the scaled reference
proc ::komdelay::silicon::deck {corner temperature bias_path element_path bench} {
    return [join [list "* komdelay silicon temperature check, [dict get $corner name] at $temperature C" \
        [komdelay::corners::header [dict replace $corner temp $temperature]] \
        ".include $bias_path" ".include $element_path" $bench] \n]
}

# One corner's figures from its delays at the three temperatures
#
# delays holds each temperature's rise and fall delay. The segments are
# signed, normalised at the middle temperature, in ppm/C, and st is the
# largest magnitude among them, as the temperature bench prints it.
proc ::komdelay::silicon::corner_figures {temperatures delays} {
    lassign $temperatures low middle high
    set segments [dict create]
    set st 0.0
    foreach edge {rise fall} {
        set values [lmap temperature $temperatures {
            if {![dict exists $delays $temperature $edge]} {
                fail "no $edge delay at $temperature C"
            }
            dict get $delays $temperature $edge
        }]
        set st [expr {max($st, [komdelay::margins::sensitivity $temperatures $values temperature])}]
        lassign $values cold nominal hot
        dict set segments $edge [list [expr {($nominal - $cold) / ($nominal * ($middle - $low)) * 1e6}] \
            [expr {($hot - $nominal) / ($nominal * ($high - $middle)) * 1e6}]]
    }
    return [dict create st $st segments $segments]
}

# Run the delay bench at the three temperatures at every corner, the reference scaled for each
proc ::komdelay::silicon::run {args} {
    variable defaults
    variable prefix
    variable row
    if {[catch {komdelay::tools::options silicon $defaults $args} options]} {
        throw {KOMDELAY SILICON} $options
    }
    set jobs [komdelay::check::job_count [dict get $options -jobs]]
    set limits_path [komdelay::extract::path [dict get $options -limits]]
    set locked [komdelay::corners::read $limits_path]
    set limit [limit $limits_path $row]
    set corners [komdelay::check::corners_of silicon $locked [dict get $options -corners] [dict get $options -limits]]
    set flat_figures [dict create]
    if {[dict get $options -flat] ne ""} {
        set flat_figures [flat [komdelay::extract::path [dict get $options -flat]] $row]
    }
    foreach name {-element -bias -bench -wakeup} {
        if {![file readable [komdelay::extract::path [dict get $options $name]]]} {
            fail "cannot read [dict get $options $name]"
        }
    }
    set element [file normalize [komdelay::extract::path [dict get $options -element]]]
    set channel [open [komdelay::extract::path [dict get $options -bias]] r]
    set bias_text [read $channel]
    close $channel
    set channel [open [komdelay::extract::path [dict get $options -bench]] r]
    set bench [read $channel]
    close $channel
    set channel [open [komdelay::extract::path [dict get $options -wakeup]] r]
    set wakeup [read $channel]
    close $channel

    set folder [komdelay::check::clear_folder silicon [dict get $options -folder]]

    # every corner at every temperature, the resistor bodies scaled for it
    set temperatures $komdelay::margins::temperatures
    set runs {}
    foreach name $corners {
        set corner [dict get $locked $name]
        set coefficients [komdelay::bias::coefficients $corner]
        foreach temperature $temperatures {
            set run_folder [file join $folder ${name}_$temperature]
            set bias_path [komdelay::bias::save $run_folder bias.spice \
                [komdelay::bias::silicon $bias_text $temperature $coefficients]]
            lappend runs [list $name:$temperature $run_folder [deck $corner $temperature $bias_path $element $bench]]
        }

        # wake-up at the corner's own point
        set own [dict get $corner temp]
        set run_folder [file join $folder ${name}_wakeup]
        set bias_path [komdelay::bias::save $run_folder bias.spice [komdelay::bias::silicon $bias_text $own $coefficients]]
        lappend runs [list $name:wakeup $run_folder [deck $corner $own $bias_path $element $wakeup]]
    }
    komdelay::engine::say "running [llength $runs] points, $jobs at a time"
    set logs [komdelay::jobs::run $runs -jobs $jobs -who silicon]

    # read the delays and make the rows
    set rows {}
    foreach name $corners {
        set delays [dict create]
        foreach temperature $temperatures {
            set where [file join $folder ${name}_$temperature run.log]
            if {[catch {komdelay::ngspice::numbers [dict get $logs $name:$temperature] {td_rise_ns td_fall_ns} $where 1} values]} {
                fail $values
            }
            dict set delays $temperature [dict create rise [dict get $values td_rise_ns] fall [dict get $values td_fall_ns]]
        }
        set figures [corner_figures $temperatures $delays]
        set where [file join $folder ${name}_wakeup run.log]
        if {[catch {komdelay::ngspice::numbers [dict get $logs $name:wakeup] t_wake_ns $where 1} values]} {
            fail $values
        }
        set wake [dict get $values t_wake_ns]
        set flat_value ""
        if {[dict size $flat_figures] > 0} {
            if {![dict exists $flat_figures $name]} {
                fail "signoff's figures hold no $row at $name"
            }
            set flat_value [dict get $flat_figures $name]
        }
        lappend rows [dict create corner $name key $prefix:$name delays $delays wake $wake \
            own [dict get $locked $name temp] st [dict get $figures st] \
            segments [dict get $figures segments] flat $flat_value limit $limit \
            miss [expr {[dict get $figures st] > $limit}]]
    }
    set whole [expr {[llength $corners] == [dict size $locked]}]
    set verdict [komdelay::check::judge $rows \
        [komdelay::check::listed [komdelay::extract::path [dict get $options -pending]] $prefix] $whole]
    write [file join $folder values.csv] $rows $temperatures
    return [dict create rows $rows verdict $verdict limit $limit temperatures $temperatures \
        values [file join [dict get $options -folder] values.csv]]
}

# Figures file of the check, one figure a line
#
# Each corner gives its delays at every temperature and its wake-up time at
# its own temperature, where the behavioural view takes them.
proc ::komdelay::silicon::write {path rows temperatures} {
    variable header
    set lines [list $header]
    foreach row $rows {
        set corner [dict get $row corner]
        foreach temperature $temperatures {
            foreach edge {rise fall} {
                lappend lines "$corner,$temperature,td_$edge,[dict get $row delays $temperature $edge],ns"
            }
        }
        lappend lines "$corner,[dict get $row own],t_wake,[dict get $row wake],ns"
    }
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Text of one table row
proc ::komdelay::silicon::row_text {row temperatures} {
    set cells [list [dict get $row corner]]
    foreach edge {rise fall} {
        foreach temperature $temperatures {
            lappend cells [dict get $row delays $temperature $edge]
        }
    }
    foreach edge {rise fall} {
        lappend cells {*}[dict get $row segments $edge]
    }
    lappend cells [dict get $row st]
    set flat [expr {[dict get $row flat] eq "" ? "-" : [format %.0f [dict get $row flat]]}]
    lappend cells $flat [expr {[dict get $row miss] ? "MISS" : "ok"}]
    return [format "%-12s %6.3f %6.3f %6.3f  %6.3f %6.3f %6.3f  %+6.0f %+6.0f %+6.0f %+6.0f  %6.0f %6s  %s" {*}$cells]
}
