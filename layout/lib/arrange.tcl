# Device order within rows

namespace eval komlayout {
    variable random_state 1
    variable cooling 0.85
    variable polish_sweeps 8
}

# Draw a pseudo-random integer below a limit
proc komlayout::random {limit} {
    variable random_state
    set random_state [expr {($random_state * 1103515245 + 12345) & 0x7fffffff}]
    return [expr {($random_state >> 7) % $limit}]
}

# Swap two randomly drawn items of a list
proc komlayout::swap_random {items} {
    set i [komlayout::random [llength $items]]
    set j [komlayout::random [llength $items]]
    set item [lindex $items $i]
    lset items $i [lindex $items $j]
    lset items $j $item
    return $items
}

# Move a randomly drawn item of one list to a random place in another
proc komlayout::move_random {source target} {
    set i [komlayout::random [llength $source]]
    set item [lindex $source $i]
    set source [lreplace $source $i $i]
    set target [linsert $target [komlayout::random [expr {[llength $target] + 1}]] $item]
    return [list $source $target]
}

# Draw a pseudo-random fraction
proc komlayout::random_fraction {} {
    return [expr {[komlayout::random 16777216] / 16777216.0}]
}

# Split a device's diffusion terminals into the rail side and the far side
proc komlayout::terminals {device rail} {
    set drain [dict get $device d]
    set source [dict get $device s]
    if {$drain eq $rail && $source ne $rail} {
        return [list $drain $source 0]
    }
    return [list $source $drain 1]
}

# List the terminals of a device that need a column
proc komlayout::device_pins {device rail} {
    lassign [komlayout::terminals $device $rail] near far
    set pins [list [list gate [dict get $device g]]]
    if {$far ne $rail} {
        lappend pins [list far $far]
    }
    if {$near ne $rail} {
        lappend pins [list near $near]
    }
    return $pins
}

# Group the rows that face each channel, lower row first
proc komlayout::row_groups {rows} {
    set groups [dict create]
    set index 0
    foreach row $rows {
        dict lappend groups [dict get $row channel] $index
        incr index
    }
    return [lsort -integer -stride 2 -index 0 $groups]
}

# Map each placed device to its row index
proc komlayout::row_index {rows} {
    set row_of [dict create]
    set index 0
    foreach row $rows {
        foreach instance [dict get $row devices] {
            dict set row_of $instance $index
        }
        incr index
    }
    return $row_of
}

# Read the twin pairs and check that each pair shares a row
proc komlayout::twin_map {pairs netlist rows} {
    set names [dict keys [dict get $netlist devices]]
    set row_of [komlayout::row_index $rows]
    if {[llength $pairs] % 2} {
        error "twin list {$pairs} has an odd number of names"
    }
    set twins [dict create]
    foreach {first second} $pairs {
        set left [komlayout::lookup_name $names $first]
        set right [komlayout::lookup_name $names $second]
        foreach word [list $first $second] instance [list $left $right] {
            if {$instance eq ""} {
                error "twin list names $word, which is not in the netlist"
            }
            if {[dict exists $twins $instance]} {
                error "twin list names $instance twice"
            }
        }
        if {[dict get $row_of $left] != [dict get $row_of $right]} {
            error "twins $left and $right are placed in different rows"
        }
        foreach key {model w l nf} {
            if {[dict get $netlist devices $left $key] ne [dict get $netlist devices $right $key]} {
                error "twins $left and $right differ in [string toupper $key]"
            }
        }
        dict set twins $left $right
        dict set twins $right $left
    }
    return $twins
}

