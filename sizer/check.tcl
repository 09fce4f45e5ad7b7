# Prediction check

namespace eval ::komdelay::check {
    variable limit 0.15
    variable asked {tt ss_low_rc ff_high_rc}
    variable shortest_half 20e-9
    variable half_grid 5e-9
    variable phase_share 2.5
    variable prefix check:prediction
    variable defaults {
        -corners {}
        -points 5
        -folder build/check/prediction
        -jobs {}
        -limits signoff/komdelay.limits.toml
        -netlist netlist/komdelay_8n.spice
        -sizes sizes/komdelay_8n.tcl
        -pending signoff/pending
    }
}

# Fail with one line
proc ::komdelay::check::fail {text} {
    throw {KOMDELAY CHECK} "check: $text"
}

# Stand-in currents of the sweep, log-spaced over a decade centred on the operating current
proc ::komdelay::check::currents {current count} {
    if {![komdelay::sizes::finite $current] || $current <= 0} {
        fail "the operating current is not a positive current: '$current'"
    }
    if {![string is integer -strict $count] || $count < 5 || $count % 2 == 0} {
        fail "the sweep needs an odd number of points, five or more, not '$count'"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$current * pow(10.0, -0.5 + double($k) / ($count - 1))}]
    }
    return $result
}

# Label of a sweep point in the table and the pending rows, such as 6.64uA
proc ::komdelay::check::label {current} {
    return [format %.3guA [expr {$current * 1e6}]]
}

# Clock half period for an expected delay: 2.5 times it, 20 ns at least, on a 5 ns grid
proc ::komdelay::check::half_period {expected} {
    variable shortest_half
    variable half_grid
    variable phase_share
    if {![komdelay::sizes::finite $expected] || $expected <= 0} {
        fail "the expected delay is not a positive time: '$expected'"
    }
    set half [expr {$half_grid * ceil($phase_share * $expected / $half_grid - 1e-9)}]
    return [expr {max($shortest_half, $half)}]
}

# Drain current of the mirror output inside the element, for the control block
proc ::komdelay::check::mirror_vector {netlist} {
    set element [komdelay::netlist::read $netlist komdelay_8n]
    if {![dict exists $element devices XMMIROUT]} {
        fail "$netlist has no mirror output XMMIROUT"
    }
    set device [dict get $element devices XMMIROUT]
    if {[lindex [dict get $device nodes] 0] ne "CS"} {
        fail "$netlist: the mirror output's drain is not the source node CS"
    }
    return "@m.xdut.xmmirout.m[dict get $device model]\[id\]"
}

