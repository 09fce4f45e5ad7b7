# Rows and device placement

# All sizes are Magic internal units of 0.005 um
namespace eval komlayout {
    variable pitch 130
    variable first_slot 210
    variable first_device 160
    variable side_room 0
    variable rail_height 96
    variable bar_height 64
    variable bar_gap 28
    variable gate_offset 152
    variable row_margin 216
    variable far_margin 216
    variable device_margin 34
    variable side_margin 79
    variable stack_half 46
    variable implant_reach 25
    variable implant_space 76
    variable implant_margin 16
    variable axis_tries 8
    variable line_rounds 4
}

# Check the rows against the netlist and set their rails
proc komlayout::row_plan {spec netlist supply ground} {
    set devices [dict get $netlist devices]
    set names [dict keys $devices]
    set rows {}
    set seen {}
    foreach entry $spec {
        set kind [string tolower [lindex $entry 0]]
        if {$kind ni {nmos pmos}} {
            error "placement row '$entry' must start with nmos or pmos"
        }
        set members {}
        set rail [expr {$kind eq "nmos" ? "south" : "north"}]
        foreach word [lrange $entry 1 end] {
            if {$word in {-south -north}} {
                set rail [string range $word 1 end]
                continue
            }
            set instance [komlayout::lookup_name $names $word]
            if {$instance eq ""} {
                error "placement names $word, which is not in the netlist"
            }
            if {$instance in $seen} {
                error "placement names $instance twice"
            }
            lappend seen $instance
            set device [dict get $devices $instance]
            if {[dict get $device kind] ne $kind} {
                error "device $instance is placed in a $kind row but is [dict get $device model]"
            }

            # Require bodies on the rail
            set body [expr {$kind eq "nmos" ? $ground : $supply}]
            if {[dict get $device b] ne $body} {
                error "device $instance has its body on [dict get $device b], not $body"
            }
            lappend members $instance
        }
        if {[llength $members] == 0} {
            error "placement row '$entry' is empty"
        }
        set channel [expr {[llength $rows] + ($rail eq "south")}]
        lappend rows [dict create kind $kind rail $rail devices $members channel $channel \
            net [expr {$kind eq "nmos" ? $ground : $supply}]]
    }
    foreach instance [lsort -dictionary $names] {
        if {$instance ni $seen} {
            error "device $instance is in the netlist but in no placement row"
        }
    }
    return $rows
}

# Locate a column slot
proc komlayout::slot_x {slot} {
    variable first_slot
    variable pitch
    return [expr {$first_slot + $slot * $pitch}]
}

# Give each row its height and each device its column, extent and slots
proc komlayout::place_columns {rows arranged shapes netlist padding} {
    variable row_margin
    variable far_margin
    variable pitch
    variable line_rounds
    set updated {}
    foreach row $rows {
        set half 0
        foreach instance [dict get $row devices] {
            set half [expr {max($half, [dict get $shapes $instance half])}]
        }
        dict set row half $half
        dict set row height [expr {$row_margin + 2 * $half + $far_margin}]
        lappend updated $row
    }

    # Shift mirrored groups onto one line
    set shifts [dict create]
    set floors [dict create]
    for {set round 1} {$round <= $line_rounds} {incr round} {
        lassign [komlayout::place_groups $updated $arranged $shapes $netlist $padding $shifts $floors] placed axes ends
        set lines [lsort -integer -unique [dict values $axes]]
        if {[llength $lines] <= 1} {
            set index 0
            foreach end $ends {
                lset updated $index [dict replace [lindex $updated $index] end $end]
                incr index
            }
            return [list $updated $placed $axes]
        }
        set common [lindex $lines end]
        dict for {channel axis} $axes {
            set shift [expr {[dict exists $shifts $channel] ? [dict get $shifts $channel] : 0}]
            dict set shifts $channel [expr {$shift + $pitch * (($common - $axis) / $pitch)}]
            dict set floors $channel $common
        }
    }
    error "mirrored groups found no common line in $line_rounds rounds, lines at x = [lmap line $lines {komlayout::microns_text $line}] um"
}

# Place each group once
proc komlayout::place_groups {rows arranged shapes netlist padding shifts floors} {
    variable first_device
    variable side_room
    set placed [dict create]
    set axes [dict create]
    set ends [lrepeat [llength $rows] 0]
    dict for {channel sequence} [dict get $arranged arrangement] {
        set indices [dict get $arranged groups $channel]
        set cursor [expr {$first_device + $side_room + ([dict exists $shifts $channel] ? [dict get $shifts $channel] : 0)}]
        set edges [dict create]
        if {![dict exists $arranged mirrors $channel]} {
            foreach id $sequence {
                lassign [komlayout::place_column $id $arranged $shapes $rows $netlist [dict get $padding $id] \
                    $indices $cursor $edges] cursor edges devices
                set placed [dict merge $placed $devices]
            }
        } else {
            set mirror [dict get $arranged mirrors $channel]
            set floor [expr {[dict exists $floors $channel] ? [dict get $floors $channel] : 0}]
            lassign [komlayout::place_mirrored $mirror $arranged $shapes $rows $netlist $padding \
                $indices $cursor $edges $floor] cursor edges devices axis
            set placed [dict merge $placed $devices]
            dict set axes $channel $axis
        }
        foreach index $indices {
            lset ends $index $cursor
        }
    }
    return [list $placed $axes $ends]
}

