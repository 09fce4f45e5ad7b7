# Painting the planned cell

namespace eval komlayout {
    variable spine_width 112
    variable ring_gap 34
    variable ring_tap 82
    variable ring_well 40
    variable ring_side 80
    variable tap_layers {
        nmos {psd psc}
        pmos {nsd nsc}
    }
}

# Paint one rectangle
proc komlayout::fill {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place the generated devices
proc komlayout::draw_devices {plan shapes} {
    dict for {instance place} [dict get $plan placed] {
        set row [lindex [dict get $plan rows] [dict get $place row]]
        box values 0 0 0 0
        set y [expr {[komlayout::device_centre $row [dict get $shapes $instance half]] - [dict get $shapes $instance middle]}]
        if {[dict get $shapes $instance mirrored]} {
            getcell [dict get $shapes $instance cell] h child 0 0 parent [dict get $place x] $y
        } else {
            getcell [dict get $shapes $instance cell] child 0 0 parent [dict get $place x] $y
        }
        identify $instance
    }
}

# Tie each device's gate contacts to its gate column
proc komlayout::draw_gates {plan shapes} {
    set columns [dict create]
    foreach pin [dict get $plan pins] {
        foreach terminal [dict get $pin terminals] y [dict get $pin ends] {
            lassign $terminal instance side
            if {$side eq "gate"} {
                dict set columns $instance [list [komlayout::slot_x [dict get $pin slot]] $y]
            }
        }
    }
    dict for {instance place} [dict get $plan placed] {
        lassign [dict get $columns $instance] x y
        set row [lindex [dict get $plan rows] [dict get $place row]]
        set centre [komlayout::device_centre $row [dict get $shapes $instance half]]
        set origin [dict get $place x]
        set bottom [expr {$centre - [dict get $shapes $instance middle]}]
        set upward [expr {[dict get $row rail] eq "south"}]

        # Split the gate contacts by side
        set far ""
        set near ""
        foreach gate [dict get $shapes $instance gates] {
            lassign $gate x1 y1 x2 y2
            set rect [list [expr {$origin + $x1}] [expr {$bottom + $y1}] [expr {$origin + $x2}] [expr {$bottom + $y2}]]
            if {($bottom + ($y1 + $y2) / 2 > $centre) == $upward} {
                set far [expr {$far eq "" ? $rect : [komlayout::union $far $rect]}]
            } else {
                set near [expr {$near eq "" ? $rect : [komlayout::union $near $rect]}]
            }
        }

        # Run the far contact bar to the gate column
        lassign $far x1 y1 x2 y2
        komlayout::fill locali [expr {min($x1, $x - 17)}] $y1 [expr {max($x2, $x + 17)}] $y2
        komlayout::fill locali [expr {$x - 17}] [expr {min($y1, $y - 17)}] [expr {$x + 17}] [expr {max($y2, $y + 17)}]

        # Join both contact rows at the outer side, the right one when mirrored
        if {$near ne ""} {
            if {[dict get $shapes $instance mirrored]} {
                set strip [lindex [dict get $shapes $instance strips] end]
                set side_x [expr {$origin + ([lindex $strip 0] + [lindex $strip 2]) / 2 + 68}]
            } else {
                set strip [lindex [dict get $shapes $instance strips] 0]
                set side_x [expr {$origin + ([lindex $strip 0] + [lindex $strip 2]) / 2 - 68}]
            }
            lassign $near n1 n2 n3 n4
            komlayout::fill locali [expr {min($side_x - 17, $n1)}] $n2 [expr {max($side_x + 17, $n3)}] $n4
            komlayout::fill locali [expr {min($side_x - 17, $x1)}] $y1 [expr {max($side_x + 17, $x2)}] $y2
            komlayout::fill locali [expr {$side_x - 17}] [expr {min($n2, $y1)}] [expr {$side_x + 17}] [expr {max($n4, $y2)}]
        }

        # Land the column on metal1
        komlayout::fill metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
        komlayout::fill mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
}

# Join source and drain strips to their bars or the rail
proc komlayout::draw_strips {plan shapes} {
    variable rail_height
    set columns [dict create]
    foreach pin [dict get $plan pins] {
        foreach terminal [dict get $pin terminals] {
            dict set columns {*}$terminal [komlayout::slot_x [dict get $pin slot]]
        }
    }
    dict for {instance place} [dict get $plan placed] {
        set row [lindex [dict get $plan rows] [dict get $place row]]
        set origin [dict get $place x]
        set y [expr {[komlayout::device_centre $row [dict get $shapes $instance half]] - [dict get $shapes $instance middle]}]
        set rail [komlayout::row_span $row 0 $rail_height]
        set far [komlayout::far_bar $row [dict get $shapes $instance half]]
        set near [komlayout::near_bar $row [dict get $shapes $instance half]]
        set strips [dict get $shapes $instance strips]

        # Pick each strip's bar; a device with both ends on the rail has no bar
        set bars [dict create]
        set index 0
        foreach strip $strips {
            if {[dict get $place far] eq [dict get $row net]} {
                set side rail
            } elseif {$index % 2 == [dict get $place parity]} {
                set side [expr {[dict get $place near] eq [dict get $row net] ? "rail" : "near"}]
            } else {
                set side far
            }
            dict lappend bars $side $strip
            incr index
        }

        # Run each bar only from its strips to its column
        foreach side {near far} span [list $near $far] {
            if {![dict exists $bars $side]} {
                continue
            }
            set x [dict get $columns $instance $side]
            set x1 [expr {$x - 40}]
            set x2 [expr {$x + 40}]
            foreach strip [dict get $bars $side] {
                set x1 [expr {min($x1, $origin + [lindex $strip 0])}]
                set x2 [expr {max($x2, $origin + [lindex $strip 2])}]
            }
            set x1 [expr {max($x1, [dict get $place start] + 14)}]
            set x2 [expr {min($x2, [dict get $place finish] - 14)}]
            komlayout::fill metal1 $x1 [lindex $span 0] $x2 [lindex $span 1]
        }
        dict for {side list} $bars {
            set span [dict get [dict create rail $rail near $near far $far] $side]
            foreach strip $list {
                lassign $strip sx1 sy1 sx2 sy2
                komlayout::fill metal1 [expr {$origin + $sx1}] [expr {min($y + $sy1, [lindex $span 0])}] \
                    [expr {$origin + $sx2}] [expr {max($y + $sy2, [lindex $span 1])}]
            }
        }
    }
}

# Draw rails, taps, wells and spines
proc komlayout::draw_rails {plan supply ground} {
    variable rail_height
    variable spine_width
    variable tap_layers
    set width [dict get $plan width]
    set rows [dict get $plan rows]
    set spans [dict create]

    foreach row $rows {
        lassign [komlayout::row_span $row 0 $rail_height] y1 y2
        komlayout::fill metal1 0 $y1 $width $y2
        dict lappend spans [dict get $row net] [list $y1 $y2]

        # Lay the tap strip
        lassign [dict get $tap_layers [dict get $row kind]] diffusion contact
        lassign [komlayout::row_span $row 7 89] d1 d2
        komlayout::fill $diffusion 40 $d1 [expr {$width - 40}] $d2
        lassign [komlayout::row_span $row 31 65] c1 c2
        komlayout::fill locali 48 $c1 [expr {$width - 48}] $c2
        komlayout::fill $contact 64 $c1 [expr {$width - 64}] $c2
        komlayout::fill mcon 64 $c1 [expr {$width - 64}] $c2
        if {[dict get $row kind] eq "pmos"} {
            lassign [komlayout::row_span $row -40 [dict get $row height]] w1 w2
            komlayout::fill nwell 0 $w1 $width $w2
        }
    }

    # Merge the wells of neighbouring PMOS rows
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[dict get [lindex $rows $index] kind] eq "pmos" && [dict get [lindex $rows $index-1] kind] eq "pmos"
                && [lindex [dict get $plan heights] $index] > 0} {
            set base [lindex [dict get $plan bases] $index]
            komlayout::fill nwell 0 $base $width [expr {$base + [lindex [dict get $plan heights] $index]}]
        }
    }

    # Collect supply track spans
    foreach pin [dict get $plan pins] {
        set net [dict get $pin net]
        if {$net in [list $supply $ground] && [dict get $pin track_y] ne ""} {
            set y [dict get $pin track_y]
            dict lappend spans $net [list [expr {$y - 28}] [expr {$y + 28}]]
        }
    }

    # Draw spines at both ends, both over the full height so that the two ends of the cell match
    set low {}
    set high {}
    foreach net [list $ground $supply] {
        if {[dict exists $spans $net]} {
            foreach span [dict get $spans $net] {
                lassign $span y1 y2
                set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
                set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
            }
        }
    }
    set spines [dict create]
    foreach net [list $ground $supply] x1 [list 0 [expr {$width - $spine_width}]] {
        if {![dict exists $spans $net]} {
            continue
        }
        set x2 [expr {$x1 + $spine_width}]
        komlayout::fill metal2 $x1 $low $x2 $high
        dict set spines $net [list $x1 $low $x2 $high]
    }
    foreach row $rows {
        set net [dict get $row net]
        lassign [dict get $spines $net] x1
        lassign [komlayout::row_span $row 0 $rail_height] y1 y2
        komlayout::fill via1 [expr {$x1 + 10}] [expr {$y1 + 10}] [expr {$x1 + $spine_width - 10}] [expr {$y2 - 10}]
    }
    return $spines
}