# Read the image pairs, devices placed as mirror images although their terminals differ
#
# The outputs of the two devices become twin nets. A device's output is its
# diffusion net off the rails, and for a pass device, with both diffusions off
# the rails, the one of the two that its image does not carry. A pair shares a
# row and matches in model and size, as twins do.
proc komlayout::image_map {pairs netlist rows twins supply ground} {
    set devices [dict get $netlist devices]
    set names [dict keys $devices]
    set row_of [komlayout::row_index $rows]
    if {[llength $pairs] % 2} {
        error "image list {$pairs} has an odd number of names"
    }
    set images [dict create]
    set outputs [dict create]
    set nets [dict create]
    foreach {first second} $pairs {
        set left [komlayout::lookup_name $names $first]
        set right [komlayout::lookup_name $names $second]
        foreach word [list $first $second] instance [list $left $right] {
            if {$instance eq ""} {
                error "image list names $word, which is not in the netlist"
            }
            if {[dict exists $images $instance] || [dict exists $twins $instance]} {
                error "image list names $instance, which is already a twin or an image"
            }
        }
        if {$left eq $right} {
            error "image list pairs $left with itself"
        }
        if {[dict get $row_of $left] != [dict get $row_of $right]} {
            error "images $left and $right are placed in different rows"
        }
        foreach key {model w l nf} {
            if {[dict get $devices $left $key] ne [dict get $devices $right $key]} {
                error "images $left and $right differ in [string toupper $key]"
            }
        }

        # Pair the outputs
        foreach instance [list $left $right] image [list $right $left] {
            set found [lsort -unique [lmap key {d s} {
                set net [dict get $devices $instance $key]
                expr {$net in [list $supply $ground] ? [continue] : $net}
            }]]
            if {[llength $found] > 1} {
                set carried [lmap key {d g s} {dict get $devices $image $key}]
                set found [lmap net $found {expr {$net in $carried ? [continue] : $net}}]
            }
            if {[llength $found] != 1} {
                error "image $instance has no single output beside $image: {$found}"
            }
            dict set outputs $instance [lindex $found 0]
        }
        foreach {net image} [list [dict get $outputs $left] [dict get $outputs $right] [dict get $outputs $right] [dict get $outputs $left]] {
            if {[dict exists $nets $net] && [dict get $nets $net] ne $image} {
                error "image pairs make net $net the twin of both [dict get $nets $net] and $image"
            }
            dict set nets $net $image
        }
        dict set images $left $right
        dict set images $right $left
    }
    return [dict create devices $images outputs $outputs nets $nets]
}

# Turn the pass devices of image pairs so that each output leaves on its image's side
#
# A device with neither diffusion on the rail can take either end as its near
# terminal, so its drain and source are swapped where that puts its output on
# the side of its image's output, or on the far side when both are pass
# devices. The layout draws no drain or source, so nothing else changes.
proc komlayout::turn_images {netlist rows pairs supply ground} {
    set images [komlayout::image_map $pairs $netlist $rows {} $supply $ground]
    set rail_of [dict create]
    foreach row $rows {
        foreach instance [dict get $row devices] {
            dict set rail_of $instance [dict get $row net]
        }
    }
    set devices [dict get $netlist devices]
    set turned $devices
    dict for {instance image} [dict get $images devices] {
        set device [dict get $devices $instance]
        set rail [dict get $rail_of $instance]
        set net [dict get $images outputs $instance]
        if {[dict get $device d] eq $rail || [dict get $device s] eq $rail || $net ni [list [dict get $device d] [dict get $device s]]} {
            continue
        }
        set other [dict get $devices $image]
        set other_rail [dict get $rail_of $image]
        set other_net [dict get $images outputs $image]
        set side far
        if {[dict get $other d] eq $other_rail || [dict get $other s] eq $other_rail} {
            lassign [komlayout::terminals $other $other_rail] near far
            if {$far eq $other_net} {
                set side far
            } elseif {$near eq $other_net} {
                set side near
            } else {
                continue
            }
        }

        # Put the output on the source for the near side, on the drain for the far side
        set rest [expr {[dict get $device d] eq $net ? [dict get $device s] : [dict get $device d]}]
        if {$side eq "far"} {
            dict set turned $instance [dict replace $device d $net s $rest]
        } else {
            dict set turned $instance [dict replace $device d $rest s $net]
        }
    }
    dict set netlist devices $turned
    return $netlist
}