# Place a group whose twin columns mirror about a line on the slot half-grid
proc komlayout::place_mirrored {mirror arranged shapes rows netlist padding indices cursor edges floor} {
    variable pitch
    variable first_slot
    variable axis_tries
    set columns [dict get $arranged columns]
    set twins [dict get $arranged twins]
    set placed [dict create]

    # Place the left columns and the left half, each twin as wide as the wider of the pair
    foreach id [dict get $mirror left] {
        lassign [komlayout::place_column $id $arranged $shapes $rows $netlist [dict get $padding $id] \
            $indices $cursor $edges] cursor edges devices
        set placed [dict merge $placed $devices]
    }
    set outer $cursor
    foreach id [dict get $mirror half] {
        set pad [expr {max([dict get $padding $id], [dict get $padding [dict get $columns $id twin]])}]
        lassign [komlayout::place_column $id $arranged $shapes $rows $netlist $pad \
            $indices $cursor $edges] cursor edges devices
        set placed [dict merge $placed $devices]
    }
    set inner $cursor
    set inner_edges $edges
    lassign [komlayout::place_centre $mirror $arranged $shapes $rows $netlist $padding $indices $inner $inner_edges] \
        cursor edges devices

    # Put the line on the half-grid, then step it out of any implant gap across the centre
    set step [expr {$pitch / 2}]
    set width [expr {$cursor - $inner}]
    set axis [expr {max($floor, $first_slot + $step * int(ceil(($inner + $width / 2.0 - $first_slot) / $step)))}]
    for {set tries 0} {1} {incr tries} {
        if {$tries >= $axis_tries} {
            error "no mirror line within $axis_tries half-pitches of x = [komlayout::microns_text $axis] um holds the centre columns and clears the implant gaps across the centre"
        }

        # Centre the centre columns on the line, so that both halves meet them alike
        set best ""
        for {set shift [expr {-$step}]} {$shift <= $step} {incr shift} {
            set start [expr {$axis - $width / 2 + $shift}]
            if {$start < $inner} {
                continue
            }
            set trial [komlayout::place_centre $mirror $arranged $shapes $rows $netlist $padding $indices $start $inner_edges]
            set miss [expr {abs($start + [lindex $trial 0] - 2 * $axis)}]
            if {[lindex $trial 0] <= 2 * $axis - $inner && ($best eq "" || $miss < $best)} {
                set best $miss
                lassign $trial cursor edges devices
            }
        }
        if {$best ne "" && [komlayout::clear_across $axis $inner_edges $edges]} {
            break
        }
        incr axis $step
    }
    set placed [dict merge $placed $devices]
    set turn [expr {(2 * $axis - 2 * $first_slot) / $pitch}]

    # Mirror the left half into the right half
    set right_edges [dict create]
    foreach id [dict get $mirror half] {
        foreach instance [dict get $columns $id members] {
            if {$instance eq ""} {
                continue
            }
            set place [dict get $placed $instance]
            set image [dict get $twins $instance]
            set x [expr {2 * $axis - [dict get $place x]}]
            set row [dict get $place row]
            dict set placed $image [dict create row $row column [dict get $columns $id twin] x $x \
                start [expr {2 * $axis - [dict get $place finish]}] finish [expr {2 * $axis - [dict get $place start]}] \
                left [expr {2 * $axis - [dict get $place right]}] right [expr {2 * $axis - [dict get $place left]}] \
                flipped [dict exists $arranged flipped $image] \
                slots [lreverse [lmap slot [dict get $place slots] {expr {$turn - $slot}}]]]
            set edge [expr {$x + [lindex [dict get $shapes $image diffusion] 1]}]
            if {![dict exists $right_edges $row] || $edge > [dict get $right_edges $row]} {
                dict set right_edges $row $edge
            }
        }
    }
    set cursor [expr {max($cursor, 2 * $axis - $outer)}]
    set edges [dict merge $edges $right_edges]

    # Place the right columns
    foreach id [dict get $mirror right] {
        lassign [komlayout::place_column $id $arranged $shapes $rows $netlist [dict get $padding $id] \
            $indices $cursor $edges] cursor edges devices
        set placed [dict merge $placed $devices]
    }
    return [list $cursor $edges $placed $axis]
}

# Place the centre columns of a mirrored group from a start
proc komlayout::place_centre {mirror arranged shapes rows netlist padding indices cursor edges} {
    set placed [dict create]
    foreach id [dict get $mirror centre] {
        lassign [komlayout::place_column $id $arranged $shapes $rows $netlist [dict get $padding $id] \
            $indices $cursor $edges] cursor edges devices
        set placed [dict merge $placed $devices]
    }
    return [list $cursor $edges $placed]
}

