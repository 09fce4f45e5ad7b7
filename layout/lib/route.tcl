# Channel tracks and metal3 columns

namespace eval komlayout {
    variable track_pitch 84
    variable track_width 56
    variable track_offset 24
    variable track_end 40
    variable track_gap 30
    variable inner_channel 100
    variable outer_channel 40
    variable column_pad 33
    variable column_length 146
    variable column_space 60
    variable pad_half 32
    variable local_half 17
    variable attempts 120
    variable shrink_tries 200
    variable far_away 1000000000
    variable quiet_reach 2
    variable reserves [dict create]
}

# Put each segment on its track, or return nothing if one does not fit
proc komlayout::try_tracks {segments tracks keys places gap} {
    foreach key $keys track $places {
        if {![komlayout::track_free $segments $tracks $track [dict get $segments $key] $gap]} {
            return ""
        }
        lset tracks $track [concat [lindex $tracks $track] [list $key]]
    }
    return $tracks
}

# List the terminals that need a column, joining a stacked pair's shared nets
proc komlayout::collect_pins {rows placed netlist shapes} {
    set devices [dict get $netlist devices]
    set terminals [dict create]
    set index 0
    foreach row $rows {
        set rail [dict get $row net]
        foreach instance [dict get $row devices] {
            set device [dict get $devices $instance]
            set place [dict get $placed $instance]
            lassign [komlayout::terminals $device $rail] near far parity
            if {[dict get $place flipped]} {
                set parity [expr {([llength [dict get $shapes $instance strips]] - 1 + $parity) % 2}]
            }
            foreach pin [komlayout::device_pins $device $rail] {
                lassign $pin side net
                dict lappend terminals [dict get $place column] [dict create instance $instance side $side \
                    row $index channel [dict get $row channel] net $net slots [dict get $place slots]]
            }
            dict set placed $instance near $near
            dict set placed $instance far $far
            dict set placed $instance parity $parity
        }
        incr index
    }

    # Run one column through the channel where both devices of a column meet the same net
    set pins {}
    dict for {column list} $terminals {
        set used {}
        foreach side_pair {{gate gate} {far far} {gate far} {far gate} {far near} {near far} {near near} {gate near} {near gate}} {
            lassign $side_pair lower_side upper_side
            for {set i 0} {$i < [llength $list]} {incr i} {
                set lower [lindex $list $i]
                if {$i in $used || [dict get $lower side] ne $lower_side || [dict get $lower row] >= [dict get $lower channel]} {
                    continue
                }
                for {set j 0} {$j < [llength $list]} {incr j} {
                    set upper [lindex $list $j]
                    if {$j in $used || [dict get $upper side] ne $upper_side || [dict get $upper row] < [dict get $upper channel]
                            || [dict get $upper net] ne [dict get $lower net]} {
                        continue
                    }
                    lappend used $i $j
                    lappend pins [dict create instance [dict get $lower instance] row [dict get $lower row] \
                        channel [dict get $lower channel] net [dict get $lower net] slots [dict get $lower slots] \
                        terminals [list [list [dict get $lower instance] $lower_side] [list [dict get $upper instance] $upper_side]]]
                    break
                }
            }
        }
        for {set i 0} {$i < [llength $list]} {incr i} {
            if {$i ni $used} {
                set pin [lindex $list $i]
                dict set pin terminals [list [list [dict get $pin instance] [dict get $pin side]]]
                lappend pins $pin
            }
        }
    }
    return [list $pins $placed]
}

# Tie supply pins to the facing rail
proc komlayout::find_ties {pins rows supply ground} {
    set marked {}
    foreach pin $pins {
        set tie ""
        if {[dict get $pin net] in [list $supply $ground] && [llength [dict get $pin terminals]] == 1} {
            set index 0
            foreach row $rows {
                if {$index != [dict get $pin row] && [dict get $row channel] == [dict get $pin channel]
                        && [dict get $row net] eq [dict get $pin net]} {
                    set tie $index
                }
                incr index
            }
        }
        dict set pin tie $tie
        lappend marked $pin
    }
    return $marked
}

# Mark two-pin nets of neighbouring columns for a metal1 jog
proc komlayout::find_links {pins placed arranged supply ground} {
    set channels [dict create]
    foreach pin $pins {
        dict lappend channels [dict get $pin net] [dict get $pin channel]
    }
    set position [dict create]
    dict for {channel sequence} [dict get $arranged arrangement] {
        set index 0
        foreach id $sequence {
            dict set position $id $index
            incr index
        }
    }

    # Collect two-pin local nets
    set candidates [dict create]
    set index 0
    foreach pin $pins {
        set net [dict get $pin net]
        set eligible [expr {$net ni [list $supply $ground] && [dict get $pin tie] eq ""
            && [llength [dict get $channels $net]] == 2 && [llength [lsort -unique [dict get $channels $net]]] == 1}]
        foreach terminal [dict get $pin terminals] {
            if {[lindex $terminal 1] eq "near"} {
                set eligible 0
            }
        }
        if {$eligible} {
            dict lappend candidates $net $index
        }
        incr index
    }

    set marked [lmap pin $pins {dict replace $pin link ""}]
    dict for {net indices} $candidates {
        if {[llength $indices] != 2} {
            continue
        }
        set order {}
        set ids {}
        foreach index $indices {
            set column [dict get $placed [dict get [lindex $pins $index] instance] column]
            lappend order [list [dict get $position $column] $index]
            lappend ids $column
        }
        lassign [lsort -integer -index 0 $order] left right

        # Skip neighbours that are each other's mirror images, whose twin link would need the same slots
        lassign $ids first second
        if {[lindex $right 0] - [lindex $left 0] != 1
                || ([dict exists $arranged columns $first twin] && [dict get $arranged columns $first twin] == $second)} {
            continue
        }

        # Hold the pins to the facing slots of the two columns, so no other metal1 column lies between
        set pin [lindex $marked [lindex $left 1]]
        lset marked [lindex $left 1] [dict replace $pin link right slots [lrange [dict get $pin slots] end end]]
        set pin [lindex $marked [lindex $right 1]]
        lset marked [lindex $right 1] [dict replace $pin link left slots [lrange [dict get $pin slots] 0 0]]
    }
    return $marked
}

