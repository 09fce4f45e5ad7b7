# Twin net wiring check

namespace eval ::twins {
    # Largest difference in total wiring capacitance for each twin pair, in fF.
    # Each moves the skew at tt about as far as 0.1 fF between Q and QB does, at
    # the sensitivities that studies/twin_sensitivity.tcl measures (Twin net
    # wiring, section Tolerances).
    variable tolerances {
        Q               QB              0.1
        SET_N           RESET_N         0.6
        CLK_PASS        CLK_N           0.1
        CLK_I           CLKB_I          0.2
        CLK_DLY         CLKB_DLY        0.3
        CLK_D           CLKB_D          0.4
        Q_CHARGE        QB_CHARGE       0.4
        Q_CHARGE_N      QB_CHARGE_N     4
        Q_CHARGE_MID    QB_CHARGE_MID   3
        LEFT_P          RIGHT_P         0.3
        LEFT_N          RIGHT_N         0.07
        LEFT_D          RIGHT_D         0.1
    }

    # Largest difference in each twin pair's coupling to a net that swings on
    # every edge, in fF, derived the same way with the study's steps to that net.
    variable couplings {
        CS {
            Q               QB              0.1
            SET_N           RESET_N         0.06
            CLK_PASS        CLK_N           0.05
            CLK_I           CLKB_I          0.07
            CLK_DLY         CLKB_DLY        0.04
            CLK_D           CLKB_D          0.04
            Q_CHARGE        QB_CHARGE       0.05
            Q_CHARGE_N      QB_CHARGE_N     0.05
            Q_CHARGE_MID    QB_CHARGE_MID   0.08
            Q_CHARGE_LOW    QB_CHARGE_LOW   0.4
            LATCH_Q_MID     LATCH_QB_MID    0.08
            LEFT_P          RIGHT_P         0.1
            LEFT_N          RIGHT_N         0.3
        }
    }

    # Sums of a few hundred values carry rounding far below this, in fF.
    variable slack 1e-9

    # SPICE scale letters
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 {} 1.0}
}

# Read one capacitance in farads, or return an empty string
proc ::twins::capacitance {text} {
    variable scales
    if {![regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([afpnu]?)f?$} $text -> number scale]} {
        return ""
    }
    set value [expr {double($number) * [dict get $scales [string tolower $scale]]}]
    if {!($value > 0.0 && $value < 1e300)} {
        return ""
    }
    return $value
}

# Join continuation lines and drop comments, keeping each line's first number
proc ::twins::logical_lines {path text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation line with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Look up a sum, zero when absent
proc ::twins::dict_value {dictionary key} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : 0.0}
}

# Sum the wiring capacitance on every net of a flat netlist, in fF
proc ::twins::read_totals {path} {
    if {![file exists $path]} {
        error "no netlist at $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [logical_lines $path $text]
    if {[llength $lines] == 0} {
        error "$path is empty"
    }

    set totals [dict create]
    set couplings [dict create]
    set nets [dict create]
    set count 0
    set subcircuits 0
    foreach entry $lines {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index $line 0]]

        # count subcircuits, skip other dot lines
        if {$kind eq "."} {
            set command [string tolower [lindex $fields 0]]
            if {$command in {.include .inc .lib}} {
                error "$path:$number: the check does not follow '[lindex $fields 0]', a flat netlist is expected"
            }
            if {$command eq ".subckt"} {
                incr subcircuits
                foreach port [lrange $fields 2 end] {
                    dict set nets [string tolower $port] 1
                }
            }
            continue
        }

        # note the nodes of devices, the fields before the model and parameters
        if {$kind ne "c"} {
            set positional [lsearch -all -inline -not [lrange $fields 1 end] *=*]
            foreach field [lrange $positional 0 end-1] {
                dict set nets [string tolower $field] 1
            }
            continue
        }

        # add one capacitor to both of its nets
        if {[llength $fields] != 4} {
            error "$path:$number: garbled capacitor line, name, two nodes and a value expected: '$line'"
        }
        lassign $fields name first second text
        set value [capacitance $text]
        if {$value eq ""} {
            error "$path:$number: garbled capacitor line, '$text' is not a finite positive capacitance: '$line'"
        }
        set first [string tolower $first]
        set second [string tolower $second]
        if {$first eq $second} {
            error "$path:$number: capacitor $name has both ends on $first"
        }
        foreach net [list $first $second] {
            dict set nets $net 1
            dict set totals $net [expr {[dict_value $totals $net] + $value * 1e15}]
        }
        set key [lsort [list $first $second]]
        dict set couplings $key [expr {[dict_value $couplings $key] + $value * 1e15}]
        incr count
    }
    if {$subcircuits > 1} {
        error "$path holds $subcircuits subcircuits, a flat netlist is expected"
    }
    if {$count == 0} {
        error "$path holds no capacitor"
    }
    return [dict create totals $totals couplings $couplings nets $nets count $count]
}