# Map each net to its twin through the terminals of twin devices, starting from given pairs
proc komlayout::net_twins {twins netlist {map {}}} {
    dict for {first second} $twins {
        foreach key {d g s b} {
            set net [dict get $netlist devices $first $key]
            set image [dict get $netlist devices $second $key]
            if {[dict exists $map $net] && [dict get $map $net] ne $image} {
                error "net $net is the twin of both [dict get $map $net] and $image"
            }
            dict set map $net $image
        }
    }
    dict for {net image} $map {
        if {[dict get $map $image] ne $net} {
            error "net $net maps to $image, which maps to [dict get $map $image]"
        }
    }
    return $map
}

# Look up a net's twin, the net itself when it has none
proc komlayout::twin_net {net_twins net} {
    return [expr {[dict exists $net_twins $net] ? [dict get $net_twins $net] : $net}]
}

# Give each device on a clustered net its half: 1 left, -1 right
proc komlayout::cluster_sides {clusters netlist net_twins} {
    if {[llength $clusters] % 2} {
        error "cluster list {$clusters} has an odd number of nets"
    }
    set nets [komlayout::net_names $netlist]
    set sides [dict create]
    foreach {left right} $clusters {
        foreach net [list $left $right] {
            if {$net ni $nets} {
                error "cluster net $net is not in the netlist"
            }
        }
        if {![dict exists $net_twins $left] || [dict get $net_twins $left] ne $right} {
            error "cluster nets $left and $right are not twins"
        }
        dict for {instance device} [dict get $netlist devices] {
            set touched [lmap key {d g s} {dict get $device $key}]
            foreach net [list $left $right] side {1 -1} {
                if {$net ni $touched} {
                    continue
                }
                if {[dict exists $sides $instance] && [dict get $sides $instance] != $side} {
                    error "device $instance touches both halves of the cluster pair $left $right"
                }
                dict set sides $instance $side
            }
        }
    }
    return $sides
}

# Read a device's half, 0 when it may go either way
proc komlayout::side_of {sides instance} {
    return [expr {[dict exists $sides $instance] ? [dict get $sides $instance] : 0}]
}

# Score how much two facing devices gain from sharing a column
proc komlayout::pair_score {upper lower upper_rail lower_rail supply ground} {
    set score 0
    set gate [dict get $upper g]
    if {$gate eq [dict get $lower g] && $gate ni [list $supply $ground]} {
        incr score 4
    }
    set upper_nets [lrange [komlayout::terminals $upper $upper_rail] 0 1]
    set lower_nets [lrange [komlayout::terminals $lower $lower_rail] 0 1]
    foreach net [lsort -unique $upper_nets] {
        if {$net ni [list $supply $ground] && $net in $lower_nets} {
            incr score 2
        }
    }
    return $score
}