# Deck of one sweep point: the delays of the second cycle and the mirror current of each discharge
#
# The mirror current is averaged from the clock edge to the instant at which
# the charging node reaches Vtn, which is where both terms of equation (8)
# end and regeneration starts. On a rising edge QB is discharged and Q
# charges; on a falling edge the roles swap.
proc ::komdelay::check::deck {header cell_path current half vtn mirror} {
    set rise_edge [expr {3.0 * $half}]
    set fall_edge [expr {4.0 * $half}]
    set stop [format %.6g [expr {5.0 * $half}]]
    set step [format %.4g [expr {40e-12 * $half / 20e-9}]]
    set clock [format "pulse(0 {vdd} %.6g 100p 100p %.6g %.6g)" $half [expr {$half - 100e-12}] [expr {2.0 * $half}]]
    set lines [list "* komdelay prediction check, one point" $header ".include $cell_path" \
        [komdelay::stimulus::rest_state 0] \
        "Vdd vdd 0 {vdd}" "Vpd pd 0 0" "Vhalf half 0 {vdd/2}" [format "Iref vdd iref %.6g" $current] \
        "Vclk clk 0 $clock" "Xdut clk out outb iref pd vdd 0 komdelay_8n" \
        "Cout out 0 50f" "Coutb outb 0 50f" \
        .control "set num_threads=1" "save all $mirror" "tran 10p $stop 0 $step" \
        "let half = v(half)\[0\]" "let mirror_a = $mirror"]
    foreach {edge node edge_time} [list rise q $rise_edge fall qb $fall_edge] {
        set after [format %.6g [expr {$edge_time - 1e-9}]]
        lappend lines \
            "meas tran td_${edge}_s trig v(clk) val=\$&half $edge=1 td=$after targ v(out) val=\$&half $edge=1 td=$after" \
            "meas tran clock_${edge}_s when v(clk)=\$&half $edge=1 td=$after" \
            "meas tran vtn_${edge}_s when v(xdut.$node)=$vtn rise=1 td=$after" \
            "meas tran charge_${edge}_c integ mirror_a from=\$&clock_${edge}_s to=\$&vtn_${edge}_s" \
            "let td_${edge}_ns = td_${edge}_s * 1e9" \
            "let window_${edge}_ns = (vtn_${edge}_s - clock_${edge}_s) * 1e9" \
            "let ictrl_${edge}_ua = charge_${edge}_c / (vtn_${edge}_s - clock_${edge}_s) * 1e6" \
            "print td_${edge}_ns window_${edge}_ns ictrl_${edge}_ua"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Figures of one point's run, each a positive number
proc ::komdelay::check::read_point {log where} {
    set names {td_rise_ns td_fall_ns window_rise_ns window_fall_ns ictrl_rise_ua ictrl_fall_ua}
    if {[catch {komdelay::ngspice::numbers $log $names $where 1} result]} {
        fail $result
    }
    return $result
}

# Error of a prediction as a share of the simulated delay
proc ::komdelay::check::error_of {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            fail "a delay to compare is not a positive time: '$value'"
        }
    }
    return [expr {($predicted - $simulated) / $simulated}]
}

# Whether an error lies outside the limit
proc ::komdelay::check::missed {error} {
    variable limit
    return [expr {abs($error) > $limit}]
}

# Regeneration time at the operating point: each edge's delay less its two terms, averaged
proc ::komdelay::check::regeneration {figures point} {
    set sum 0.0
    foreach edge {rise fall} {
        set current [expr {[dict get $point ictrl_${edge}_ua] * 1e-6}]
        set terms [expr {[komdelay::model::first_term $figures $current] + [komdelay::model::second_term $figures $current]}]
        set sum [expr {$sum + [dict get $point td_${edge}_ns] * 1e-9 - $terms}]
    }
    return [expr {$sum / 2.0}]
}

# Table rows of one corner
#
# figures are the corner's model figures with the wiring, and points holds
# each stand-in current with its run's figures.
proc ::komdelay::check::rows {corner figures dt points} {
    komdelay::model::check $figures
    if {![dict exists $figures cs_step]} {
        fail "the figures of $corner hold no source node step"
    }
    set figures [dict replace $figures dt $dt]
    set rows {}
    foreach {current point} $points {
        foreach edge {rise fall} {
            set ictrl [expr {[dict get $point ictrl_${edge}_ua] * 1e-6}]
            set predicted [komdelay::model::delay $figures $ictrl]
            set simulated [expr {[dict get $point td_${edge}_ns] * 1e-9}]
            set error [error_of $predicted $simulated]
            lappend rows [dict create corner $corner label [label $current] edge $edge ictrl $ictrl \
                first [komdelay::model::first_term $figures $ictrl] second [komdelay::model::second_term $figures $ictrl] \
                step [expr {[dict get $figures c1] * [dict get $figures cs_step] / $ictrl}] dt $dt \
                predicted $predicted simulated $simulated error $error miss [missed $error]]
        }
    }
    return $rows
}

# Listed misses: the pending rows under a prefix, check:prediction by default, each a pattern and its reason
proc ::komdelay::check::listed {path {under ""}} {
    variable prefix
    if {$under eq ""} {
        set under $prefix
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read the pending list $path"
    }
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path: a row has no reason: '$line'"
        }
        if {[string match $under* $key]} {
            lappend result $key $reason
        }
    }
    return $result
}

