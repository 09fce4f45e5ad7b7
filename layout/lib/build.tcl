# Cell build entry

namespace eval komlayout {
    variable library [file dirname [file normalize [info script]]]
    variable cell_name ""

    # 1 January 1970, 00:00:00, as year since 1900, month, day, hour, minute, second
    variable gds_date {70 1 1 0 0 0}
}

foreach part {netlist devices place arrange route draw} {
    source [file join $komlayout::library $part.tcl]
}

# Print one progress line
proc komlayout::say {text} {
    variable cell_name
    puts stdout "layout $cell_name: $text"
    flush stdout
}

# Build one cell from its netlist, sizes and placement
proc komlayout::build {cell args} {
    variable cell_name $cell
    set options [dict create -supply VDD -ground VSS -sizes sizes \
        -gds build/gds/$cell.gds -magdir build/layout/$cell -drc 1 \
        -weights {} -twins {} -images {} -clusters {} -quiet {} -shared {} -seed 1 -passes 40 -restarts 1 -centre 0 -split 1 \
        -block {} -ring {}]
    foreach {key value} $args {
        if {![dict exists $options $key] && $key ni {-netlist -rows -ports}} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-netlist -rows -ports} {
        if {![dict exists $options $key]} {
            error "option $key is required"
        }
    }
    set supply [dict get $options -supply]
    set ground [dict get $options -ground]
    set ports [dict get $options -ports]
    set magdir [dict get $options -magdir]

    # Read and check inputs
    komlayout::say "reading [dict get $options -netlist] and [dict get $options -sizes]"
    set netlist [komlayout::read_inputs $cell [dict get $options -netlist] [dict get $options -sizes]]
    if {[lsort $ports] ne [lsort [dict get $netlist ports]]} {
        error "port list {$ports} differs from the netlist's {[dict get $netlist ports]}"
    }
    set spec [dict get $options -rows]
    # Split the block's devices and pair its halves as twins about the mirror line
    if {[llength [dict get $options -block]]} {
        lassign [komlayout::expand_block $netlist $spec [dict get $options -block]] netlist spec names
        set count [llength $names]
        set left {}
        for {set index 0} {$index < $count / 2} {incr index} {
            set first [lindex $names $index]
            set second [lindex $names end-$index]
            dict lappend options -twins $first $second
            lappend left $first
        }
        dict set options -block $left
        komlayout::say "common-centroid block: [join $names { }]"
    }
    set rows [komlayout::row_plan $spec $netlist $supply $ground]
    set ring [dict get $options -ring]
    variable reserves [dict create]
    variable side_room 0
    if {[llength $ring]} {
        lassign $ring lower upper
        if {[llength $ring] != 2 || $upper != $lower + 1 || [dict get [lindex $rows $lower] kind] ne "nmos"
                || [dict get [lindex $rows $upper] kind] ne "pmos" || [dict get [lindex $rows $lower] rail] ne "south"
                || [dict get [lindex $rows $upper] rail] ne "north"} {
            error "option -ring must name an NMOS row and the PMOS row above it that face one channel"
        }
        dict set reserves $upper [list [komlayout::ring_reserve] [komlayout::ring_reserve]]
        variable ring_side
        set side_room $ring_side
    }
    set netlist [komlayout::turn_images $netlist $rows [dict get $options -images] $supply $ground]
    komlayout::say "[dict size [dict get $netlist devices]] devices in [llength $rows] rows, sizes agree"

    # Generate device cells
    file mkdir $magdir [file dirname [dict get $options -gds]]
    foreach old [glob -nocomplain -directory $magdir *.mag] {
        file delete $old
    }
    units internal
    snap internal
    set shapes [dict create]
    foreach row $rows {
        set side [expr {[dict get $row rail] eq "south" ? "north" : "south"}]
        foreach instance [dict get $row devices] {
            set device [dict get $netlist devices $instance]
            dict set shapes $instance [komlayout::device_cell $instance $device $side $magdir]
        }
    }
    komlayout::say "generated [llength [lsort -unique [lmap {key value} $shapes {dict get $value cell}]]] device cells"

    # Route each seed, keep the least wire
    set restarts [dict get $options -restarts]
    if {![string is integer -strict $restarts] || $restarts < 1} {
        error "option -restarts must be a positive integer, not '$restarts'"
    }
    set best ""
    set failures {}
    for {set start 0} {$start < $restarts} {incr start} {
        set trial $options
        dict set trial -seed [expr {[dict get $options -seed] + $start}]
        set arranged [komlayout::arrange $rows $netlist $shapes $trial]
        set flipped $shapes
        dict for {instance -} [dict get $arranged flipped] {
            dict set flipped $instance [komlayout::mirror_shapes [dict get $shapes $instance]]
        }

        # Skip unroutable seeds while others remain
        if {[catch {komlayout::plan $rows $netlist $flipped $arranged $trial} plan]} {
            if {$restarts == 1} {
                error $plan $::errorInfo
            }
            komlayout::say "seed [dict get $trial -seed] failed: $plan"
            lappend failures "seed [dict get $trial -seed]: $plan"
            continue
        }
        lassign [komlayout::wire_length $plan $supply $ground [dict get $options -weights]] wire weighted
        if {$best eq "" || $weighted < $best} {
            lassign [list $weighted $wire $plan $flipped [dict get $trial -seed]] best kept_wire kept kept_shapes seed
        }
    }
    if {$best eq ""} {
        error "no seed gave a routed plan: [join $failures {; }]"
    }
    set plan $kept
    set shapes $kept_shapes
    if {$restarts > 1} {
        set last [expr {[dict get $options -seed] + $restarts - 1}]
        komlayout::say "kept seed $seed of seeds [dict get $options -seed] to $last, [komlayout::microns_text $kept_wire] um of wire, [komlayout::microns_text $best] um weighted"
    }

    # Draw the cell
    cellname create $cell
    load $cell -silent
    komlayout::draw_devices $plan $shapes
    komlayout::draw_rails_and_routes $plan $shapes $supply $ground $ports
    if {[llength $ring]} {
        komlayout::draw_ring $plan {*}$ring
    }
    select top cell
    set width [komlayout::microns_text [dict get $plan width]]
    set height [komlayout::microns_text [dict get $plan height]]
    komlayout::say "drawn, $width um x $height um"

    # Write views
    cellname filepath $cell $magdir
    save
    gds write [dict get $options -gds]
    komlayout::fix_gds_dates [dict get $options -gds]
    komlayout::say "wrote [dict get $options -gds]"

    if {[dict get $options -drc]} {
        komlayout::check_drc
    }
    return $plan
}

