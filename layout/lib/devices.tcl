# Device cells from the kit generators

namespace eval komlayout {
    variable device_cache [dict create]
}

# Convert microns to Magic internal units
proc komlayout::to_grid {microns} {
    set value [expr {$microns * 200.0}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        error "$microns um is off the 0.005 um grid"
    }
    return $rounded
}

# Generate or reuse one device cell
proc komlayout::device_cell {instance device side magdir} {
    variable device_cache
    set model [dict get $device model]
    set fingers [dict get $device nf]
    set length [dict get $device l]
    set finger_width [expr {[dict get $device w] / $fingers}]

    # Refuse W/nf and L off the 0.01 um grid; the generator centres each finger on its origin
    foreach {label value} [list "W/nf" $finger_width L $length] {
        if {[catch {komlayout::to_grid [expr {$value / 2.0}]}]} {
            error "device $instance has $label = [format %.4g $value] um, which is not a multiple of 0.01 um"
        }
    }

    # Expect gate contacts on both sides for short fingers, where the generator alternates them
    set both [expr {$fingers > 1 && $length < 0.26}]
    if {$both} {
        set side both
    }
    set key [list $model $finger_width $length $fingers $side]
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    set top [expr {$side ne "south"}]
    set bottom [expr {$side ne "north"}]
    set cell [magic::gencell_makecell sky130::$model \
        w [format %.3f $finger_width] l [format %.3f $length] nf $fingers m 1 \
        guard 0 topc $top botc $bottom viasrc 100 viadrn 100 viagate 0 full_metal 1]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "the generator did not create a cell for device $instance"
    }

    # Set the file path before saving; saving to a path name renames the cell
    load $cell -silent
    cellname filepath $cell $magdir
    save
    set shapes [komlayout::device_shapes [file join $magdir $cell.mag] $instance]
    dict set shapes cell $cell
    dict set shapes both $both
    dict set shapes mirrored 0
    dict set device_cache $key $shapes
    return $shapes
}

# Read the rectangles of a .mag file by layer
#
# Magic saves a cell in lambda, twice the internal unit, unless its shapes
# need the finer grid, when it writes 'magscale 1 2'; both come back in
# internal units.
proc komlayout::read_mag {path} {
    set handle [open $path r]
    set layers [dict create]
    set layer ""
    set scale 2
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {(2 * $numerator) % $denominator} {
                close $handle
                error "$path has a scale of $numerator/$denominator lambda, off the internal grid"
            }
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    close $handle
    return $layers
}

# Find the contact strips and gate contacts of a device
proc komlayout::device_shapes {path instance} {
    set layers [komlayout::read_mag $path]
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $layers $layer]} {
            lappend contacts {*}[dict get $layers $layer]
        }
    }
    if {[llength $contacts] < 2 || ![dict exists $layers polycont]} {
        error "generated cell for $instance has no contacts"
    }

    # Collect strips left to right
    set strips {}
    foreach contact [lsort -integer -index 0 $contacts] {
        lassign $contact x1 y1 x2 y2
        set box [list $x1 $y1 $x2 $y2]
        foreach rect [dict get $layers metal1] {
            lassign $rect rx1 ry1 rx2 ry2
            if {$rx2 > $x1 && $rx1 < $x2} {
                set box [komlayout::union $box $rect]
            }
        }
        lappend strips $box
    }

    # Collect gate contact pads
    set gates {}
    foreach contact [dict get $layers polycont] {
        set box $contact
        foreach rect [dict get $layers locali] {
            if {[komlayout::touches $rect $contact]} {
                set box [komlayout::union $box $rect]
            }
        }
        lappend gates $box
    }

    # Measure the diffusion extent, which sets the implant edges
    set diffusion {}
    foreach layer {ndiff pdiff ndiffc pdiffc} {
        if {[dict exists $layers $layer]} {
            foreach rect [dict get $layers $layer] {
                set diffusion [expr {$diffusion eq "" ? $rect : [komlayout::union $diffusion $rect]}]
            }
        }
    }

    # Measure the strip extent
    set low [lindex $strips 0 1]
    set high [lindex $strips 0 3]
    foreach strip $strips {
        set low [expr {min($low, [lindex $strip 1])}]
        set high [expr {max($high, [lindex $strip 3])}]
    }
    if {($high - $low) % 2} {
        error "generated cell for $instance has strips of odd height"
    }
    return [dict create strips $strips gates $gates diffusion [list [lindex $diffusion 0] [lindex $diffusion 2]] \
        middle [expr {($low + $high) / 2}] half [expr {($high - $low) / 2}]]
}

# Mirror a device's shapes about its origin, for a cell placed flipped
proc komlayout::mirror_shapes {shapes} {
    set flip {{rect} {
        lassign $rect x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }}
    dict set shapes strips [lreverse [lmap rect [dict get $shapes strips] {apply $flip $rect}]]
    dict set shapes gates [lmap rect [dict get $shapes gates] {apply $flip $rect}]
    lassign [dict get $shapes diffusion] left right
    dict set shapes diffusion [list [expr {-$right}] [expr {-$left}]]
    dict set shapes mirrored 1
    return $shapes
}

# Bound two rectangles
proc komlayout::union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Test two rectangles for contact
proc komlayout::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}