# Key of a row's point in the pending list, the row's own where it gives one
proc ::komdelay::check::key {row} {
    variable prefix
    if {[dict exists $row key]} {
        return [dict get $row key]
    }
    return "$prefix:[dict get $row corner]:[dict get $row label]"
}

# Judge the rows against the listed misses
#
# Returns the unlisted misses, the listed ones, and the pending rows that
# list no miss among the points that were run. A row that matches no point
# run is stale too when the whole sweep ran.
proc ::komdelay::check::judge {rows listed whole} {
    set unlisted {}
    set known {}
    foreach row $rows {
        if {![dict get $row miss]} {
            continue
        }
        set found 0
        foreach {pattern reason} $listed {
            if {[string match $pattern [key $row]]} {
                set found 1
                break
            }
        }
        if {$found} {
            lappend known $row
        } else {
            lappend unlisted $row
        }
    }
    set stale {}
    foreach {pattern reason} $listed {
        set run 0
        set hit 0
        foreach row $rows {
            if {[string match $pattern [key $row]]} {
                set run 1
                if {[dict get $row miss]} {
                    set hit 1
                }
            }
        }
        if {!$hit && ($run || $whole)} {
            lappend stale $pattern
        }
    }
    return [dict create unlisted $unlisted listed $known stale $stale]
}

# Exit status of a verdict: 1 on an unlisted miss or a stale row
proc ::komdelay::check::status {verdict} {
    foreach name {unlisted listed stale} {
        if {![dict exists $verdict $name]} {
            fail "the verdict holds no $name"
        }
    }
    return [expr {[llength [dict get $verdict unlisted]] + [llength [dict get $verdict stale]] > 0}]
}

# Row of the largest error at each corner, in the order the corners first appear
proc ::komdelay::check::worst {rows} {
    set result [dict create]
    foreach row $rows {
        set corner [dict get $row corner]
        if {![dict exists $result $corner] || abs([dict get $row error]) > abs([dict get $result $corner error])} {
            dict set result $corner $row
        }
    }
    return $result
}

# Text of one table row
proc ::komdelay::check::row_text {row} {
    set verdict ok
    if {[dict get $row miss]} {
        set verdict MISS
    }
    return [format "%-12s %-7s %-4s %8.3f %7.3f %7.3f %6.3f %6.3f %8.3f %8.3f %+7.1f  %s" \
        [dict get $row corner] [dict get $row label] [dict get $row edge] [expr {[dict get $row ictrl] * 1e6}] \
        [expr {[dict get $row first] * 1e9}] [expr {[dict get $row second] * 1e9}] [expr {[dict get $row step] * 1e9}] \
        [expr {[dict get $row dt] * 1e9}] [expr {[dict get $row predicted] * 1e9}] [expr {[dict get $row simulated] * 1e9}] \
        [expr {[dict get $row error] * 100.0}] $verdict]
}

# Number of runs at a time from an option, KOMDELAY_JOBS where it is empty
proc ::komdelay::check::job_count {jobs} {
    return [expr {$jobs eq "" ? [komdelay::jobs::default_count] : $jobs}]
}

# Corners to run: the named ones, every locked corner where none is named
proc ::komdelay::check::corners_of {who locked names limits} {
    if {[llength $names] == 0} {
        return [dict keys $locked]
    }
    foreach name $names {
        if {![dict exists $locked $name]} {
            throw [list KOMDELAY [string toupper $who]] "$who: no corner '$name' in $limits"
        }
    }
    return $names
}