# Mirror a track part across the line
proc komlayout::mirror_part {part} {
    return [dict get {"" "" left right right left} $part]
}

# Split a twin net's track in a mirrored channel at the line when it also runs in another channel,
# so that risers, not a crossing track, join its halves
proc komlayout::split_parts {pins axes net_twins supply ground enabled} {
    set channels [dict create]
    foreach pin $pins {
        dict set channels [dict get $pin net] [dict get $pin channel] 1
    }
    set split {}
    foreach pin $pins {
        set net [dict get $pin net]
        set channel [dict get $pin channel]
        set part ""
        if {$enabled && [dict exists $axes $channel] && [dict size [dict get $channels $net]] > 1
                && $net ni [list $supply $ground] && [komlayout::twin_net $net_twins $net] ne $net} {
            set slots [dict get $pin slots]
            set middle [expr {([komlayout::slot_x [lindex $slots 0]] + [komlayout::slot_x [lindex $slots end]]) / 2}]
            set part [expr {$middle < [dict get $axes $channel] ? "left" : "right"}]
        }
        dict set pin part $part
        lappend split $pin
    }
    return $split
}

# Find each net's track spans in each channel, and the risers between channels
proc komlayout::net_segments {pins weights quiet shared supply ground net_twins axes} {
    variable track_end
    variable far_away
    variable pitch
    set segments [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set channel [dict get $pin channel]
        set key [list $net $channel [dict get $pin part]]
        set slots [dict get $pin slots]
        set low [expr {[komlayout::slot_x [lindex $slots 0]] - $track_end}]
        set high [expr {[komlayout::slot_x [lindex $slots end]] + $track_end}]
        if {$net eq $ground} {
            set low -$far_away
        } elseif {$net eq $supply} {
            set high $far_away
        }
        if {![dict exists $segments $key]} {
            dict set segments $key [dict create net $net channel $channel low $low high $high \
                lower 0 upper 0 count 0 quiet [expr {$net in $quiet}] shared [expr {$net in $shared}] \
                weight [expr {[dict exists $weights $net] ? [dict get $weights $net] : 1.0}]]
        }
        set segment [dict get $segments $key]
        dict incr segment count
        dict set segment low [expr {min([dict get $segment low], $low)}]
        dict set segment high [expr {max([dict get $segment high], $high)}]
        if {[llength [dict get $pin terminals]] == 1} {
            dict incr segment [expr {[dict get $pin row] < $channel ? "lower" : "upper"}]
        }
        dict set segments $key $segment
    }

    # Drop tracks that would serve one through column alone
    set channels [dict create]
    dict for {key segment} $segments {
        dict set channels [lindex $key 0] [lindex $key 1] 1
    }
    dict for {key segment} $segments {
        set net [lindex $key 0]
        if {[dict get $segment count] == 1 && [dict size [dict get $channels $net]] == 1 && $net ni [list $supply $ground]} {
            set segments [dict remove $segments $key]
        }
    }

    # Find each riser's zone inside the overlap of its spans, a split track's inside its own half
    set parts [dict create]
    dict for {key segment} $segments {
        lassign $key net channel part
        dict set parts $net $channel $part 1
    }
    set zones [dict create]
    dict for {net by_channel} $parts {
        if {$net in [list $supply $ground]} {
            continue
        }
        set links {}
        set list [lsort -integer [dict keys $by_channel]]
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            set below [lsort [dict keys [dict get $by_channel $a]]]
            set above [lsort [dict keys [dict get $by_channel $b]]]
            foreach part_a $below {
                foreach part_b $above {
                    if {[llength $below] == 1 || [llength $above] == 1 || $part_a eq $part_b} {
                        lappend links $a $part_a $b $part_b
                    }
                }
            }
        }
        foreach {a part_a b part_b} $links {
            set lower [dict get $segments [list $net $a $part_a]]
            set upper [dict get $segments [list $net $b $part_b]]
            set low [expr {max([dict get $lower low], [dict get $upper low]) + $track_end}]
            set high [expr {min([dict get $lower high], [dict get $upper high]) - $track_end}]
            if {$high - $low < $pitch} {
                set middle [expr {($low + $high) / 2}]
                foreach part [list $part_a $part_b] segment [list $lower $upper] {
                    if {$part ne ""} {
                        set middle [expr {min(max($middle, [dict get $segment low] + $track_end), [dict get $segment high] - $track_end)}]
                    }
                }
                set low [expr {$middle - $pitch}]
                set high [expr {$middle + $pitch}]
            }
            dict set zones [list $net $a $part_a $b $part_b] [list $low $high]
        }
    }

    # Mirror the zones of twin nets about the line of a mirrored channel
    dict for {key zone} $zones {
        lassign $key net a part_a b part_b
        set image [komlayout::twin_net $net_twins $net]
        set other [list $image $a [komlayout::mirror_part $part_a] $b [komlayout::mirror_part $part_b]]
        if {[string compare $net $image] >= 0 || ![dict exists $zones $other]} {
            continue
        }
        set axis ""
        foreach channel [list $a $b] {
            if {$axis eq "" && [dict exists $axes $channel]} {
                set axis [dict get $axes $channel]
            }
        }
        if {$axis eq ""} {
            continue
        }
        lassign $zone low high
        lassign [dict get $zones $other] other_low other_high
        set low [expr {max($low, 2 * $axis - $other_high)}]
        set high [expr {min($high, 2 * $axis - $other_low)}]
        if {$high - $low < $pitch} {
            set middle [expr {([tcl::mathop::+ {*}$zone] + 4 * $axis - $other_low - $other_high) / 4}]
            set low [expr {$middle - $pitch}]
            set high [expr {$middle + $pitch}]
        }
        dict set zones $key [list $low $high]
        dict set zones $other [list [expr {2 * $axis - $high}] [expr {2 * $axis - $low}]]
    }

    # Stretch the tracks over their risers
    set risers {}
    dict for {key zone} $zones {
        lassign $key net a part_a b part_b
        lassign $zone low high
        foreach channel [list $a $b] part [list $part_a $part_b] side {upper lower} {
            set key [list $net $channel $part]
            set segment [dict get $segments $key]
            dict set segment low [expr {min([dict get $segment low], $low - $track_end)}]
            dict set segment high [expr {max([dict get $segment high], $high + $track_end)}]
            dict incr segment $side
            dict set segments $key $segment
        }
        lappend risers [dict create net $net lower $a lower_part $part_a upper $b upper_part $part_b zone [list $low $high]]
    }
    return [list $segments $risers]
}

