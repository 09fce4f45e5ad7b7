# Clock stimulus

namespace eval ::komdelay::stimulus {
    variable edge_time 100e-12
}

# PWL clock from a start level and the lengths of its phases
#
# Each phase ends in an edge of 100 ps. ngspice stops at every PWL corner, so
# extra corners at the old or new level are placed every step from before
# each edge to a while after it. They keep the time step fine around the
# edges, where the delays are measured, and leave ngspice free to take long
# steps in an idle phase, which a small maximum step for the whole transient
# would not.
proc ::komdelay::stimulus::clock {start phases args} {
    variable edge_time
    set options [dict merge [dict create -high "{vdd}" -before 1e-9 -after 15e-9 -step 20e-12 -first 0] $args]
    foreach key [dict keys $options] {
        if {$key ni {-high -before -after -step -first}} {
            error "stimulus: unknown option '$key'"
        }
        set [string range $key 1 end] [dict get $options $key]
    }
    if {$start ni {0 1}} {
        error "stimulus: the start level must be 0 or 1, not '$start'"
    }
    foreach name {-before -after -step} value [list $before $after $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "stimulus: $name must be a positive time, not '$value'"
        }
    }
    if {[llength $phases] == 0} {
        error "stimulus: no phase is given"
    }
    set levels [list 0 $high]

    # find the edges
    set edges {}
    set time $first
    foreach phase $phases {
        if {![string is double -strict $phase] || $phase <= $edge_time} {
            error "stimulus: a phase must be a time longer than the edge, not '$phase'"
        }
        set time [expr {$time + $phase}]
        lappend edges $time
        set time [expr {$time + $edge_time}]
    }

    # hold each level from one edge to the next, with fine corners near both
    set level $start
    set points [list [format %.9g $first] [lindex $levels $level]]
    set from $first
    lappend edges ""
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set fine_end [expr {min($from + $after, $edge)}]
        set fine_start [expr {max($edge - $before, $from)}]
        for {set count 1} {$from + $count * $step < $fine_end - 0.5 * $step} {incr count} {
            lappend points [format %.9g [expr {$from + $count * $step}]] [lindex $levels $level]
        }
        set last [expr {max($fine_end, $from)}]
        for {set count 0} {$fine_start + $count * $step < $edge - 0.5 * $step} {incr count} {
            set point [expr {$fine_start + $count * $step}]
            if {$point > $last + 0.5 * $step} {
                lappend points [format %.9g $point] [lindex $levels $level]
            }
        }
        lappend points [format %.9g $edge] [lindex $levels $level]
        set level [expr {1 - $level}]
        set from [expr {$edge + $edge_time}]
        lappend points [format %.9g $from] [lindex $levels $level]
    }

    # keep the step fine after the last edge
    for {set count 1} {$count * $step < $after} {incr count} {
        lappend points [format %.9g [expr {$from + $count * $step}]] [lindex $levels $level]
    }
    set time $from
    set edges [lrange $edges 0 end-1]
    return [dict create pwl "pwl([join $points { }])" edges $edges end $time level $level]
}

# Stand-in reference current that a bench includes, such as 19u
#
# A bench takes IREF from the generated file that its stand-in line
# includes, which the sizing engine writes beside it.
proc ::komdelay::stimulus::stand_in_current {bench} {
    set path [stand_in_file $bench]
    if {[catch {open $path r} channel]} {
        error "stimulus: cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^\.param iref_stand_in=([0-9.]+u)$} $text -> current]} {
        error "stimulus: no stand-in current in $path"
    }
    return $current
}

# File of the stand-in current that a bench includes
proc ::komdelay::stimulus::stand_in_file {bench} {
    if {[catch {open $bench r} channel]} {
        error "stimulus: cannot read $bench"
    }
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^\.include (\S+_iref\.sp)$} $text -> name]} {
        error "stimulus: $bench includes no stand-in current"
    }
    return [file join [file dirname $bench] $name]
}