# Stack facing devices into shared columns, twins with twins
#
# Devices listed in solo keep a column each.
proc komlayout::pair_columns {rows groups netlist twins sides supply ground {solo {}}} {
    set devices [dict get $netlist devices]
    set columns [dict create]
    set id 0
    dict for {channel members} $groups {
        if {[llength $members] == 1} {
            foreach instance [dict get [lindex $rows $members] devices] {
                dict set columns $id [dict create channel $channel members [list $instance]]
                incr id
            }
            continue
        }
        lassign $members lower_index upper_index
        set lower_row [lindex $rows $lower_index]
        set upper_row [lindex $rows $upper_index]

        # Rank candidate pairs by score, then by row order
        set candidates {}
        set lower_rank 0
        foreach lower [dict get $lower_row devices] {
            set upper_rank 0
            foreach upper [dict get $upper_row devices] {
                set score [komlayout::pair_score [dict get $devices $upper] [dict get $devices $lower] \
                    [dict get $upper_row net] [dict get $lower_row net] $supply $ground]
                if {$score > 0 && $lower ni $solo && $upper ni $solo && [dict exists $twins $lower] == [dict exists $twins $upper]
                        && [komlayout::side_of $sides $lower] * [komlayout::side_of $sides $upper] >= 0} {
                    lappend candidates [list $score $lower_rank $upper_rank $lower $upper]
                }
                incr upper_rank
            }
            incr lower_rank
        }
        set candidates [lsort -integer -decreasing -index 0 \
            [lsort -integer -index 2 [lsort -integer -index 1 $candidates]]]

        # Match greedily, taking each twin pair's mirror with it
        set partner [dict create]
        foreach candidate $candidates {
            lassign $candidate score - - lower upper
            if {[dict exists $partner $lower] || [dict exists $partner $upper]} {
                continue
            }
            if {[dict exists $twins $lower]} {
                set mirror_lower [dict get $twins $lower]
                set mirror_upper [dict get $twins $upper]
                if {[dict exists $partner $mirror_lower] || [dict exists $partner $mirror_upper]} {
                    continue
                }
                dict set partner $mirror_lower $mirror_upper
                dict set partner $mirror_upper $mirror_lower
            }
            dict set partner $lower $upper
            dict set partner $upper $lower
        }

        # Emit columns in the lower row's order, then the unmatched upper devices
        foreach lower [dict get $lower_row devices] {
            set upper [expr {[dict exists $partner $lower] ? [dict get $partner $lower] : ""}]
            dict set columns $id [dict create channel $channel members [list $lower $upper]]
            incr id
        }
        foreach upper [dict get $upper_row devices] {
            if {![dict exists $partner $upper]} {
                dict set columns $id [dict create channel $channel members [list "" $upper]]
                incr id
            }
        }
    }

    # Link each column to its mirror image and give it its members' half
    set owner [dict create]
    dict for {id column} $columns {
        dict set owner [dict get $column members] $id
        set side 0
        foreach instance [dict get $column members] {
            if {$instance ne ""} {
                set side [expr {$side + [komlayout::side_of $sides $instance]}]
            }
        }
        dict set columns $id side [expr {$side > 0 ? 1 : ($side < 0 ? -1 : 0)}]
    }
    dict for {id column} $columns {
        set mirrored [lmap instance [dict get $column members] {
            expr {$instance eq "" ? "" : ([dict exists $twins $instance] ? [dict get $twins $instance] : "-")}
        }]
        if {"-" ni $mirrored && [dict exists $owner $mirrored] && [dict get $owner $mirrored] != $id} {
            dict set columns $id twin [dict get $owner $mirrored]
        }
    }
    return $columns
}

# Estimate the width of every column
proc komlayout::column_widths {columns shapes rows netlist} {
    variable device_margin
    variable side_margin
    variable pitch
    set widths {}
    dict for {id column} $columns {
        set width 0
        foreach instance [dict get $column members] {
            if {$instance eq ""} {
                continue
            }
            set strips [dict get $shapes $instance strips]
            set margin [expr {[dict get $shapes $instance both] ? $side_margin : $device_margin}]
            set body [expr {$margin + [lindex $strips end 2] - [lindex $strips 0 0] + $device_margin}]
            set width [expr {max($width, $body, [komlayout::mirror_need $columns $id $rows $netlist] * $pitch)}]
        }
        lappend widths $width
    }
    return $widths
}

# Count the slots a column needs, and its mirror image's where that needs more
proc komlayout::mirror_need {columns id rows netlist} {
    set column [dict get $columns $id]
    set need [komlayout::column_need $column $rows $netlist]
    if {[dict exists $column twin]} {
        set need [expr {max($need, [komlayout::column_need [dict get $columns [dict get $column twin]] $rows $netlist])}]
    }
    return $need
}

