# Netlist and sizes

namespace eval komlayout {
    variable device_kinds {
        sky130_fd_pr__nfet_01v8     nmos
        sky130_fd_pr__nfet_01v8_lvt nmos
        sky130_fd_pr__pfet_01v8     pmos
    }
}

# Read a length in microns
proc komlayout::microns {text} {
    set value [string tolower [string trim $text "{}' "]]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?)u?$} $value -> number]} {
        return [expr {double($number)}]
    }
    error "cannot read '$text' as a length in microns"
}

# Read logical SPICE lines
proc komlayout::spice_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuations and drop comments
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [lindex [split $raw ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Split a SPICE line, keeping quoted expressions whole
proc komlayout::spice_words {line} {
    return [regexp -all -inline {(?:[^\s'\{]+|'[^']*'|\{[^\}]*\})+} $line]
}

# Read the devices of one subcircuit
proc komlayout::read_netlist {path cell} {
    variable device_kinds
    if {![file readable $path]} {
        error "netlist $path is not readable"
    }

    set ports {}
    set devices [dict create]
    set inside 0
    set found 0
    foreach line [komlayout::spice_lines $path] {
        set words [komlayout::spice_words $line]
        set keyword [string tolower [lindex $words 0]]

        # Track subcircuit bounds
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string index $keyword 0] eq "."} {
            error "$path: statement '[lindex $words 0]' inside $cell is not supported"
        }

        # Parse a device line
        set name [lindex $words 0]
        set first [string toupper [string index $name 0]]
        if {$first ni {X M}} {
            error "$path: device $name is neither a MOSFET nor a subcircuit call"
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=']+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {![dict exists $device_kinds $model]} {
            error "$path: device $name uses model '$model', which the layout cannot draw"
        }
        if {[llength $nodes] != 4} {
            error "$path: device $name has [llength $nodes] nodes, not 4"
        }
        if {[dict exists $devices $name]} {
            error "$path: device $name appears twice"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path: device $name has no [string toupper $key]"
            }
        }

        # Refuse device multipliers
        foreach key {m mult} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                error "$path: device $name has $key=[dict get $parameters $key]; draw it as separate devices"
            }
        }
        set fingers 1
        if {[dict exists $parameters nf]} {
            set fingers [dict get $parameters nf]
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$path: device $name has nf=$fingers"
        }
        lassign $nodes drain gate source body
        dict set devices $name [dict create \
            model $model kind [dict get $device_kinds $model] \
            d $drain g $gate s $source b $body \
            w [komlayout::microns [dict get $parameters w]] \
            l [komlayout::microns [dict get $parameters l]] \
            nf $fingers]
    }
    if {!$found} {
        error "$path: no .subckt $cell"
    }
    if {[dict size $devices] == 0} {
        error "$path: subcircuit $cell has no devices"
    }
    return [dict create ports $ports devices $devices]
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

# Read one sizes entry as W, L and nf
proc komlayout::size_entry {instance value} {
    if {[llength $value] == 3} {
        lassign $value w l fingers
    } elseif {[llength $value] % 2 == 0} {
        set entry [dict create]
        foreach {key item} $value {
            dict set entry [string tolower $key] $item
        }
        foreach key {w l} {
            if {![dict exists $entry $key]} {
                error "sizes entry of $instance has no [string toupper $key]"
            }
        }
        set w [dict get $entry w]
        set l [dict get $entry l]
        set fingers 1
        if {[dict exists $entry nf]} {
            set fingers [dict get $entry nf]
        }
    } else {
        error "sizes entry of $instance is neither {W L nf} nor a key-value list"
    }
    return [list [komlayout::microns $w] [komlayout::microns $l] $fingers]
}

# Compare the netlist with the sizes array
proc komlayout::check_sizes {netlist sizes_name} {
    upvar #0 $sizes_name sizes
    if {![array exists sizes]} {
        error "sizes array $sizes_name does not exist"
    }
    set devices [dict get $netlist devices]
    set matched {}
    foreach instance [lsort -dictionary [dict keys $devices]] {
        set key [komlayout::lookup_name [array names sizes] $instance]
        if {$key eq ""} {
            error "device $instance is in the netlist but not in the sizes array"
        }
        lappend matched $key
        lassign [komlayout::size_entry $instance $sizes($key)] w l fingers
        set device [dict get $devices $instance]
        foreach {label wanted drawn} [list W $w [dict get $device w] L $l [dict get $device l] \
                nf $fingers [dict get $device nf]] {
            if {abs($wanted - $drawn) > 1e-6 * max(1.0, abs($wanted))} {
                error "device $instance has $label=[format %g $drawn] in the netlist but $label=[format %g $wanted] in the sizes array"
            }
        }
    }
    foreach key [lsort -dictionary [array names sizes]] {
        if {$key ni $matched} {
            error "device $key is in the sizes array but not in the netlist"
        }
    }
}