# Empty a run folder, which must lie under build/, and return its full path
proc ::komdelay::check::clear_folder {who path} {
    set folder [file normalize [komdelay::extract::path $path]]
    set build [file normalize [komdelay::extract::path build]]
    if {[string first $build/ $folder/] != 0 || $folder eq $build} {
        throw [list KOMDELAY [string toupper $who]] "$who: the run folder $folder does not lie under $build"
    }
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run the check and return its rows and the corners' figures
proc ::komdelay::check::run {args} {
    variable defaults
    if {[catch {komdelay::tools::options check $defaults $args} options]} {
        throw {KOMDELAY CHECK} $options
    }
    set jobs [job_count [dict get $options -jobs]]
    set locked [komdelay::corners::read [komdelay::extract::path [dict get $options -limits]]]
    set corners [corners_of check $locked [dict get $options -corners] [dict get $options -limits]]

    # read the sizes, the wiring and the netlist
    set sizes_path [dict get $options -sizes]
    set state [komdelay::engine::state [komdelay::extract::path $sizes_path]]
    foreach name {wiring dt_s} {
        if {![dict exists $state $name]} {
            fail "$sizes_path holds no $name; run komdelay-sizer size first"
        }
    }
    set sizes [komdelay::sizes::read [komdelay::extract::path $sizes_path] $sizes_path]
    set operating [expr {[dict get $sizes iref_ua] * 1e-6}]
    set currents [currents $operating [dict get $options -points]]
    set netlist [komdelay::extract::path [dict get $options -netlist]]
    set mirror [mirror_vector $netlist]

    set folder [clear_folder check [dict get $options -folder]]
    set cell_path [komdelay::fit::write_cell [file join $folder cell.spice] $netlist [dict get $state wiring]]

    # extract each corner's figures
    set figures [dict create]
    foreach name $corners {
        komdelay::engine::say "extracting at $name"
        set extracted [komdelay::extract::run $name -netlist [dict get $options -netlist] -sizes $sizes_path \
            -limits [dict get $options -limits] -folder [file join $folder extract_$name] -jobs [expr {min(3, $jobs)}] -supplies {}]
        dict set figures $name [komdelay::engine::with_wiring $extracted [dict get $state wiring]]
    }

    # run every point of every corner
    set runs {}
    foreach name $corners {
        set corner_figures [dict replace [dict get $figures $name] dt [dict get $state dt_s]]
        set header [komdelay::corners::header [dict get $locked $name]]
        set vtn [format %.4f [dict get $figures $name vtn]]
        foreach current $currents {
            set half [half_period [komdelay::model::delay $corner_figures $current]]
            set point [label $current]
            lappend runs [list $name:$point [file join $folder ${name}_$point] \
                [deck $header $cell_path $current $half $vtn $mirror]]
        }
    }
    komdelay::engine::say "running [llength $runs] points, $jobs at a time"
    set logs [komdelay::jobs::run $runs -jobs $jobs -who check]

    # fit dt at the operating point of each corner and make the rows
    set rows {}
    set regeneration [dict create]
    foreach name $corners {
        set points {}
        foreach current $currents {
            set point [label $current]
            lappend points $current [read_point [dict get $logs $name:$point] [file join $folder ${name}_$point run.log]]
        }
        set middle [lindex $points [expr {[llength $currents] / 2 * 2 + 1}]]
        set dt [regeneration [dict get $figures $name] $middle]
        dict set regeneration $name $dt
        lappend rows {*}[rows $name [dict get $figures $name] $dt $points]
    }
    set whole [expr {[llength $corners] == [dict size $locked]}]
    set verdict [judge $rows [listed [komdelay::extract::path [dict get $options -pending]]] $whole]
    return [dict create rows $rows figures $figures dt $regeneration verdict $verdict currents $currents]
}

# Copy of a netlist with one subcircuit renamed, for decks that instantiate another name
proc ::komdelay::check::renamed {path from to copy} {
    if {[catch {open [komdelay::extract::path $path] r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set count [regsub -all -line -nocase "^(\\.subckt\\s+)${from}(\\s)" $text "\\1${to}\\2" text]
    if {$count != 1} {
        fail "$path holds $count .subckt lines of $from, not one"
    }
    set target [komdelay::extract::path $copy]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}