# Test two segments for overlap within a gap
proc komlayout::overlaps {a b gap} {
    return [expr {[dict get $a low] < [dict get $b high] + $gap && [dict get $b low] < [dict get $a high] + $gap}]
}

# Pack each channel's segments onto as few tracks as the rules allow
proc komlayout::pack_tracks {segments channel_count net_twins axes} {
    variable track_gap
    set counts [lrepeat $channel_count 0]
    set placement [dict create]
    for {set channel 0} {$channel < $channel_count} {incr channel} {
        # Take shared and quiet segments first, then the rest from the left, which fits them on as many tracks as they overlap
        set keys {}
        dict for {key segment} $segments {
            if {[dict get $segment channel] == $channel} {
                set rank [expr {[dict get $segment shared] ? 0 : ([dict get $segment quiet] ? 1 : 2)}]
                lappend keys [list $rank [dict get $segment low] [dict get $segment weight] $key]
            }
        }
        if {[llength $keys] == 0} {
            continue
        }
        set keys [lmap entry [lsort -integer -index 0 [lsort -integer -index 1 [lsort -real -decreasing -index 2 \
            [lsort -dictionary -index 3 $keys]]]] {lindex $entry 3}]
        set units [komlayout::track_units $keys $segments $net_twins $axes $channel]
        set crossing [llength [lsearch -all -index 0 $units cross]]

        # Start from the channel density
        set events {}
        foreach key $keys {
            lappend events [list [dict get $segments $key low] 1] [list [dict get $segments $key high] -1]
        }
        set depth 0
        set count 1
        foreach event [lsort -integer -index 0 [lsort -integer -index 1 $events]] {
            incr depth [lindex $event 1]
            set count [expr {max($count, $depth)}]
        }

        # Add tracks until every segment fits, a mirrored pair on one track
        set limit [expr {$count + 2 * [llength $keys] + 2}]
        for {} {$count <= $limit} {incr count} {
            lassign [komlayout::fit_units $units $segments $count $crossing] fitted chosen
            if {$fitted} {
                break
            }
        }
        if {!$fitted} {
            set nets [lsort -unique [lmap key $keys {lindex $key 0}]]
            error "channel $channel: nets {$nets} do not fit on $limit tracks"
        }
        lset counts $channel $count
        set placement [dict merge $placement $chosen]
    }
    return [list $counts $placement]
}

# Seat a channel's units on its tracks
proc komlayout::fit_units {units segments count crossing} {
    variable track_gap
    set tracks [lrepeat $count {}]
    set chosen [dict create]
    set anchor ""

    # Track the band of crossing pairs about the anchor, or the middle until there is one
    set band [dict create centre [expr {($count - 1) / 2.0}] reach -1 keys {}]
    foreach unit $units {
        lassign $unit kind keys
        set segment [dict get $segments [lindex $keys 0]]

        # Straddle the anchor's track with a crossing pair, or the channel middle when there is none
        if {$kind eq "cross"} {
            set middle [dict get $band centre]
            set found ""
            for {set step 0.5} {$step < $count && $found eq ""} {set step [expr {$step + 0.5}]} {
                foreach sign {1 -1} {
                    set places [list [expr {$middle + $sign * $step}] [expr {$middle - $sign * $step}]]
                    if {[lindex $places 0] != round([lindex $places 0]) || [lindex $places 1] < 0
                            || [lindex $places 0] < 0 || [lindex $places 0] >= $count || [lindex $places 1] >= $count} {
                        continue
                    }
                    set places [lmap place $places {expr {int($place)}}]

                    # Keep the widened band clear of other nets
                    set wider [dict replace $band reach [expr {max([dict get $band reach], $step)}] \
                        keys [concat [dict get $band keys] $keys]]
                    if {[komlayout::band_crowded $segments $chosen $wider]} {
                        continue
                    }
                    set trial [komlayout::try_tracks $segments $tracks $keys $places $track_gap]
                    if {$trial ne ""} {
                        set found $places
                        set tracks $trial
                        set band $wider
                        break
                    }
                }
            }
            if {$found eq ""} {
                return [list 0 {}]
            }
            foreach key $keys track $found {
                dict set chosen $key $track
            }
            continue
        }

        set lower [dict get $segment lower]
        set upper [dict get $segment upper]
        set preference [expr {$lower + $upper == 0 ? 0.0 : double($upper - $lower) / ($lower + $upper)}]
        if {[dict get $segment quiet]} {
            set preference [expr {$preference > 0 ? 1.0 : -1.0}]
        }
        set desired [expr {($preference + 1.0) / 2.0 * ($count - 1)}]

        # Centre the first shared net as the anchor, or the quiet pair when there is none
        set centred [expr {$crossing > 0 && $anchor eq "" && ($kind eq "shared" || ($kind eq "pair" && [dict get $segment quiet]))}]
        if {$centred} {
            set desired [expr {($count - 1) / 2.0}]
        }
        set order {}
        for {set track 0} {$track < $count} {incr track} {
            set distance [expr {abs($track - $desired)}]
            if {[dict get $segment quiet] && !$centred && $track == $count - 1 - round($desired)} {
                set distance 0.5
            }
            lappend order [list [format %.6f $distance] $track]
        }
        set found -1
        foreach entry [lsort -real -index 0 [lsort -integer -index 1 $order]] {
            set track [lindex $entry 1]
            if {!$centred && [komlayout::in_band $segments $band $track $keys]} {
                continue
            }
            set trial [komlayout::try_tracks $segments $tracks $keys [lrepeat [llength $keys] $track] $track_gap]
            if {$trial ne ""} {
                set found $track
                set tracks $trial
                break
            }
        }
        if {$found < 0} {
            return [list 0 {}]
        }
        if {$centred && $anchor eq ""} {
            set anchor $found
            set band [dict create centre $found reach 0 keys $keys]
        }
        foreach key $keys {
            dict set chosen $key $found
        }
    }
    return [list 1 $chosen]
}