# Capacitance between two nets, in fF, zero where no capacitor joins them
proc ::twins::coupling {reading first second} {
    return [dict_value [dict get $reading couplings] [lsort [list [string tolower $first] [string tolower $second]]]]
}

# Check the tolerance tables themselves
proc ::twins::check_table {} {
    variable tolerances
    variable couplings
    set tables [list totals $tolerances]
    if {[catch {dict size $couplings}]} {
        error "the coupling table does not read as nets and their rows"
    }
    dict for {aggressor rows} $couplings {
        lappend tables "coupling to $aggressor" $rows
    }
    foreach {label table} $tables {
        if {[llength $table] == 0 || [llength $table] % 3 != 0} {
            error "the $label table does not read as rows of two nets and a tolerance"
        }
        foreach {first second tolerance} $table {
            if {![string is double -strict $tolerance] || !($tolerance > 0.0 && $tolerance < 1e3)} {
                error "the $label tolerance of $first/$second is not a positive number: '$tolerance'"
            }
        }
    }
}

# Hold one pair against its tolerance and return its line and whether it passed
#
# With an aggressor the pair's coupling to that net is held, else its total.
proc ::twins::check_pair {reading first second tolerance {aggressor ""}} {
    variable slack
    set totals [dict get $reading totals]
    set label [expr {$aggressor eq "" ? "$first/$second" : "$first/$second to $aggressor"}]
    foreach net [concat $first $second $aggressor] {
        set key [string tolower $net]
        if {![dict exists [dict get $reading nets] $key]} {
            return [list "twins: $label: FAIL, net $net is not in the netlist" 0 $label]
        }
        if {![dict exists $totals $key]} {
            return [list "twins: $label: FAIL, net $net has no wiring capacitor" 0 $label]
        }
    }
    if {$aggressor eq ""} {
        set first_value [dict get $totals [string tolower $first]]
        set second_value [dict get $totals [string tolower $second]]
    } else {
        set first_value [coupling $reading $first $aggressor]
        set second_value [coupling $reading $second $aggressor]
    }
    set difference [expr {abs($first_value - $second_value)}]
    if {$first_value > $second_value} {
        set larger "$first larger"
    } elseif {$second_value > $first_value} {
        set larger "$second larger"
    } else {
        set larger equal
    }
    set passed [expr {$difference <= $tolerance + $slack}]
    set line [format "twins: %s: %.3f and %.3f fF, difference %.3f fF (%s), tolerance %s fF: %s" \
        $label $first_value $second_value $difference $larger $tolerance [expr {$passed ? "pass" : "FAIL"}]]
    return [list $line $passed $label]
}

# Check every pair of a netlist, print a line each and the verdict, return the exit status
proc ::twins::main {path} {
    variable tolerances
    variable couplings
    if {[catch {
        check_table
        set reading [read_totals $path]
    } message]} {
        puts "twins: FAIL, $message"
        return 1
    }
    puts "twins: reading [dict get $reading count] capacitors from $path"

    set items {}
    foreach {first second tolerance} $tolerances {
        lappend items [list $first $second $tolerance ""]
    }
    dict for {aggressor rows} $couplings {
        foreach {first second tolerance} $rows {
            lappend items [list $first $second $tolerance $aggressor]
        }
    }
    set failed {}
    foreach item $items {
        lassign [check_pair $reading {*}$item] line passed label
        puts $line
        flush stdout
        if {!$passed} {
            lappend failed $label
        }
    }
    if {[llength $failed] > 0} {
        puts "twins: FAIL, [llength $failed] of [llength $items] items out: [join $failed {, }]"
        return 1
    }
    puts "twins: PASS, all [llength $items] items within tolerance"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set project [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 1} {
        puts "usage: tclsh checks/twins.tcl ?netlist?"
        exit 2
    }
    set path [expr {[llength $argv] == 1 ? [lindex $argv 0]
        : [file join $project build signoff komdelay netlists komdelay_8n.spice]}]
    if {[catch {::twins::main $path} status]} {
        puts "twins: FAIL, the check stopped: $status"
        exit 1
    }
    exit $status
}
