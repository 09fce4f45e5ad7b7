# Predicted margins over the corners

namespace eval ::komdelay::margins {
    variable supplies {1.62 1.80 1.98}
    variable temperatures {0 27 85}
    variable nominal_supply 1.80
    variable nominal_temperature 27
}

# Fail with one line
proc ::komdelay::margins::fail {text} {
    throw {KOMDELAY MARGINS} "margins: $text"
}

# Key of one simulation point: the corner's process and passives at a supply and temperature
proc ::komdelay::margins::key {corner vdd temperature} {
    return [format "%s_%s_%s_%.2f_%g" [dict get $corner process] [dict get $corner res] [dict get $corner cap] $vdd $temperature]
}

# Keys of one corner's points: its own, the supply sweep at its temperature and
# the temperature sweep at its supply
proc ::komdelay::margins::corner_keys {corner} {
    variable supplies
    variable temperatures
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temp]
    return [list [key $corner $vdd $temperature] [lmap supply $supplies {key $corner $supply $temperature}] \
        [lmap point $temperatures {key $corner $vdd $point}]]
}

# Points that the benches need at every corner, each once
#
# With supply 0 only each corner's own point and its temperature sweep are taken.
proc ::komdelay::margins::points {corners {supply 1}} {
    variable supplies
    variable temperatures
    set result [dict create]
    dict for {name corner} $corners {
        lassign [corner_keys $corner] own swept heated
        dict set result $own $corner
        if {$supply} {
            foreach key $swept point $supplies {
                dict set result $key [dict replace $corner vdd $point]
            }
        }
        foreach key $heated point $temperatures {
            dict set result $key [dict replace $corner temp $point]
        }
    }
    return $result
}

# Largest magnitude of a sensitivity over two segments, normalised at the middle point
#
# points and delays hold three values each; scale is 1 for S_V, whose step
# is also normalised, and 1e6 for S_T in ppm per degree.
proc ::komdelay::margins::sensitivity {points delays kind} {
    lassign $points low middle high
    lassign $delays first centre last
    foreach value $delays {
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            fail "a delay of the sweep is not positive: '$value'"
        }
    }
    set segments {}
    foreach {a b da db} [list $low $middle $first $centre $middle $high $centre $last] {
        switch -- $kind {
            supply {lappend segments [expr {abs(($db - $da) / $centre / (($b - $a) / $middle))}]}
            temperature {lappend segments [expr {abs(($db - $da) / ($centre * ($b - $a))) * 1e6}]}
            default {fail "unknown sensitivity '$kind'"}
        }
    }
    return [tcl::mathfunc::max {*}$segments]
}

# Margins of one corner's figures as shares of their limits, smallest first where it binds
#
# A B1 delay at tt counts against its 0.4 ns window, one at a corner against
# its 2 ns half window; sv and st against their maxima.
#
# An empty sv leaves B2 out, for a prediction without the supply sweep.
proc ::komdelay::margins::shares {name delays sv st} {
    set result [dict create]
    set worst ""
    foreach delay $delays {
        if {$name eq "tt"} {
            set share [expr {(0.4 - abs($delay - 8.0)) / 0.4}]
        } else {
            set share [expr {min($delay - 6.0, 10.0 - $delay) / 2.0}]
        }
        if {$worst eq "" || $share < $worst} {
            set worst $share
        }
    }
    dict set result B1 $worst
    if {$sv ne ""} {
        dict set result B2 [expr {(0.30 - $sv) / 0.30}]
    }
    dict set result B3 [expr {(1000.0 - $st) / 1000.0}]
    return $result
}

# Predict each corner's B1 delays, sv and st with the reference
#
# element holds each point's rising and falling delay of the element fed
# with the reference's current at that point, keyed by point, and offset is
# the delay that the layout adds. With supply 0 the supply sweep is not
# needed, and sv is left empty.
proc ::komdelay::margins::predict {corners element offset {supply 1}} {
    variable supplies
    variable temperatures
    set result [dict create]
    dict for {name corner} $corners {
        lassign [corner_keys $corner] own swept heated
        if {!$supply} {
            set swept {}
        }
        foreach key [concat [list $own] $swept $heated] {
            if {![dict exists $element $key]} {
                fail "no delay at $key for $name"
            }
        }
        set delays {}
        set sv [expr {$supply ? 0.0 : ""}]
        set st 0.0
        foreach edge {rise fall} {
            lappend delays [expr {[dict get $element $own $edge] + $offset}]
            if {$supply} {
                set delayed [lmap key $swept {expr {[dict get $element $key $edge] + $offset}}]
                set sv [expr {max($sv, [sensitivity $supplies $delayed supply])}]
            }
            set delayed [lmap key $heated {expr {[dict get $element $key $edge] + $offset}}]
            set st [expr {max($st, [sensitivity $temperatures $delayed temperature])}]
        }
        dict set result $name [dict create delays $delays sv $sv st $st shares [shares $name $delays $sv $st]]
    }
    return $result
}

# Take the reference's current at every point, then run the element alone on that current
#
# The element sees an ideal current equal to the reference's operating point,
# so the reference's own transient at each edge is left out.
#
# With silicon set, each point's reference has its resistors' bodies scaled
# by the kit's coefficients at the point's temperature, which ngspice leaves out.
proc ::komdelay::margins::run {corners cell_path bench_path bias_path element_path folder jobs {silicon 0}} {
    set points [points $corners]
    set runs {}
    if {$silicon} {
        set channel [open $bias_path r]
        set text [read $channel]
        close $channel
    }
    dict for {key corner} $points {
        set path $bias_path
        if {$silicon} {
            set path [file join $folder silicon_$key.spice]
            set channel [open $path w]
            puts $channel [komdelay::bias::silicon $text [dict get $corner temp] [komdelay::bias::coefficients $corner]]
            close $channel
        }
        lappend runs [list $key [file join $folder bias_$key] \
            [komdelay::bias::op_deck $corner [dict get $corner temp] $path $element_path]]
    }
    set logs [komdelay::jobs::run $runs -jobs $jobs -who margins]
    set currents [dict create]
    set runs {}
    dict for {key corner} $points {
        set current [dict get [komdelay::bias::read_op [dict get $logs $key] [file join $folder bias_$key run.log]] iref_ua]
        dict set currents $key [expr {$current * 1e-6}]
        lappend runs [list $key [file join $folder element_$key] [join [list "* komdelay margins, element at $key" \
            [komdelay::corners::header $corner] ".include $cell_path" \
            [komdelay::stimulus::bench $bench_path [format %.6gu $current]]] \n]]
    }
    set logs [komdelay::jobs::run $runs -jobs $jobs -who margins]
    set element [dict create]
    dict for {key corner} $points {
        set values [komdelay::ngspice::numbers [dict get $logs $key] {td_rise_ns td_fall_ns} \
            [file join $folder element_$key run.log] 1]
        dict set element $key [dict create rise [dict get $values td_rise_ns] fall [dict get $values td_fall_ns]]
    }
    return [dict create element $element currents $currents]
}