# Test whether segments on a track would run along the band of crossing pairs
#
# Metal on a band track, or on the track just outside, would lie beside one
# net of a crossing pair, or between it and the anchor, and not beside the
# other. Only the anchor and the pairs run there where they overlap.
proc komlayout::in_band {segments band track keys} {
    variable track_gap
    if {[dict get $band reach] < 0 || abs($track - [dict get $band centre]) > [dict get $band reach] + 1} {
        return 0
    }
    foreach key $keys {
        foreach other [dict get $band keys] {
            if {$key ne $other && [komlayout::overlaps [dict get $segments $key] [dict get $segments $other] $track_gap]} {
                return 1
            }
        }
    }
    return 0
}

# Test whether a seated segment outside the band would run along it
proc komlayout::band_crowded {segments chosen band} {
    dict for {key track} $chosen {
        if {$key ni [dict get $band keys] && [komlayout::in_band $segments $band $track [list $key]]} {
            return 1
        }
    }
    return 0
}

# Group a channel's segments into units: a mirrored pair shares a track, a crossing pair takes two
proc komlayout::track_units {keys segments net_twins axes channel} {
    variable track_gap
    set units {}
    set crossing {}
    set taken [dict create]
    foreach key $keys {
        if {[dict exists $taken $key]} {
            continue
        }
        dict set taken $key 1
        lassign $key net - part
        set other [list [komlayout::twin_net $net_twins $net] $channel [komlayout::mirror_part $part]]
        if {$other eq $key || ![dict exists $segments $other] || [dict exists $taken $other]
                || ![dict exists $axes $channel]} {
            lappend units [list single [list $key]]
            continue
        }
        set segment [dict get $segments $key]
        set image [dict get $segments $other]
        set axis [dict get $axes $channel]
        dict set taken $other 1
        if {[dict get $image low] == 2 * $axis - [dict get $segment high]
                && [dict get $image high] == 2 * $axis - [dict get $segment low]
                && ![komlayout::overlaps $segment $image $track_gap]} {
            lappend units [list pair [list $key $other]]
        } else {
            lappend crossing [list cross [list $key $other]]
        }
    }

    # Seat the heaviest crossing pairs nearest the anchor, where the two nets of a pair meet the same metal
    set crossing [lmap entry [lsort -real -decreasing -index 0 [lmap unit $crossing {
        list [dict get $segments [lindex $unit 1 0] weight] $unit
    }]] {lindex $entry 1}]

    # Seat crossing pairs right after the shared and quiet units, so they find mirrored places around them
    set units [lmap unit $units {
        expr {[dict get $segments [lindex $unit 1 0] shared] ? [list shared [lindex $unit 1]] : $unit}
    }]
    set quiet 0
    foreach unit $units {
        set segment [dict get $segments [lindex $unit 1 0]]
        if {![dict get $segment quiet] && ![dict get $segment shared]} {
            break
        }
        incr quiet
    }
    return [concat [lrange $units 0 [expr {$quiet - 1}]] $crossing [lrange $units $quiet end]]
}

# Check a track and its neighbours for a new segment
proc komlayout::track_free {segments tracks track segment gap} {
    foreach key [lindex $tracks $track] {
        if {[komlayout::overlaps [dict get $segments $key] $segment $gap]} {
            return 0
        }
    }

    # Keep quiet nets off tracks near any parallel wire
    variable quiet_reach
    set neighbours {}
    for {set step 1} {$step <= $quiet_reach} {incr step} {
        lappend neighbours [expr {$track - $step}] [expr {$track + $step}]
    }
    foreach neighbour $neighbours {
        if {$neighbour < 0 || $neighbour >= [llength $tracks]} {
            continue
        }
        foreach key [lindex $tracks $neighbour] {
            set other [dict get $segments $key]
            if {([dict get $segment quiet] || [dict get $other quiet]) && [komlayout::overlaps $other $segment 0]} {
                return 0
            }
        }
    }
    return 1
}