# Draw tracks, columns, stacks and risers
proc komlayout::draw_routes {plan supply ground} {
    variable track_end
    variable pad_half
    variable local_half
    set width [dict get $plan width]

    # Find the extent of each track
    set spans [dict create]
    set ends {}
    foreach pin [dict get $plan pins] {
        if {[dict get $pin track_y] ne ""} {
            lappend ends [list [dict get $pin net] [dict get $pin part] [dict get $pin track_y] [komlayout::slot_x [dict get $pin slot]]]
        }
    }
    foreach riser [dict get $plan risers] {
        set x [komlayout::slot_x [dict get $riser slot]]
        lappend ends [list [dict get $riser net] [dict get $riser lower_part] [dict get $riser from] $x] \
            [list [dict get $riser net] [dict get $riser upper_part] [dict get $riser to] $x]
    }
    foreach end $ends {
        lassign $end net part y x
        set key [list $net $y $part]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }

    # Paint tracks, running supply tracks out to their spines
    set tracks [dict create]
    dict for {key span} $spans {
        lassign $key net y
        lassign $span low high
        set x1 [expr {$net eq $ground ? 0 : $low - $track_end}]
        set x2 [expr {$net eq $supply ? $width : $high + $track_end}]
        set rect [list $x1 [expr {$y - 28}] $x2 [expr {$y + 28}]]
        komlayout::fill metal2 {*}$rect
        dict set tracks $net [list metal2 $rect]
    }

    # Drop metal1 columns onto their tracks
    foreach pin [dict get $plan pins] {
        if {[dict get $pin layer] ne "metal1"} {
            continue
        }
        set x [komlayout::slot_x [dict get $pin slot]]
        set rect [list [expr {$x - $local_half}] [dict get $pin low] [expr {$x + $local_half}] [dict get $pin high]]
        komlayout::fill metal1 {*}$rect
        set track [dict get $pin track_y]
        if {$track ne ""} {
            komlayout::fill metal1 [expr {$x - $pad_half}] [expr {$track - $pad_half}] [expr {$x + $pad_half}] [expr {$track + $pad_half}]
            komlayout::fill metal2 [expr {$x - 38}] [expr {$track - 28}] [expr {$x + 38}] [expr {$track + 28}]
            komlayout::fill via1 [expr {$x - 26}] [expr {$track - 26}] [expr {$x + 26}] [expr {$track + 26}]
        } elseif {![dict exists $tracks [dict get $pin net]]} {
            dict set tracks [dict get $pin net] [list metal1 $rect]
        }
    }

    # Join linked neighbours on metal1
    foreach jog [dict get $plan jogs] {
        set y [dict get $jog y]
        komlayout::fill metal1 [expr {[dict get $jog low] - $local_half}] [expr {$y - $local_half}] \
            [expr {[dict get $jog high] + $local_half}] [expr {$y + $local_half}]
    }

    # Stack metal3 terminals onto their tracks
    foreach pin [dict get $plan pins] {
        if {[dict get $pin layer] ne "metal3"} {
            continue
        }
        set x [komlayout::slot_x [dict get $pin slot]]
        komlayout::fill metal3 [expr {$x - 33}] [dict get $pin low] [expr {$x + 33}] [dict get $pin high]
        foreach y [dict get $pin ends] {
            komlayout::fill metal2 [expr {$x - 38}] [expr {$y - 30}] [expr {$x + 38}] [expr {$y + 30}]
            komlayout::fill via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
            komlayout::fill via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        }
        set track [dict get $pin track_y]
        if {$track ne ""} {
            komlayout::fill via2 [expr {$x - 28}] [expr {$track - 28}] [expr {$x + 28}] [expr {$track + 28}]
        } elseif {![dict exists $tracks [dict get $pin net]]} {
            dict set tracks [dict get $pin net] [list metal3 [list [expr {$x - 33}] [dict get $pin low] [expr {$x + 33}] [dict get $pin high]]]
        }
    }

    # Join the tracks of a net in different channels
    foreach riser [dict get $plan risers] {
        set x [komlayout::slot_x [dict get $riser slot]]
        komlayout::fill metal3 [expr {$x - 33}] [dict get $riser low] [expr {$x + 33}] [dict get $riser high]
        foreach y [list [dict get $riser from] [dict get $riser to]] {
            komlayout::fill via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        }
    }
    return $tracks
}

