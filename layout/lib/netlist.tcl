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