# Stack channels and rows from the bottom
proc komlayout::stack {rows counts} {
    variable rail_height
    variable track_pitch
    variable track_offset
    variable track_width
    variable inner_channel
    variable outer_channel
    variable reserves
    set count [llength $rows]
    set y 0
    set bases {}
    set heights {}
    set stacked {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        set tracks [lindex $counts $channel]
        set height [expr {$channel == 0 || $channel == $count ? $outer_channel : $inner_channel}]
        if {$tracks > 0} {
            set height [expr {max($height, 2 * $track_offset - ($track_pitch - $track_width) + $tracks * $track_pitch)}]
        } elseif {$channel > 0 && $channel < $count} {
            # Merge facing rails of one net
            set below [lindex $rows [expr {$channel - 1}]]
            set above [lindex $rows $channel]
            if {[dict get $below rail] eq "north" && [dict get $above rail] eq "south"
                    && [dict get $below net] eq [dict get $above net]} {
                set height [expr {-$rail_height}]
            }
        }
        set below 0
        set above 0
        if {[dict exists $reserves $channel]} {
            lassign [dict get $reserves $channel] below above
        }
        lappend bases [expr {$y + $below}]
        lappend heights $height
        incr y [expr {$below + $height + $above}]
        if {$channel < $count} {
            set row [lindex $rows $channel]
            dict set row base $y
            incr y [dict get $row height]
            lappend stacked $row
        }
    }
    return [list $stacked $bases $heights $y]
}

# Locate a track centre
proc komlayout::track_centre {bases channel index} {
    variable track_pitch
    variable track_offset
    variable track_width
    return [expr {[lindex $bases $channel] + $track_offset + $index * $track_pitch + $track_width / 2}]
}

# Test a slot for an item against the columns taken
proc komlayout::slot_clear {taken slot item} {
    variable column_space
    variable pad_half
    if {![dict exists $taken $slot]} {
        return 1
    }
    set low [dict get $item low]
    set high [dict get $item high]
    foreach span [dict get $taken $slot] {
        lassign $span other_low other_high other_quiet other_layer other_drops
        if {$low >= $other_high + $column_space || $other_low >= $high + $column_space} {
            continue
        }

        # Keep quiet columns out from under other metal, whose overlap couples hard
        if {[dict get $item layer] eq $other_layer || $other_quiet || [dict get $item quiet]} {
            return 0
        }

        # Let a metal1 column pass a metal3 column except where the metal3 one drops to metal1
        if {$other_layer eq "metal1"} {
            lassign [list $other_low $other_high [komlayout::drops $item]] column_low column_high drops
        } else {
            lassign [list $low $high $other_drops] column_low column_high drops
        }
        foreach y $drops {
            if {$y + $pad_half > $column_low - $column_space && $y - $pad_half < $column_high + $column_space} {
                return 0
            }
        }
    }
    return 1
}

# List the heights where a metal3 column drops to metal1
proc komlayout::drops {item} {
    return [expr {[dict exists $item ends] ? [dict get $item ends] : {}}]
}

# Record an item's column in a slot
proc komlayout::take_slot {taken slot item} {
    dict lappend taken $slot [list [dict get $item low] [dict get $item high] [dict get $item quiet] \
        [dict get $item layer] [komlayout::drops $item]]
    return $taken
}

# Count the columns beside a slot that run along an item, where either is quiet
proc komlayout::slot_crowding {taken slot item} {
    set count 0
    foreach side [list [expr {$slot - 1}] [expr {$slot + 1}]] {
        if {![dict exists $taken $side]} {
            continue
        }
        foreach span [dict get $taken $side] {
            lassign $span other_low other_high other_quiet
            if {($other_quiet || [dict get $item quiet]) && [dict get $item low] < $other_high && $other_low < [dict get $item high]} {
                incr count [expr {min([dict get $item high], $other_high) - max([dict get $item low], $other_low)}]
            }
        }
    }
    return $count
}

# Assign columns without overlaps, a twin pair's in mirrored slots, quiet columns apart from others
proc komlayout::assign_columns {items} {
    set taken [dict create]

    # Take items held to one slot first, then by their last slot, longest column first
    set order {}
    set index 0
    foreach item $items {
        set slots [dict get $item slots]
        lappend order [list $index [lindex [lsort -integer $slots] end] [expr {[dict get $item low] - [dict get $item high]}] \
            [expr {[llength $slots] > 1}]]
        incr index
    }
    set order [lsort -integer -index 3 [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 0 $order]]]]

    set done [dict create]
    foreach entry $order {
        set index [lindex $entry 0]
        if {[dict exists $done $index]} {
            continue
        }
        set item [lindex $items $index]
        set twin [expr {[dict exists $item twin] ? [dict get $item twin] : ""}]
        set chosen ""
        set best ""
        foreach slot [dict get $item slots] {
            if {![komlayout::slot_clear $taken $slot $item]} {
                continue
            }
            set crowding [komlayout::slot_crowding $taken $slot $item]
            if {$twin ne ""} {
                set image [expr {[dict get $item turn] - $slot}]
                set other [lindex $items $twin]
                set trial [komlayout::take_slot $taken $slot $item]
                if {$image ni [dict get $other slots] || ![komlayout::slot_clear $trial $image $other]} {
                    continue
                }
                incr crowding [komlayout::slot_crowding $trial $image $other]
            }
            if {$best eq "" || $crowding < $best} {
                set best $crowding
                set chosen $slot
            }
        }
        if {$chosen eq ""} {
            return [list fail $index]
        }
        set assigned [list $index $chosen]
        if {$twin ne ""} {
            lappend assigned $twin [expr {[dict get $item turn] - $chosen}]
        }
        foreach {index slot} $assigned {
            set item [lindex $items $index]
            set taken [komlayout::take_slot $taken $slot $item]
            dict set item slot $slot
            lset items $index $item
            dict set done $index 1
        }
    }
    return [list ok $items]
}