# Test the implant gaps between the centre and the mirrored inner devices
proc komlayout::clear_across {axis inner_edges edges} {
    variable implant_reach
    variable implant_space
    variable implant_margin
    dict for {row inner} $inner_edges {
        set gap [expr {2 * $axis - $inner - [dict get $edges $row] - 2 * $implant_reach}]
        if {$gap >= $implant_space - $implant_margin && $gap < $implant_space} {
            return 0
        }
    }
    return 1
}

# Place one column at a cursor, returning its end, the row edges and its devices
proc komlayout::place_column {id arranged shapes rows netlist pad indices cursor edges} {
    variable pitch
    variable device_margin
    variable side_margin
    variable stack_half
    variable implant_reach
    variable implant_space
    variable implant_margin
    set column [dict get $arranged columns $id]
    set members [dict get $column members]

    # Size the column for its widest device and its terminals
    set width 0
    foreach instance $members {
        if {$instance eq ""} {
            continue
        }
        set strips [dict get $shapes $instance strips]
        set margin [expr {[dict get $shapes $instance both] ? $side_margin : $device_margin}]
        set width [expr {max($width, $margin + [lindex $strips end 2] - [lindex $strips 0 0] + $device_margin)}]
    }
    set finish [expr {$cursor + $width + $pad * $pitch}]
    set first [expr {int(ceil(double($cursor + $stack_half - [komlayout::slot_x 0]) / $pitch))}]
    set need [komlayout::mirror_need [dict get $arranged columns] $id $rows $netlist]
    set finish [expr {max($finish, [komlayout::slot_x [expr {$first + $need - 1}]] + $stack_half)}]

    # Centre each device in the column
    set placed [dict create]
    foreach instance $members index $indices {
        if {$instance eq ""} {
            continue
        }
        set strips [dict get $shapes $instance strips]
        set left [lindex $strips 0 0]
        set right [lindex $strips end 2]
        set margin [expr {[dict get $shapes $instance both] ? $side_margin : $device_margin}]
        set spare [expr {$finish - $cursor - ($margin + $right - $left + $device_margin)}]
        set origin [expr {$cursor + $margin - $left + $spare / 2}]

        # Move off implant gaps just under the spacing rule, which Magic does not bridge
        lassign [dict get $shapes $instance diffusion] diffusion_left diffusion_right
        if {[dict exists $edges $index]} {
            set gap [expr {$origin + $diffusion_left - [dict get $edges $index] - 2 * $implant_reach}]
            if {$gap >= $implant_space - $implant_margin && $gap < $implant_space} {
                incr origin [expr {$implant_space - $gap}]
                set finish [expr {max($finish, $origin + $right + $device_margin)}]
            }
        }
        dict set edges $index [expr {$origin + $diffusion_right}]
        dict set placed $instance [dict create row $index column $id x $origin start $cursor \
            left [expr {$origin + $left}] right [expr {$origin + $right}] \
            flipped [dict exists $arranged flipped $instance]]
    }

    # Share the column's slots between its devices
    set last [expr {int(floor(double($finish - $stack_half - [komlayout::slot_x 0]) / $pitch))}]
    set slots {}
    for {set slot $first} {$slot <= $last} {incr slot} {
        lappend slots $slot
    }
    foreach instance $members {
        if {$instance ne ""} {
            dict set placed $instance finish $finish
            dict set placed $instance slots $slots
        }
    }
    return [list $finish $edges $placed]
}

# Map a span measured from the rail side of a row
proc komlayout::row_span {row low high} {
    set base [dict get $row base]
    if {[dict get $row rail] eq "south"} {
        return [list [expr {$base + $low}] [expr {$base + $high}]]
    }
    set top [expr {$base + [dict get $row height]}]
    return [list [expr {$top - $high}] [expr {$top - $low}]]
}

# Map one height measured from the rail side
proc komlayout::row_level {row offset} {
    return [lindex [komlayout::row_span $row $offset $offset] 0]
}

# Locate a device's centre line, its far side flush with the row's far edge
proc komlayout::device_centre {row half} {
    variable row_margin
    return [komlayout::row_level $row [expr {$row_margin + 2 * [dict get $row half] - $half}]]
}

# Locate a far bar
proc komlayout::far_bar {row half} {
    variable row_margin
    variable bar_gap
    variable bar_height
    set low [expr {$row_margin + 2 * [dict get $row half] + $bar_gap}]
    return [komlayout::row_span $row $low [expr {$low + $bar_height}]]
}

# Locate a gate stack
proc komlayout::gate_level {row half} {
    variable row_margin
    variable gate_offset
    return [komlayout::row_level $row [expr {$row_margin + 2 * [dict get $row half] + $gate_offset}]]
}

# Locate a device's near bar, just inside its rail-side edge
proc komlayout::near_bar {row half} {
    variable row_margin
    variable bar_gap
    variable bar_height
    set high [expr {$row_margin + 2 * ([dict get $row half] - $half) - $bar_gap}]
    return [komlayout::row_span $row [expr {$high - $bar_height}] $high]
}