# Read a setting from the environment, or take its default
proc komlayout::from_env {name default} {
    return [expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}]
}

# Set every library and structure date of a GDS file to one fixed stamp
#
# Magic writes the time of writing as each modification date, whatever its gds datestamp
# setting, so two builds would differ in those bytes alone.
proc komlayout::fix_gds_dates {path} {
    variable gds_date
    set handle [open $path r+]
    try {
        fconfigure $handle -translation binary
        set data [read $handle]
        set size [string length $data]
        set stamp [binary format S12 [concat $gds_date $gds_date]]
        set offset 0
        set dated 0
        set ended 0
        for {set count 0} {$count <= $size / 4 && !$ended && $offset < $size} {incr count} {
            if {[binary scan $data @${offset}Sucu length type] != 2 || $length < 4 || $offset + $length > $size} {
                error "$path: no GDS record can be read at byte $offset"
            }

            # Overwrite BGNLIB and BGNSTR dates, stop at ENDLIB
            if {$type == 1 || $type == 5} {
                if {$length != 28} {
                    error "$path: the date record at byte $offset is $length bytes long, not 28"
                }
                seek $handle [expr {$offset + 4}]
                puts -nonewline $handle $stamp
                incr dated
            } elseif {$type == 4} {
                set ended 1
            }
            incr offset $length
        }
        if {!$ended || $dated == 0} {
            error "$path: no ENDLIB record or no date after $count records"
        }
    } finally {
        close $handle
    }
}

# Draw everything but the devices
proc komlayout::draw_rails_and_routes {plan shapes supply ground ports} {
    komlayout::draw_gates $plan $shapes
    komlayout::draw_strips $plan $shapes
    set spines [komlayout::draw_rails $plan $supply $ground]
    set tracks [komlayout::draw_routes $plan $supply $ground]
    komlayout::draw_labels $ports $spines $tracks $supply $ground
}

# Run Magic's full rules on the cell
proc komlayout::check_drc {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    if {$count == 0} {
        komlayout::say "magic drc(full): no errors"
        return
    }
    foreach {why boxes} [drc listall why] {
        set corner [lmap value [lrange [lindex $boxes 0] 0 3] {komlayout::microns_text $value}]
        komlayout::say "drc: $why at $corner um ([llength $boxes] places)"
    }
    error "magic drc(full) found $count errors"
}