# Link the items of twin pins and twin risers, with the slot turn of their mirror line
proc komlayout::link_twins {items pin_count arranged axes placed} {
    variable first_slot
    variable pitch
    set twins [dict get $arranged twins]
    set net_twins [dict get $arranged net_twins]
    set index_of [dict create]
    set index 0
    foreach item $items {
        if {$index < $pin_count} {
            dict set index_of [lindex [dict get $item terminals] 0] $index
        } else {
            dict set index_of [list [dict get $item net] [dict get $item lower] [dict get $item lower_part] \
                [dict get $item upper] [dict get $item upper_part]] $index
        }
        incr index
    }
    set index 0
    foreach item $items {
        set other ""
        if {$index < $pin_count} {
            lassign [lindex [dict get $item terminals] 0] instance side
            set channel [dict get $item channel]
            if {[dict exists $twins $instance] && [dict get $placed $instance flipped] == 0
                    && [dict get $placed [dict get $twins $instance] flipped] == 1} {
                set key [list [dict get $twins $instance] $side]
                if {[dict exists $index_of $key]} {
                    set other [dict get $index_of $key]
                }
            }
        } else {
            set net [dict get $item net]
            set image [komlayout::twin_net $net_twins $net]
            set key [list $image [dict get $item lower] [komlayout::mirror_part [dict get $item lower_part]] \
                [dict get $item upper] [komlayout::mirror_part [dict get $item upper_part]]]
            set channel [expr {[dict exists $axes [dict get $item lower]] ? [dict get $item lower] : [dict get $item upper]}]
            if {$image ne $net && [dict exists $index_of $key]} {
                set other [dict get $index_of $key]
            }
        }
        if {$other ne "" && [dict exists $axes $channel]} {
            set turn [expr {(2 * [dict get $axes $channel] - 2 * $first_slot) / $pitch}]
            lset items $index [dict replace $item twin $other turn $turn]
            lset items $other [dict replace [lindex $items $other] twin $index turn $turn]
        }
        incr index
    }
    return $items
}

# Pad a column span to the shortest legal metal3 column
proc komlayout::column_span {from to} {
    variable column_pad
    variable column_length
    set low [expr {min($from, $to) - $column_pad}]
    set high [expr {max($from, $to) + $column_pad}]
    set short [expr {$column_length - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - ($short + 1) / 2}]
        set high [expr {$high + ($short + 1) / 2}]
    }
    return [list $low $high]
}

# Order slots by their distance from a point
proc komlayout::slots_near {slots x} {
    set order {}
    foreach slot $slots {
        lappend order [list [expr {abs([komlayout::slot_x $slot] - $x)}] $slot]
    }
    return [lmap entry [lsort -integer -index 0 [lsort -integer -index 1 $order]] {lindex $entry 1}]
}

# Place and route, widening then narrowing columns
proc komlayout::plan {rows netlist shapes arranged options} {
    variable attempts
    variable shrink_tries
    foreach net [dict get $options -quiet] {
        if {$net ni [komlayout::net_names $netlist]} {
            error "quiet net $net is not in the netlist"
        }
    }
    foreach net [dict get $options -shared] {
        if {$net ni [komlayout::net_names $netlist]} {
            error "shared net $net is not in the netlist"
        }
        if {[komlayout::twin_net [dict get $arranged net_twins] $net] ne $net} {
            error "shared net $net has a twin, [komlayout::twin_net [dict get $arranged net_twins] $net]"
        }
    }
    set padding [dict create]
    foreach id [dict keys [dict get $arranged columns]] {
        dict set padding $id 0
    }

    # Widen until every column finds a slot
    set plan ""
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        lassign [komlayout::route_once $rows $netlist $shapes $arranged $options $padding] status result
        if {$status eq "ok"} {
            set plan $result
            break
        }
        foreach id $result {
            dict incr padding $id
        }
    }
    if {$plan eq ""} {
        error "no column arrangement found after $attempts passes"
    }

    # Take back unneeded padding
    set tries 0
    set taken 0
    foreach id [lsort -integer [dict keys $padding]] {
        set group [list $id]
        if {[dict exists $arranged columns $id twin]} {
            set twin [dict get $arranged columns $id twin]
            if {$twin < $id} {
                continue
            }
            lappend group $twin
        }
        while {[tcl::mathfunc::max {*}[lmap member $group {dict get $padding $member}]] > 0 && $tries < $shrink_tries} {
            incr tries
            set trial $padding
            foreach member $group {
                dict set trial $member [expr {max(0, [dict get $trial $member] - 1)}]
            }
            lassign [komlayout::route_once $rows $netlist $shapes $arranged $options $trial] status result
            if {$status ne "ok"} {
                break
            }
            set padding $trial
            set plan $result
            incr taken
        }
    }
    set pins [llength [dict get $plan pins]]
    set risers [llength [dict get $plan risers]]
    set wire [lindex [komlayout::wire_length $plan [dict get $options -supply] [dict get $options -ground] \
        [dict get $options -weights]] 0]
    komlayout::say "placed and routed after $attempt pass(es) and $tries narrowing tries, $taken pitches taken back: $pins columns, [llength [dict get $plan jogs]] jogs, $risers risers, [dict get $plan tracks] tracks, width [komlayout::microns_text [dict get $plan width]] um, [komlayout::microns_text $wire] um of wire"
    dict for {channel axis} [dict get $plan axes] {
        komlayout::say "channel $channel mirrored about x = [komlayout::microns_text $axis] um"
    }
    return $plan
}

