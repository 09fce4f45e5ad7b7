# Netlist and sizes

namespace eval komlayout {
    variable device_kinds {
        sky130_fd_pr__nfet_01v8     nmos
        sky130_fd_pr__nfet_01v8_lvt nmos
        sky130_fd_pr__pfet_01v8     pmos
    }
}

# Load the project's netlist and sizes readers
lappend ::auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizer]
package require komdelay

# Read a cell's devices and check them against the sizes file
proc komlayout::read_inputs {cell netlist_path sizes_path} {
    variable device_kinds
    set netlist [komdelay::netlist::read $netlist_path $cell]

    # give each device its kind and terminals
    set devices [dict create]
    dict for {instance device} [dict get $netlist devices] {
        set model [dict get $device model]
        if {![dict exists $device_kinds $model]} {
            throw {KOMDELAY LAYOUT} "layout: $netlist_path: device $instance uses model '$model', which the layout cannot draw"
        }
        lassign [dict get $device nodes] drain gate source body
        dict set devices $instance [dict create \
            model $model kind [dict get $device_kinds $model] \
            d $drain g $gate s $source b $body \
            w [dict get $device w] l [dict get $device l] nf [dict get $device nf]]
    }

    komdelay::sizes::check [komdelay::sizes::read $sizes_path] $netlist
    return [dict create ports [dict get $netlist ports] devices $devices]
}

# Find an instance name with or without its X prefix
proc komlayout::lookup_name {names instance} {
    foreach candidate [list $instance [string range $instance 1 end] X$instance] {
        if {$candidate in $names} {
            return $candidate
        }
    }
    return ""
}

# Split devices into units for a common-centroid block
#
# Each entry of block is an instance, or NAME/K/N for unit K of N of an
# instance, its width divided by N. Units join the row of the device they
# come from, and every unit of a split device must be named. Returns the
# netlist, the row spec and the block's instance names in order.
proc komlayout::expand_block {netlist rows block} {
    set devices [dict get $netlist devices]
    set names [dict keys $devices]
    set order {}
    set units [dict create]
    foreach entry $block {
        if {[regexp {^([^/]+)/([0-9]+)/([0-9]+)$} $entry -> source part parts]} {
            set source [komlayout::lookup_name $names $source]
            if {$source eq ""} {
                error "block entry $entry names no device of the netlist"
            }
            if {$part < 1 || $part > $parts || [dict exists $units $source $part]} {
                error "block entry $entry repeats or lies outside the units of $source"
            }
            if {[dict exists $units $source] && [dict get $units $source count] != $parts} {
                error "block entry $entry divides $source into another number of units"
            }
            set width [expr {[dict get $netlist devices $source w] / $parts}]
            if {abs($width * 200.0 - round($width * 200.0)) > 1e-6} {
                error "block entry $entry gives a unit width of [format %.4g $width] um, off the 0.005 um grid"
            }
            set name ${source}_U$part
            dict set devices $name [dict replace [dict get $netlist devices $source] w $width]
            dict set units $source $part $name
            dict set units $source count $parts
        } else {
            set name [komlayout::lookup_name $names $entry]
            if {$name eq ""} {
                error "block entry $entry names no device of the netlist"
            }
        }
        if {$name in $order} {
            error "block names $name twice"
        }
        lappend order $name
    }

    # every unit of a split device must be drawn
    dict for {source parts} $units {
        if {[dict size $parts] - 1 != [dict get $parts count]} {
            error "block draws [expr {[dict size $parts] - 1}] of the [dict get $parts count] units of $source"
        }
        dict unset devices $source
    }

    # put the units in their device's row
    set spec {}
    foreach entry $rows {
        set words {}
        foreach word $entry {
            set source [komlayout::lookup_name $names $word]
            if {$source ne "" && [dict exists $units $source]} {
                for {set part 1} {$part <= [dict get $units $source count]} {incr part} {
                    lappend words [dict get $units $source $part]
                }
            } else {
                lappend words $word
            }
        }
        lappend spec $words
    }
    dict set netlist devices $devices
    return [list $netlist $spec $order]
}