# Bench text with its stand-in include replaced by a given current
#
# A deck run outside signoff sits in a folder of its own, where the relative
# include would not be found.
proc ::komdelay::stimulus::bench {path current} {
    set name [file tail [stand_in_file $path]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {$line eq ".include $name"} {
            set line ".param iref_stand_in=$current"
            incr count
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "stimulus: $path does not include $name once"
    }
    return [join $lines \n]
}

# Nodeset line that puts the element in the state after an edge to the given clock level
#
# With CLK held low the element rests as after a falling edge: Q low, QB
# high, the latch reset and the left thyristor armed. High is the mirror.
proc ::komdelay::stimulus::rest_state {level {instance xdut}} {
    set low [expr {$level ? "{vdd}" : 0}]
    set high [expr {$level ? 0 : "{vdd}"}]
    set lines {}
    foreach {net value} [list q $low qb $high latch_q $low latch_qb $high nenable $low penable $high] {
        lappend lines "v($instance.$net)=$value"
    }
    return ".nodeset [join $lines { }] v(out)=$low v(outb)=$high"
}

# Deck body that drives the element with a clock of given phases from the rest state after a low phase
#
# measures holds a figure name, the edge (rise or fall) and its count for
# each delay from CLK to OUT. The deck has no title and no models.
proc ::komdelay::stimulus::phase_deck {phases measures current {options {}}} {
    set clock [::komdelay::stimulus::clock 0 $phases]
    set stop [format %.6g [expr {[dict get $clock end] + 20e-9}]]
    set lines [list {*}$options [rest_state 0] \
        "Vdd vdd 0 {vdd}" "Vpd pd 0 0" "Vhalf half 0 {vdd/2}" "Iref vdd iref $current" \
        "Vclk clk 0 [dict get $clock pwl]" "Xdut clk out outb iref pd vdd 0 komdelay_8n" \
        "Cout out 0 50f" "Coutb outb 0 50f" ".control" "set num_threads=1" \
        "tran 20p $stop 0 200n" "let half = v(half)\[0\]"]
    foreach {figure edge count} $measures {
        if {$edge ni {rise fall} || ![string is integer -strict $count] || $count < 1} {
            error "stimulus: cannot measure edge '$edge' number '$count' for $figure"
        }
        lappend lines "meas tran ${figure}_s trig v(clk) val=\$&half $edge=$count targ v(out) val=\$&half $edge=$count" \
            "let $figure = ${figure}_s * 1e9" "print $figure"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Times in ns at which the benches measure the second cycle's rising and falling edges
#
# The benches start the clock at 20 ns and look for each edge 10 ns before it comes.
proc ::komdelay::stimulus::second_cycle {half} {
    return [list [komdelay::rules::plain [expr {10 + 2 * $half}]] [komdelay::rules::plain [expr {10 + 3 * $half}]]]
}

# Bench text with its 25 MHz clock slowed to a longer half period, in ns
#
# The clock, the stop time and the second cycle's measurements move with
# the half period, and so does the supply average where a bench takes one.
# A bench that lacks the clock, the stop time or a measurement fails.
proc ::komdelay::stimulus::slowed {text half} {
    if {![komdelay::sizes::finite $half] || $half < 20} {
        error "stimulus: a half period of '$half' ns is not 20 ns or longer"
    }
    if {$half == 20} {
        return $text
    }
    set plain [list apply {{value} {komdelay::rules::plain [format %.4f $value]}}]
    lassign [second_cycle $half] rise_after fall_after
    set required [list \
        "pulse(0 {vdd} 20n 100p 100p 19.9n 40n)" "pulse(0 {vdd} 20n 100p 100p [{*}$plain [expr {$half - 0.1}]]n [{*}$plain [expr {2 * $half}]]n)" \
        "tran 10p 100n 0 20p" "tran 10p [{*}$plain [expr {20 + 4 * $half}]]n 0 20p" \
        "td=50n" "td=${rise_after}n" \
        "td=70n" "td=${fall_after}n"]
    foreach {from to} $required {
        if {[string first $from $text] < 0} {
            error "stimulus: the bench holds no '$from' to slow"
        }
    }
    set average [list "from=60n to=100n" "from=[{*}$plain [expr {20 + 2 * $half}]]n to=[{*}$plain [expr {20 + 4 * $half}]]n"]
    return [string map [concat $required $average] $text]
}