# Place and route once
proc komlayout::route_once {rows netlist shapes arranged options padding} {
    variable side_room
    variable pitch
    variable pad_half
    variable rail_height
    variable stack_half
    variable spine_width
    variable far_away
    set supply [dict get $options -supply]
    set ground [dict get $options -ground]
    set weights [dict get $options -weights]
    set quiet [dict get $options -quiet]
    set net_twins [dict get $arranged net_twins]
    lassign [komlayout::place_columns $rows $arranged $shapes $netlist $padding] placed_rows placed axes
    lassign [komlayout::collect_pins $placed_rows $placed $netlist $shapes] pins placed
    set pins [komlayout::split_parts $pins $axes $net_twins $supply $ground [dict get $options -split]]
    set pins [komlayout::find_ties $pins $placed_rows $supply $ground]
    set pins [komlayout::find_links $pins $placed $arranged $supply $ground]
    set routed [lmap pin $pins {expr {[dict get $pin tie] eq "" && [dict get $pin link] eq "" ? $pin : [continue]}}]
    set shared [dict get $options -shared]
    lassign [komlayout::net_segments $routed $weights $quiet $shared $supply $ground $net_twins $axes] segments risers
    lassign [komlayout::pack_tracks $segments [expr {[llength $placed_rows] + 1}] $net_twins $axes] counts tracks

    # Find the tracks of crossing pairs in each mirrored channel
    set crossed [dict create]
    dict for {key track} $tracks {
        lassign $key net channel part
        set image [list [komlayout::twin_net $net_twins $net] $channel [komlayout::mirror_part $part]]
        if {[dict exists $axes $channel] && $image ne $key && [dict exists $tracks $image]
                && [dict get $tracks $image] != $track} {
            dict lappend crossed $channel $track
        }
    }
    lassign [komlayout::stack $placed_rows $counts] placed_rows bases heights total

    # Find terminal and track heights
    set items {}
    foreach pin $pins {
        set ends {}
        foreach terminal [dict get $pin terminals] {
            lassign $terminal instance side
            set row [lindex $placed_rows [dict get $placed $instance row]]
            set half [dict get $shapes $instance half]
            switch $side {
                gate {lappend ends [komlayout::gate_level $row $half]}
                far {lappend ends [expr {([tcl::mathop::+ {*}[komlayout::far_bar $row $half]]) / 2}]}
                near {lappend ends [expr {([tcl::mathop::+ {*}[komlayout::near_bar $row $half]]) / 2}]}
            }
        }
        if {[dict get $pin tie] ne ""} {
            lappend ends [expr {([tcl::mathop::+ {*}[komlayout::row_span [lindex $placed_rows [dict get $pin tie]] 0 $rail_height]]) / 2}]
        }
        set key [list [dict get $pin net] [dict get $pin channel] [dict get $pin part]]
        set span $ends
        set centre [expr {([tcl::mathop::+ {*}$ends]) / [llength $ends]}]
        set track_y ""

        # Reach the jog or the track
        if {[dict get $pin link] ne ""} {
            set channel [dict get $pin channel]
            set jog [expr {[lindex $bases $channel] + [lindex $heights $channel] / 2}]
            lappend span $jog
            dict set pin jog_y $jog
        }
        if {[dict exists $tracks $key]} {
            set track_y [komlayout::track_centre $bases [dict get $pin channel] [dict get $tracks $key]]
            lappend span $track_y
            set segment [dict get $segments $key]
            set centre [expr {([dict get $segment low] + [dict get $segment high]) / 2}]
        }

        # Reach the twin net's track too in a mirrored channel, so a crossing pair's columns stay mirror images
        set twin_key [list [komlayout::twin_net $net_twins [dict get $pin net]] [dict get $pin channel] \
            [komlayout::mirror_part [dict get $pin part]]]
        if {[dict exists $axes [dict get $pin channel]] && [dict exists $tracks $twin_key]} {
            lappend span [komlayout::track_centre $bases [dict get $pin channel] [dict get $tracks $twin_key]]
        }

        # Run a shared net's columns across every crossing pair, so both nets of a pair pass them alike
        if {[dict get $pin net] in $shared && [dict exists $crossed [dict get $pin channel]]} {
            foreach track [dict get $crossed [dict get $pin channel]] {
                lappend span [komlayout::track_centre $bases [dict get $pin channel] $track]
            }
        }
        if {[dict get $pin net] eq $ground} {
            set centre 0
        } elseif {[dict get $pin net] eq $supply} {
            set centre $far_away
        }

        # Run gate and far terminals on metal1
        set layer [expr {[dict get $pin tie] eq "" ? "metal1" : "metal3"}]
        foreach terminal [dict get $pin terminals] {
            if {[lindex $terminal 1] eq "near"} {
                set layer metal3
            }
        }
        if {$layer eq "metal1"} {
            set low [expr {[tcl::mathfunc::min {*}$span] - $pad_half}]
            set high [expr {[tcl::mathfunc::max {*}$span] + $pad_half}]
        } else {
            lassign [komlayout::column_span [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]] low high
        }
        dict set pin layer $layer
        dict set pin ends $ends
        dict set pin track_y $track_y
        dict set pin quiet [expr {[dict get $pin net] in $quiet}]
        dict set pin low $low
        dict set pin high $high
        dict set pin slots [komlayout::slots_near [dict get $pin slots] $centre]
        lappend items $pin
    }
    set pin_count [llength $items]
    foreach riser $risers {
        set net [dict get $riser net]
        set from [komlayout::track_centre $bases [dict get $riser lower] \
            [dict get $tracks [list $net [dict get $riser lower] [dict get $riser lower_part]]]]
        set to [komlayout::track_centre $bases [dict get $riser upper] \
            [dict get $tracks [list $net [dict get $riser upper] [dict get $riser upper_part]]]]
        set reach [list $from $to]

        # Reach the twin net's tracks in both channels, so twin risers are the same length
        foreach side {lower upper} {
            set channel [dict get $riser $side]
            set twin_key [list [komlayout::twin_net $net_twins $net] $channel \
                [komlayout::mirror_part [dict get $riser ${side}_part]]]
            if {[dict exists $axes $channel] && [dict exists $tracks $twin_key]} {
                lappend reach [komlayout::track_centre $bases $channel [dict get $tracks $twin_key]]
            }
        }
        lassign [dict get $riser zone] zone_low zone_high
        set slots {}
        set first [expr {max(0, int(ceil(double($zone_low - [komlayout::slot_x 0]) / $pitch)))}]
        set last [expr {int(floor(double($zone_high - [komlayout::slot_x 0]) / $pitch))}]
        for {set slot $first} {$slot <= $last} {incr slot} {
            lappend slots $slot
        }
        if {[llength $slots] == 0} {
            error "riser of net $net between channels [dict get $riser lower] and [dict get $riser upper] has no slot between x = [komlayout::microns_text $zone_low] um and [komlayout::microns_text $zone_high] um"
        }
        lassign [komlayout::column_span [tcl::mathfunc::min {*}$reach] [tcl::mathfunc::max {*}$reach]] low high
        dict set riser from $from
        dict set riser to $to
        dict set riser quiet [expr {$net in $quiet}]
        dict set riser layer metal3
        dict set riser low $low
        dict set riser high $high
        dict set riser slots [komlayout::slots_near $slots [expr {($zone_low + $zone_high) / 2}]]
        lappend items $riser
    }

    set items [komlayout::link_twins $items $pin_count $arranged $axes $placed]
    lassign [komlayout::assign_columns $items] status result
    if {$status eq "ok"} {

        # Pair the ends of each jog
        set links [dict create]
        foreach item [lrange $result 0 $pin_count-1] {
            if {[dict get $item link] ne ""} {
                dict lappend links [dict get $item net] [list [komlayout::slot_x [dict get $item slot]] [dict get $item jog_y]]
            }
        }
        set jogs {}
        dict for {net ends} $links {
            lassign $ends first second
            lappend jogs [dict create net $net y [lindex $first 1] \
                low [expr {min([lindex $first 0], [lindex $second 0])}] high [expr {max([lindex $first 0], [lindex $second 0])}]]
        }

        # Measure the width
        set end 0
        foreach row $placed_rows {
            set end [expr {max($end, [dict get $row end])}]
        }
        foreach item $result {
            set end [expr {max($end, [komlayout::slot_x [dict get $item slot]] + $stack_half)}]
        }
        set width [expr {$end + 40 + $spine_width + $side_room}]

        # Centre the cell on the mirror line, so the rails, taps and spines are symmetric too
        foreach axis [lsort -unique [dict values $axes]] {
            set width [expr {max($width, 2 * $axis)}]
        }
        return [list ok [dict create rows $placed_rows placed $placed pins [lrange $result 0 $pin_count-1] \
            risers [lrange $result $pin_count end] jogs $jogs bases $bases heights $heights height $total width $width \
            axes $axes tracks [tcl::mathop::+ {*}$counts]]]
    }

    # Widen the column whose terminal found no slot, or the columns under a blocked riser
    if {$result < $pin_count} {
        set id [dict get $placed [dict get [lindex $items $result] instance] column]
        set widened [list $id]
        if {[dict exists $arranged columns $id twin]} {
            lappend widened [dict get $arranged columns $id twin]
        }
        return [list widen $widened]
    }
    set zone [dict get [lindex $items $result] zone]
    set middle [expr {([lindex $zone 0] + [lindex $zone 1]) / 2}]
    set widened {}
    dict for {instance place} $placed {
        set id [dict get $place column]
        if {[dict get $place start] <= $middle && $middle < [dict get $place finish] && $id ni $widened} {
            lappend widened $id
        }
    }
    if {[llength $widened] == 0} {
        error "riser of net [dict get [lindex $items $result] net] found no column"
    }
    return [list widen $widened]
}

