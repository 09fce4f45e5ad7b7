# SPICE netlist reader

namespace eval ::komdelay::netlist {
    variable word_pattern {(?:[^\s'\{]+|'[^']*'|\{[^\}]*\})+}
}

# Read a length in microns, or return nothing
proc ::komdelay::netlist::microns {text} {
    set value [string tolower [string trim $text "{}' "]]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?)u?$} $value -> number]} {
        return [expr {double($number)}]
    }
    return ""
}

# Read the logical lines of a netlist
proc ::komdelay::netlist::lines {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # join continuations and drop comments
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [lindex [split $raw ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                throw {KOMDELAY NETLIST} "netlist: $path: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Read the ports and devices of one subcircuit
#
# Each device gives its model, its nodes (four for a MOSFET, three for a kit
# resistor, two for a kit capacitor), W and L in um, nf and the parameter
# text as written, which starts at its first key=value word.
proc ::komdelay::netlist::read {path cell} {
    variable word_pattern
    if {![file readable $path]} {
        throw {KOMDELAY NETLIST} "netlist: cannot read $path"
    }

    set ports {}
    set devices [dict create]
    set inside 0
    set found 0
    foreach line [lines $path] {
        set spans [regexp -all -inline -indices $word_pattern $line]
        set words [lmap span $spans {string range $line {*}$span}]
        set keyword [string tolower [lindex $words 0]]

        # track the subcircuit bounds
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    throw {KOMDELAY NETLIST} "netlist: $path: .subckt $cell appears twice"
                }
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
        set name [lindex $words 0]
        if {[string index $keyword 0] eq "."} {
            throw {KOMDELAY NETLIST} "netlist: $path: statement '$name' inside $cell is not supported"
        }
        if {[string toupper [string index $name 0]] ni {X M}} {
            throw {KOMDELAY NETLIST} "netlist: $path: device $name is neither a MOSFET nor a subcircuit call"
        }
        if {[dict exists $devices $name]} {
            throw {KOMDELAY NETLIST} "netlist: $path: device $name appears twice"
        }

        # split nodes and model from the parameters
        set positional {}
        set parameters [dict create]
        set text ""
        foreach word [lrange $words 1 end] span [lrange $spans 1 end] {
            if {[regexp {^([^=']+)=(.*)$} $word -> key value]} {
                set key [string tolower $key]
                if {[dict exists $parameters $key]} {
                    throw {KOMDELAY NETLIST} "netlist: $path: device $name has $key twice"
                }
                if {[dict size $parameters] == 0} {
                    set text [string range $line [lindex $span 0] end]
                }
                dict set parameters $key $value
            } elseif {[dict size $parameters] > 0} {
                throw {KOMDELAY NETLIST} "netlist: $path: device $name has '$word' among its parameters"
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set nodes [lrange $positional 0 end-1]
        set wanted 4
        if {[string match -nocase *__res_* $model]} {
            set wanted 3
        } elseif {[string match -nocase *__cap_* $model]} {
            set wanted 2
        }
        if {[llength $nodes] != $wanted} {
            throw {KOMDELAY NETLIST} "netlist: $path: device $name has [llength $nodes] nodes, not $wanted"
        }

        # read the size
        set size [dict create]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                throw {KOMDELAY NETLIST} "netlist: $path: device $name has no [string toupper $key]"
            }
            set value [microns [dict get $parameters $key]]
            if {$value eq "" || $value <= 0} {
                throw {KOMDELAY NETLIST} "netlist: $path: device $name has [string toupper $key]=[dict get $parameters $key], which is not a length in um"
            }
            dict set size $key $value
        }
        set fingers 1
        if {[dict exists $parameters nf]} {
            set fingers [dict get $parameters nf]
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            throw {KOMDELAY NETLIST} "netlist: $path: device $name has nf=$fingers"
        }

        # Refuse multipliers, which ngspice can drop on a subcircuit without a word.
        foreach key {m mult mf} {
            if {![dict exists $parameters $key]} {
                continue
            }
            set count [dict get $parameters $key]
            if {![string is double -strict $count] || $count != 1} {
                throw {KOMDELAY NETLIST} "netlist: $path: device $name has $key=$count; draw it as separate devices"
            }
        }
        dict set devices $name [dict create model $model nodes $nodes \
            w [dict get $size w] l [dict get $size l] nf $fingers parameters $text]
    }
    if {!$found} {
        throw {KOMDELAY NETLIST} "netlist: $path: no .subckt $cell"
    }
    if {[dict size $devices] == 0} {
        throw {KOMDELAY NETLIST} "netlist: $path: subcircuit $cell has no devices"
    }
    return [dict create path $path cell $cell ports $ports devices $devices]
}