# Count the slots a column needs at least
proc komlayout::column_need {column rows netlist} {
    set need 1
    foreach instance [dict get $column members] {
        if {$instance eq ""} {
            continue
        }
        foreach row $rows {
            if {$instance in [dict get $row devices]} {
                set device [dict get $netlist devices $instance]
                set need [expr {max($need, [llength [komlayout::device_pins $device [dict get $row net]]])}]
            }
        }
    }
    return $need
}

# Collect each net's columns by channel for the cost
proc komlayout::net_entries {columns rows netlist weights supply ground} {
    set devices [dict get $netlist devices]
    set rail_of [dict create]
    foreach row $rows {
        foreach instance [dict get $row devices] {
            dict set rail_of $instance [dict get $row net]
        }
    }
    set parts [dict create]
    dict for {id column} $columns {
        set channel [dict get $column channel]
        foreach instance [dict get $column members] {
            if {$instance eq ""} {
                continue
            }
            foreach pin [komlayout::device_pins [dict get $devices $instance] [dict get $rail_of $instance]] {
                dict set parts [lindex $pin 1] $channel $id 1
            }
        }
    }
    set entries {}
    dict for {net channels} $parts {
        set weight [expr {[dict exists $weights $net] ? [dict get $weights $net] : 1.0}]
        set spine [expr {$net eq $ground ? "left" : ($net eq $supply ? "right" : "")}]
        lappend entries [list $weight $spine [lmap {channel ids} $channels {dict keys $ids}] [dict keys $channels]]
    }
    return $entries
}

# Weigh the columns that cross each channel, for the cost of one more track
proc komlayout::crossing_weights {entries} {
    variable track_pitch
    set crossing [dict create]
    foreach entry $entries {
        lassign $entry weight spine parts channels
        foreach ids $parts channel $channels {
            set sum [expr {[dict exists $crossing $channel] ? [dict get $crossing $channel] : 0.0}]
            dict set crossing $channel [expr {$sum + $weight * [llength $ids] * $track_pitch}]
        }
    }
    return $crossing
}

# Lay out a group's columns from its state
proc komlayout::group_sequence {group columns} {
    set free [dict get $group free]
    set cut [dict get $group cut]
    set half [komlayout::inner_half $group]
    set right [lmap id $half {dict get $columns $id twin}]
    return [concat [lrange $free 0 [expr {$cut - 1}]] [lreverse $half] [dict get $group centre] \
        $right [lrange $free $cut end]]
}

# List a group's left half from the centre out, the fixed block first
proc komlayout::inner_half {group} {
    return [concat [dict get $group block] [dict get $group half]]
}

# Weigh an arrangement by the spans of its nets
proc komlayout::arrangement_cost {state context} {
    set widths [dict get $context widths]
    set columns [dict get $context columns]
    set x [dict get $context blank]
    set end 0
    dict for {channel group} $state {
        set cursor 0.0
        foreach id [komlayout::group_sequence $group $columns] {
            set width [lindex $widths $id]
            lset x $id [expr {$cursor + $width / 2.0}]
            set cursor [expr {$cursor + $width}]
        }
        set end [expr {max($end, $cursor)}]
    }
    set cost 0.0
    set events [dict create]
    foreach entry [dict get $context nets] {
        lassign $entry weight spine parts channels
        set lows {}
        set highs {}
        foreach ids $parts channel $channels {
            set low Inf
            set high -Inf
            foreach id $ids {
                set value [lindex $x $id]
                if {$value < $low} {set low $value}
                if {$value > $high} {set high $value}
            }
            if {$spine eq "left"} {
                set low 0.0
            } elseif {$spine eq "right"} {
                set high $end
            }
            set cost [expr {$cost + $weight * ($high - $low)}]
            lappend lows $low
            lappend highs $high
            if {[llength $ids] > 1 || [llength $parts] > 1 || $spine ne ""} {
                dict lappend events $channel [list [expr {$low - 100}] 1] [list [expr {$high + 100}] -1]
            }
        }
        if {[llength $parts] > 1} {
            set gap [expr {[tcl::mathfunc::max {*}$lows] - [tcl::mathfunc::min {*}$highs]}]
            if {$gap > 0} {
                set cost [expr {$cost + $weight * $gap}]
            }
        }
    }

    # Charge each track a channel needs to every column that crosses it
    dict for {channel list} $events {
        set depth 0
        set peak 0
        foreach event [lsort -real -index 0 [lsort -integer -index 1 $list]] {
            incr depth [lindex $event 1]
            if {$depth > $peak} {
                set peak $depth
            }
        }
        set cost [expr {$cost + $peak * [dict get $context crossing $channel]}]
    }
    return $cost
}