# Sum a plan's wire, plain and weighted
proc komlayout::wire_length {plan supply ground weights} {
    variable track_end
    set length 0
    set weighted 0.0
    set spans [dict create]
    foreach item [concat [dict get $plan pins] [dict get $plan risers]] {
        set net [dict get $item net]
        set weight [expr {[dict exists $weights $net] ? [dict get $weights $net] : 1.0}]
        set part [expr {[dict get $item high] - [dict get $item low]}]
        incr length $part
        set weighted [expr {$weighted + $weight * $part}]
        set x [komlayout::slot_x [dict get $item slot]]
        set ends {}
        if {[dict exists $item track_y]} {
            if {[dict get $item track_y] ne ""} {
                lappend ends [list [dict get $item net] [dict get $item part] [dict get $item track_y]]
            }
        } else {
            lappend ends [list [dict get $item net] [dict get $item lower_part] [dict get $item from]] \
                [list [dict get $item net] [dict get $item upper_part] [dict get $item to]]
        }
        foreach key $ends {
            if {[lindex $key 0] in [list $supply $ground]} {
                continue
            }
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] low high
                dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $key [list $x $x]
            }
        }
    }
    dict for {key span} $spans {
        set net [lindex $key 0]
        set weight [expr {[dict exists $weights $net] ? [dict get $weights $net] : 1.0}]
        set part [expr {[lindex $span 1] - [lindex $span 0] + 2 * $track_end}]
        incr length $part
        set weighted [expr {$weighted + $weight * $part}]
    }
    foreach jog [dict get $plan jogs] {
        set net [dict get $jog net]
        set weight [expr {[dict exists $weights $net] ? [dict get $weights $net] : 1.0}]
        set part [expr {[dict get $jog high] - [dict get $jog low]}]
        incr length $part
        set weighted [expr {$weighted + $weight * $part}]
    }
    return [list $length $weighted]
}

# Format internal units as microns
proc komlayout::microns_text {value} {
    return [format %.2f [expr {$value / 200.0}]]
}
