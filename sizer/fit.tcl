# Regeneration-time fit

namespace eval ::komdelay::fit {
    variable corners {tt ss_cold ff_hot_lowv}
    variable settled 0.05
}

# Cell netlist with the last extraction's wiring on Q and QB
#
# The wiring is added inside a copy of the cell for the fit alone, so the
# schematic-level delay stands for the extracted one.
proc ::komdelay::fit::cell {netlist wiring} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach net {Q QB} {
        set value [dict get $wiring $net]
        if {![komdelay::sizes::finite $value] || $value < 0} {
            error "fit: the wiring on $net is not a capacitance: '$value'"
        }
        if {$value > 0} {
            lappend lines [format "Cwiring_%s %s VSS %.4gf" [string tolower $net] $net [expr {$value * 1e15}]]
        }
    }
    if {[llength $lines] > 0 && ![regsub {\n\.ends} $text "\n[join $lines \n]\n.ends" text]} {
        error "fit: no .ends in $netlist"
    }
    return $text
}

# Write the cell with the wiring into a file and return its path
proc ::komdelay::fit::write_cell {path netlist wiring} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [cell $netlist $wiring]
    close $channel
    return $path
}

# Probes of the enable delay t'd and the discharged node's settling, both edges
proc ::komdelay::fit::window_lines {vtn {half 20}} {
    variable settled
    lassign [komdelay::stimulus::second_cycle $half] rise_after fall_after
    append rise_after n
    append fall_after n
    set lines {}

    # QB when Q reaches Vtn on the rising edge, for the mirror's second instant
    if {$vtn ne ""} {
        lappend lines "meas tran q_vtn_s when v(xdut.q)=$vtn rise=1 td=$rise_after" \
            "meas tran qb_at_vtn_v find v(xdut.qb) at=q_vtn_s" "print qb_at_vtn_v"
    }
    foreach {edge node enable after} [list rise qb penable $rise_after fall q nenable $fall_after] {
        lappend lines \
            "meas tran ${node}_half_s when v(xdut.$node)=\$&half fall=1 td=$after" \
            "meas tran ${node}_settled_s when v(xdut.$node)=$settled fall=1 td=$after" \
            "meas tran ${enable}_edge_s when v(xdut.$enable)=\$&half fall=1 td=$after" \
            "let tdp_${edge}_ns = (${enable}_edge_s - ${node}_half_s) * 1e9" \
            "let settle_${edge}_ns = (${node}_settled_s - ${node}_half_s) * 1e9" \
            "print tdp_${edge}_ns settle_${edge}_ns"
    }
    return $lines
}

# Run the delay bench at three corners and the idle bench at tt
#
# Returns each corner's figures, the idle figures under tt_idle.
proc ::komdelay::fit::run {netlist wiring current folder args} {
    variable corners
    set options [dict merge [dict create -limits signoff/komdelay.limits.toml -benches benches/element -jobs 3 -vtn {} \
        -half_period 20] $args]
    set root [komdelay::extract::path ""]
    set locked [komdelay::corners::read [file join $root [dict get $options -limits]]]
    file delete -force $folder
    file mkdir $folder
    set cell_path [write_cell [file join $folder cell.spice] $netlist $wiring]

    set benches [file join $root [dict get $options -benches]]
    set delay [komdelay::stimulus::slowed [komdelay::stimulus::bench [file join $benches delay.sp] $current] \
        [dict get $options -half_period]]
    set end [string first "\n.endc" $delay]
    if {$end < 0} {
        error "fit: no .endc in the delay bench"
    }
    set idle [komdelay::stimulus::bench [file join $benches idle.sp] $current]

    set runs {}
    foreach name $corners {
        if {![dict exists $locked $name]} {
            error "fit: no corner '$name' in [dict get $options -limits]"
        }
        set vtn [expr {[dict exists $options -vtn $name] ? [dict get $options -vtn $name] : ""}]
        set deck [string replace $delay $end $end "\n[join [window_lines $vtn [dict get $options -half_period]] \n]\n"]
        lappend runs [list $name [file join $folder delay_$name] \
            [join [list "* komdelay fit, delay at $name" [komdelay::corners::header [dict get $locked $name]] \
                ".include $cell_path" $deck] \n]]
    }
    lappend runs [list tt_idle [file join $folder idle_tt] \
        [join [list "* komdelay fit, idle at tt" [komdelay::corners::header [dict get $locked tt]] \
            ".include $cell_path" $idle] \n]]
    set logs [komdelay::jobs::run $runs -jobs [dict get $options -jobs] -who fit]

    set result [dict create]
    set wanted {td_rise_ns td_fall_ns tdp_rise_ns settle_rise_ns tdp_fall_ns settle_fall_ns}
    foreach name $corners {
        set names $wanted
        if {[dict exists $options -vtn $name]} {
            lappend names qb_at_vtn_v
        }
        dict set result $name [komdelay::extract::read_log [dict get $logs $name] $names \
            [file join $folder delay_$name run.log]]
    }
    dict set result tt_idle [komdelay::extract::read_log [dict get $logs tt_idle] {td_rise_ns td_fall_ns} \
        [file join $folder idle_tt run.log]]
    return $result
}

# Middle of the running and idle delays at tt, in ns
proc ::komdelay::fit::middle {result} {
    set delays {}
    foreach run {tt tt_idle} {
        foreach name {td_rise_ns td_fall_ns} {
            set value [dict get $result $run $name]
            if {![komdelay::sizes::finite $value] || $value <= 0} {
                error "fit: $run $name is not a positive delay: '$value'"
            }
            lappend delays $value
        }
    }
    set delays [lsort -real $delays]
    return [expr {0.5 * ([lindex $delays 0] + [lindex $delays end])}]
}

# Regeneration time: the middle delay less the two model terms, in s
proc ::komdelay::fit::regeneration {figures current middle_ns} {
    set terms [expr {[komdelay::model::first_term $figures $current] + [komdelay::model::second_term $figures $current]}]
    return [expr {$middle_ns * 1e-9 - $terms}]
}