# Label ports on their spine, track or column
proc komlayout::draw_labels {ports spines tracks supply ground} {
    set index 1
    foreach port $ports {
        if {[dict exists $spines $port]} {
            lassign [list metal2 [dict get $spines $port]] layer rect
        } elseif {[dict exists $tracks $port]} {
            lassign [dict get $tracks $port] layer rect
        } else {
            error "port $port has no metal to carry its label"
        }
        box values {*}$rect
        label $port c $layer
        port make $index
        if {$port eq $supply} {
            port use power
        } elseif {$port eq $ground} {
            port use ground
        }
        incr index
    }
}

# Draw the guard ring around a facing NMOS and PMOS row pair
#
# The NMOS row's rail tap, two side strips and a strip along the bottom of
# the channel close a substrate-tap ring; the PMOS row's rail tap, two side
# strips and a strip along the top of the channel, in well drawn down to
# it, close an n-well-tap ring. Every strip carries contacts and local
# interconnect along its whole length, joined to its rail tap, and the
# channel's tracks pass over the strips on metal2.
proc komlayout::draw_ring {plan lower upper} {
    variable ring_gap
    variable ring_tap
    variable ring_well
    variable tap_layers
    set width [dict get $plan width]
    set rows [dict get $plan rows]
    set channel $upper
    set bottom [expr {[lindex [dict get $plan bases] $channel] - [komlayout::ring_reserve]}]
    set top [expr {[lindex [dict get $plan bases] $channel] + [lindex [dict get $plan heights] $channel] \
        + [komlayout::ring_reserve]}]
    set outer_left 40
    set outer_right [expr {$width - 40}]
    set inner_left [expr {$outer_left + $ring_tap}]
    set inner_right [expr {$outer_right - $ring_tap}]

    foreach index [list $lower $upper] {
        set row [lindex $rows $index]
        lassign [dict get $tap_layers [dict get $row kind]] diffusion contact
        lassign [komlayout::row_span $row 7 89] rail_low rail_high
        if {$index == $lower} {
            set strip_low [expr {$bottom + $ring_gap}]
            set strip_high [expr {$strip_low + $ring_tap}]
            set side_low $rail_low
            set side_high $strip_high
        } else {
            set strip_high [expr {$top - $ring_gap}]
            set strip_low [expr {$strip_high - $ring_tap}]
            set side_low $strip_low
            set side_high $rail_high
            komlayout::fill nwell 0 [expr {$strip_low - $ring_well}] $width $top
        }

        # Lay the channel strip and the two side strips
        foreach rect [list \
                [list $outer_left $strip_low $outer_right $strip_high] \
                [list $outer_left $side_low $inner_left $side_high] \
                [list $inner_right $side_low $outer_right $side_high]] {
            lassign $rect x1 y1 x2 y2
            komlayout::fill $diffusion $x1 $y1 $x2 $y2
            komlayout::fill locali [expr {$x1 + 8}] [expr {$y1 + 8}] [expr {$x2 - 8}] [expr {$y2 - 8}]
            komlayout::fill $contact [expr {$x1 + 24}] [expr {$y1 + 24}] [expr {$x2 - 24}] [expr {$y2 - 24}]
        }
    }
}

# Room that the ring takes in its channel, the same below the tracks and above them
#
# The well that encloses the upper strip reaches down among the tracks,
# which are on metal2 and do not mind it.
proc komlayout::ring_reserve {} {
    variable ring_gap
    variable ring_tap
    return [expr {$ring_gap + $ring_tap}]
}