# List the half's columns that may trade places with their twins
proc komlayout::flippable {group columns} {
    set indices {}
    set index 0
    foreach id [dict get $group half] {
        if {[dict get $columns $id side] == 0} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# List the moves that a group allows
proc komlayout::group_moves {group columns} {
    set moves {}
    set free [llength [dict get $group free]]
    set half [llength [dict get $group half]]
    set pinned [dict get $group pinned]
    if {$free >= 2} {
        lappend moves swap_free shift_free
    }
    if {$half >= 2} {
        lappend moves swap_half
    }
    if {[llength [dict get $group centre]] >= 2} {
        lappend moves swap_centre
    }
    if {[llength [komlayout::flippable $group $columns]]} {
        lappend moves flip_half
    }
    if {$half >= 1 && !$pinned} {
        lappend moves cut
        if {$free >= 1} {
            lappend moves to_centre
        }
        if {[llength [dict get $group centre]] >= 1} {
            lappend moves from_centre
        }
    }
    return $moves
}

# Make one random change to an arrangement
proc komlayout::mutate {state columns} {
    set channels {}
    dict for {channel group} $state {
        if {[llength [komlayout::group_moves $group $columns]]} {
            lappend channels $channel
        }
    }
    if {[llength $channels] == 0} {
        return $state
    }
    set channel [lindex $channels [komlayout::random [llength $channels]]]
    set group [dict get $state $channel]
    set moves [komlayout::group_moves $group $columns]
    set move [lindex $moves [komlayout::random [llength $moves]]]
    set free [dict get $group free]
    set half [dict get $group half]
    set centre [dict get $group centre]
    switch $move {
        swap_free {
            set free [komlayout::swap_random $free]
        }
        shift_free {
            set i [komlayout::random [llength $free]]
            set item [lindex $free $i]
            set free [lreplace $free $i $i]
            set free [linsert $free [komlayout::random [expr {[llength $free] + 1}]] $item]
        }
        swap_half {
            set half [komlayout::swap_random $half]
        }
        swap_centre {
            set centre [komlayout::swap_random $centre]
        }
        flip_half {
            set indices [komlayout::flippable $group $columns]
            set i [lindex $indices [komlayout::random [llength $indices]]]
            lset half $i [dict get $columns [lindex $half $i] twin]
        }
        cut {
            dict set group cut [komlayout::random [expr {[llength $free] + 1}]]
        }
        to_centre {
            lassign [komlayout::move_random $free $centre] free centre
        }
        from_centre {
            lassign [komlayout::move_random $centre $free] centre free
        }
    }
    dict set group cut [expr {min([dict get $group cut], [llength $free])}]
    dict set group free $free
    dict set group half $half
    dict set group centre $centre
    dict set state $channel $group
    return $state
}

# Try every swap and flip, keeping each that helps
proc komlayout::polish {state context} {
    variable polish_sweeps
    set columns [dict get $context columns]
    set cost [komlayout::arrangement_cost $state $context]
    for {set sweep 0} {$sweep < $polish_sweeps} {incr sweep} {
        set before $cost
        foreach channel [dict keys $state] {
            foreach key {free half centre} {
                set count [llength [dict get $state $channel $key]]
                for {set i 0} {$i < $count} {incr i} {
                    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                        set list [dict get $state $channel $key]
                        set item [lindex $list $i]
                        lset list $i [lindex $list $j]
                        lset list $j $item
                        set trial $state
                        dict set trial $channel $key $list
                        set value [komlayout::arrangement_cost $trial $context]
                        if {$value < $cost - 1e-9} {
                            set state $trial
                            set cost $value
                        }
                    }
                }
            }
            foreach i [komlayout::flippable [dict get $state $channel] $columns] {
                set list [dict get $state $channel half]
                lset list $i [dict get $columns [lindex $list $i] twin]
                set trial $state
                dict set trial $channel half $list
                set value [komlayout::arrangement_cost $trial $context]
                if {$value < $cost - 1e-9} {
                    set state $trial
                    set cost $value
                }
            }
        }
        if {$cost >= $before - 1e-9} {
            break
        }
    }
    return $state
}

# Order the columns of every group by annealing, then polish
proc komlayout::arrange {rows netlist shapes options} {
    variable random_state
    variable cooling
    set supply [dict get $options -supply]
    set ground [dict get $options -ground]
    set groups [komlayout::row_groups $rows]
    set centred [dict get $options -centre]
    set twins [komlayout::twin_map [dict get $options -twins] $netlist $rows]
    set images [komlayout::image_map [dict get $options -images] $netlist $rows $twins $supply $ground]
    set net_twins [komlayout::net_twins $twins $netlist [dict get $images nets]]
    set twins [dict merge $twins [dict get $images devices]]
    set sides [komlayout::cluster_sides [dict get $options -clusters] $netlist $net_twins]
    dict for {instance side} $sides {
        if {![dict exists $twins $instance]} {
            error "device $instance is on cluster net [lindex [dict get $options -clusters] [expr {$side > 0 ? 0 : 1}]] but has no twin"
        }
    }
    set block_names [dict get $options -block]
    set solo [concat $block_names [lmap name $block_names {dict get $twins $name}]]
    set columns [komlayout::pair_columns $rows $groups $netlist $twins $sides $supply $ground $solo]
    set weights [dict create]
    foreach {net weight} [dict get $options -weights] {
        if {$net ni [komlayout::net_names $netlist]} {
            error "weight given for net $net, which is not in the netlist"
        }
        dict set weights $net $weight
    }
    set widths [komlayout::column_widths $columns $shapes $rows $netlist]
    set entries [komlayout::net_entries $columns $rows $netlist $weights $supply $ground]
    set context [dict create columns $columns widths $widths blank [lrepeat [dict size $columns] 0.0] \
        nets $entries crossing [komlayout::crossing_weights $entries]]

    # Start from the row order, twins in a block in the middle, left clusters on the left
    set state [dict create]
    dict for {channel members} $groups {
        dict set state $channel [dict create free {} cut 0 half {} centre {} pinned 0 block {}]
    }
    dict for {id column} $columns {
        set channel [dict get $column channel]
        if {![dict exists $column twin]} {
            dict with state $channel {lappend free $id}
            continue
        }
        set twin [dict get $column twin]
        set side [dict get $column side]
        if {$side > 0 || ($side == 0 && $id < $twin)} {
            dict with state $channel {lappend half $id}
        }
        if {$side != 0 || $centred} {
            dict set state $channel pinned 1
        }
    }

    # Keep the other columns of a clustered or centred group on the centre line, so they load both halves alike
    dict for {channel group} $state {
        if {[dict get $group pinned]} {
            dict set state $channel centre [dict get $group free]
            dict set state $channel free {}
        } else {
            dict set state $channel cut [expr {[llength [dict get $group free]] / 2}]
        }
    }
    # Take the block's left half out of the moves, innermost next to the centre
    if {[llength $block_names]} {
        set owner [dict create]
        dict for {id column} $columns {
            foreach instance [dict get $column members] {
                if {$instance ne ""} {
                    dict set owner $instance $id
                }
            }
        }
        set ids [lmap instance $block_names {dict get $owner $instance}]
        set channel [dict get $columns [lindex $ids 0] channel]
        foreach id $ids {
            if {[dict get $columns $id channel] != $channel || ![dict exists $columns $id twin]} {
                error "the block's devices must share one channel and each have a twin"
            }
        }
        if {![dict get $state $channel pinned]} {
            error "the block's channel is not centred"
        }
        set taken [concat $ids [lmap id $ids {dict get $columns $id twin}]]
        dict set state $channel half [lmap id [dict get $state $channel half] {expr {$id in $taken ? [continue] : $id}}]
        dict set state $channel block [lreverse $ids]
    }
    set paired 0
    dict for {id column} $columns {
        if {"" ni [dict get $column members] && [llength [dict get $column members]] == 2} {
            incr paired
        }
    }
    komlayout::say "[dict size $columns] columns, $paired of them stacked pairs, [expr {[dict size $twins] / 2}] twin pairs ([expr {[dict size [dict get $images devices]] / 2}] of them images)"

    # Anneal from a fixed seed
    set random_state [dict get $options -seed]
    set cost [komlayout::arrangement_cost $state $context]
    set start $cost
    set total 0.0
    for {set sample 0} {$sample < 50} {incr sample} {
        set total [expr {$total + abs([komlayout::arrangement_cost [komlayout::mutate $state $columns] $context] - $cost)}]
    }
    set temperature [expr {max(1.0, $total / 50.0)}]
    set best $state
    set best_cost $cost
    set moves [expr {8 * [dict size $columns]}]
    set passes [dict get $options -passes]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        for {set move 0} {$move < $moves} {incr move} {
            set trial [komlayout::mutate $state $columns]
            set value [komlayout::arrangement_cost $trial $context]
            set delta [expr {$value - $cost}]
            if {$delta <= 0 || [komlayout::random_fraction] < exp(-$delta / $temperature)} {
                set state $trial
                set cost $value
                if {$cost < $best_cost} {
                    set best $state
                    set best_cost $cost
                }
            }
        }
        set temperature [expr {$temperature * $cooling}]
    }
    set best [komlayout::polish $best $context]
    set best_cost [komlayout::arrangement_cost $best $context]
    komlayout::say "arranged in $passes passes, weighted span [komlayout::microns_text $start] um to [komlayout::microns_text $best_cost] um"

    # Mark the mirrored half of each twin pair
    set flipped [dict create]
    set arrangement [dict create]
    set mirrors [dict create]
    dict for {channel group} $best {
        dict set arrangement $channel [komlayout::group_sequence $group $columns]
        foreach id [komlayout::inner_half $group] {
            foreach instance [dict get $columns [dict get $columns $id twin] members] {
                if {$instance ne ""} {
                    dict set flipped $instance 1
                }
            }
        }
        if {[llength [komlayout::inner_half $group]]} {
            set cut [dict get $group cut]
            dict set mirrors $channel [dict create left [lrange [dict get $group free] 0 [expr {$cut - 1}]] \
                half [lreverse [komlayout::inner_half $group]] centre [dict get $group centre] \
                right [lrange [dict get $group free] $cut end]]
        }
    }
    return [dict create columns $columns arrangement $arrangement flipped $flipped groups $groups \
        mirrors $mirrors twins $twins net_twins $net_twins]
}

# List every net of a netlist
proc komlayout::net_names {netlist} {
    set nets {}
    dict for {instance device} [dict get $netlist devices] {
        lappend nets {*}[lmap key {d g s b} {dict get $device $key}]
    }
    return [lsort -unique $nets]
}
