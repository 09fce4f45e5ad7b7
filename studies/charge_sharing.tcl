# Charge sharing without the restore path

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project studies qcharge_window.tcl]

namespace eval ::sharing {
    variable steps 18
    variable halvings 50

    # Sample the armed node 0.1 ns before the delay bench's measured clock edges (60 ns and 80 ns), and the source node 1 ns after them.
    variable before_rise 59.9n
    variable before_fall 79.9n
    variable after_rise 61n
    variable after_fall 81n

    # each edge's armed node, the nodes its enable switches join and the enables that disarm it
    variable edges {
        rise {node qb joined {left_d left_n} penable 0 nenable 1}
        fall {node q joined {right_d right_n} penable 1 nenable 0}
    }
    variable held {qb q left_d left_n right_d right_n cs}
}

# Split a netlist line into its words
proc ::sharing::words {line} {
    return [split [regsub -all {\s+} [string trim $line] " "] " "]
}

# Hold both precharge devices off by tying each gate to its own source
#
# The NANDs stay, because the holds of the discharged node are driven by
# their inverses. The rewritten text is checked against the original, line
# by line, so that exactly the two precharge devices differ.
proc ::sharing::without_restore {text} {
    set before [::qcharge::lines $text]
    set after {}
    set found [dict create q {} qb {}]
    foreach line $before {
        set words [words $line]
        if {[string match -nocase X* [lindex $words 0]] && [string match -nocase *pfet* [lindex $words 5]]} {
            foreach node {q qb} {
                if {![string equal -nocase [lindex $words 2] ${node}_charge]} {
                    continue
                }
                if {[string equal -nocase [lindex $words 1] $node]} {
                    set source [lindex $words 3]
                } elseif {[string equal -nocase [lindex $words 3] $node]} {
                    set source [lindex $words 1]
                } else {
                    continue
                }
                if {![string equal -nocase $source VDD]} {
                    error "charge-sharing study: the precharge device [lindex $words 0] of [string toupper $node] has its source on $source, not VDD"
                }
                dict lappend found $node [lindex $words 0]
                set line [join [lreplace $words 2 2 $source] " "]
            }
        }
        lappend after $line
    }

    # check the precharge devices found
    foreach node {q qb} {
        set count [llength [dict get $found $node]]
        if {$count != 1} {
            error "charge-sharing study: the netlist holds $count precharge devices of [string toupper $node], not one"
        }
    }

    # compare with the original
    set expected [lsort [concat [dict get $found q] [dict get $found qb]]]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex [words $new] 0]
        }
    }
    if {[llength $before] != [llength $after] || [lsort $changed] ne $expected} {
        error "charge-sharing study: the rewrite changed {$changed}, not exactly {$expected}"
    }
    return [join $after \n]
}

# Lines of the element's cell, out of its subcircuit, with every node named
proc ::sharing::flat {text} {
    variable held
    set lines [::qcharge::lines $text]
    set start [lsearch -regexp -nocase $lines {^\s*\.subckt\s+komdelay_8n\s}]
    if {$start < 0} {
        error "charge-sharing study: the netlist holds no .subckt komdelay_8n"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends}]
    if {$end < 0} {
        error "charge-sharing study: the subcircuit komdelay_8n has no .ends"
    }
    set body [lrange $lines $start+1 $end-1]

    # check that every held node is in the cell
    set nodes {}
    foreach line $body {
        if {[string match -nocase {[XC]*} [string trim $line]]} {
            lappend nodes {*}[string tolower [lrange [words $line] 1 end]]
        }
    }
    foreach node [concat $held penable nenable clk_i clkb_i] {
        if {$node ni $nodes} {
            error "charge-sharing study: the netlist has no node [string toupper $node]"
        }
    }
    return [join $body \n]
}

# Voltages from VSS to the supply
proc ::sharing::points {supply} {
    variable steps
    set points {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend points [format %.6f [expr {$supply * $k / double($steps)}]]
    }
    return $points
}

# Deck for the capacitances of one edge's nodes before they share
#
# Every node that takes part is held by a source and stepped in turn, as
# extract does it, with the armed node's thyristor disarmed and both clock
# switches open. The armed node, the joined nodes and the source node all
# carry the AC drive at once, so that the wiring between them, which holds
# no charge once they are joined, counts in none of the three.
proc ::sharing::capacitance_deck {corner cell current edge} {
    variable edges
    variable held
    set frequency $komdelay::extract::frequency
    set supply [dict get $corner vdd]
    set roles [dict get $edges $edge]
    set node [dict get $roles node]
    set sharing [concat $node [dict get $roles joined] cs]
    set analysis "ac lin 1 $frequency $frequency"

    set lines [list "* komdelay charge-sharing study, node capacitances before the $edge edge" \
        [komdelay::corners::header $corner] "" "* element, flattened" $cell ""]
    lappend lines "* supplies, clock input and reference" \
        "vvdd VDD 0 {vdd}" "vvss VSS 0 0" "vpd PD 0 0" "vclk CLK 0 0" "iref VDD IREF $current" ""

    # hold the enables, the clock switches and the nodes
    lappend lines "* armed node's thyristor disarmed, clock switches open" \
        "vpenable penable 0 [expr {[dict get $roles penable] ? "{vdd}" : 0}]" \
        "vnenable nenable 0 [expr {[dict get $roles nenable] ? "{vdd}" : 0}]" \
        "vclk_i clk_i 0 0" "vclkb_i clkb_i 0 0"
    foreach name $held {
        lappend lines "v$name $name 0 dc [expr {$name eq $node ? "{vdd}" : 0}] ac [expr {$name in $sharing}]"
    }
    lappend lines "" .control "set num_threads=1" op

    # step the armed node, the joined nodes and the source node in turn
    foreach {figure sources rest} [list c0 $node $supply c1 [dict get $roles joined] 0 c2 cs 0] {
        set currents [join [lmap name $sources {string cat "i(v$name)"}] " + "]
        set k 0
        foreach point [points $supply] {
            set name [format %s_%02d $figure $k]
            foreach source $sources {
                lappend lines "alter v$source dc = $point"
            }
            lappend lines $analysis "let $name = -imag($currents) / (2 * pi * $frequency)" "print $name"
            incr k
        }
        foreach name $sources {
            lappend lines "alter v$name dc = $rest"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Read the three capacitance series of a log
proc ::sharing::capacitances {log where} {
    variable steps
    set names {}
    foreach figure {c0 c1 c2} {
        for {set k 0} {$k <= $steps} {incr k} {
            lappend names [format %s_%02d $figure $k]
        }
    }
    if {[catch {komdelay::ngspice::numbers $log $names $where} values]} {
        error "charge-sharing study: $values"
    }
    set result [dict create]
    foreach figure {c0 c1 c2} {
        dict set result $figure [komdelay::extract::series $values $figure $steps]
    }
    return $result
}

# Charge that a series holds from VSS up to a level
proc ::sharing::charge_below {points values level} {
    return [expr {[komdelay::extract::trapezoid $points $values]
        - [komdelay::extract::charge_above $points $values $level "the study's points"]}]
}

# Level at which the armed node's charge fills the joined nodes
#
# The armed node starts at the top of the points and every joined node at
# VSS. The level is found by a fixed count of halvings, and each
# capacitance is its charge over its own swing.
proc ::sharing::shared {points top bottoms} {
    variable halvings
    set supply [lindex $points end]
    set low [lindex $points 0]
    set high $supply
    for {set step 0} {$step < $halvings} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set given [komdelay::extract::charge_above $points $top $middle "the study's points"]
        set taken 0.0
        foreach bottom $bottoms {
            set taken [expr {$taken + [charge_below $points $bottom $middle]}]
        }
        if {$given > $taken} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set level [expr {0.5 * ($low + $high)}]
    if {$level <= 0 || $level >= $supply} {
        error "charge-sharing study: the shared level [format %.4f $level] V lies outside VSS to the supply"
    }
    set result [list [expr {[komdelay::extract::charge_above $points $top $level "the study's points"] / ($supply - $level)}]]
    foreach bottom $bottoms {
        lappend result [expr {[charge_below $points $bottom $level] / $level}]
    }
    return [list $level $result]
}

# Voltage of equation (9)
proc ::sharing::estimate {supply c0 c1 c2} {
    foreach {name value} [list Vdd $supply C0 $c0 C1 $c1 C2 $c2] {
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            error "charge-sharing study: $name is not a positive number: '$value'"
        }
    }
    return [expr {$supply * $c0 / ($c0 + $c1 + $c2)}]
}

# Armed capacitance over the first window, the armed node with its joined nodes
proc ::sharing::first_window {points c0 c1 vtp} {
    set armed [lmap a $c0 b $c1 {expr {$a + $b}}]
    set top [lindex $points end]
    return [expr {[komdelay::extract::charge_above $points $armed [expr {$top - $vtp}] "the study's points"] / $vtp}]
}

# Delay lost to a step, taken against the first window
#
# The first term of equation (8) moves the armed node through |Vtp| at
# ICTRL, so a node that starts lower by the step arrives earlier by the
# charge of the step over ICTRL.
proc ::sharing::shift {capacitance step ictrl} {
    foreach {name value} [list capacitance $capacitance ICTRL $ictrl] {
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            error "charge-sharing study: $name is not a positive number: '$value'"
        }
    }
    return [expr {$capacitance * $step / $ictrl}]
}

# Read the figures that the estimate needs from an extract file
proc ::sharing::figures {path} {
    if {[catch {komdelay::extract::read_figures $path} figures]} {
        error "charge-sharing study: [string map {"extract: " ""} $figures]"
    }
    set result [dict create]
    foreach name {c1 vtp} {
        if {![dict exists $figures $name]} {
            error "charge-sharing study: $path has no figure $name"
        }
        set value [dict get $figures $name]
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            error "charge-sharing study: figure $name in $path is not a positive number: '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Delay bench with the armed node sampled before each measured edge and the source node after it
proc ::sharing::delay_deck {corner cell current name} {
    variable before_rise
    variable before_fall
    variable after_rise
    variable after_fall
    set bench_path [komdelay::extract::path benches/element/delay.sp]
    set bench [komdelay::stimulus::bench $bench_path $current]
    set end [string first "\n.endc" $bench]
    if {$end < 0} {
        error "charge-sharing study: no .endc in $bench_path"
    }
    set probes [list "meas tran qb_armed_v find v(xdut.qb) at=$before_rise" \
        "meas tran q_armed_v find v(xdut.q) at=$before_fall" "meas tran cs_rise_v find v(xdut.cs) at=$after_rise" \
        "meas tran cs_fall_v find v(xdut.cs) at=$after_fall" "print qb_armed_v q_armed_v cs_rise_v cs_fall_v"]
    set deck [string replace $bench $end $end "\n[join $probes \n]\n"]
    return [join [list "* komdelay charge-sharing study, $name" [komdelay::corners::header $corner] ".include $cell" $deck] \n]
}

# Read the delays, armed levels and source node levels of a delay run
proc ::sharing::delays {log where} {
    if {[catch {komdelay::ngspice::numbers $log {td_rise_ns td_fall_ns qb_armed_v q_armed_v cs_rise_v cs_fall_v} $where} values]} {
        error "charge-sharing study: $values"
    }
    foreach name {td_rise_ns td_fall_ns} {
        if {[dict get $values $name] <= 0} {
            error "charge-sharing study: $name is not a positive delay in $where"
        }
    }
    return $values
}

# Write a text into a file
proc ::sharing::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist [file join $project build signoff komdelay netlists komdelay_8n.spice]
    set name tt
    set figures_path ""
    set extract 0
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -netlist {set arguments [lassign $arguments value]; set netlist [file normalize $value]}
            -corner {set arguments [lassign $arguments name]}
            -figures {set arguments [lassign $arguments value]; set figures_path [file normalize $value]}
            -extract {set extract 1}
            default {
                puts stderr "charge-sharing study: unknown option $option (use -netlist FILE, -corner NAME, -figures FILE or -extract)"
                exit 1
            }
        }
    }
    if {[catch {
        set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
        if {![dict exists $corners $name]} {
            error "charge-sharing study: no corner '$name' in signoff/komdelay.limits.toml"
        }
        set corner [dict get $corners $name]
        set supply [dict get $corner vdd]
        set folder [file join $project build studies charge_sharing $name]

        # read the netlist and rewrite a copy
        if {[catch {open $netlist r} channel]} {
            error "charge-sharing study: cannot read $netlist"
        }
        set text [read $channel]
        close $channel
        puts "charge-sharing study: holding both precharge devices off in a copy of $netlist"
        set without [::sharing::without_restore $text]
        set cell [::sharing::flat $without]

        # read the other inputs
        if {!$extract} {
            if {$figures_path eq ""} {
                set figures_path [file join $project build sizer figures_$name.tcl]
            }
            puts "charge-sharing study: reading $figures_path"
            set figures [::sharing::figures $figures_path]
        }
        if {[catch {komdelay::engine::wiring $netlist} wiring]} {
            error "charge-sharing study: [string map {"size: " ""} $wiring]"
        }
        set current [komdelay::stimulus::stand_in_current [komdelay::extract::path benches/element/delay.sp]]
        set ictrl [expr {[string trimright $current u] * 1e-6}]

        # clear the run folder and write both copies
        file delete -force $folder
        set restored [::sharing::write [file join $folder with.spice] $text]
        set disabled [::sharing::write [file join $folder without.spice] $without]

        # run extract where asked
        if {$extract} {
            puts "charge-sharing study: running extract at $name"
            set figures_path [file join $folder figures.tcl]
            set measured [komdelay::extract::run $name -folder [file join $folder extract] -jobs 2]
            komdelay::extract::write $measured $figures_path "tclsh studies/charge_sharing.tcl -corner $name -extract"
            set figures [::sharing::figures $figures_path]
        }

        # run the delay bench with and without the restore path, and the capacitance decks
        puts "charge-sharing study: running the delay bench and the capacitance decks at $name, $current into IREF"
        set runs [list \
            [list with [file join $folder with] [::sharing::delay_deck $corner $restored $current "restore path in place"]] \
            [list without [file join $folder without] [::sharing::delay_deck $corner $disabled $current "restore path disabled"]]]
        foreach edge {rise fall} {
            lappend runs [list $edge [file join $folder capacitance_$edge] [::sharing::capacitance_deck $corner $cell $current $edge]]
        }
        set logs [komdelay::jobs::run $runs -jobs 2 -who "charge-sharing study"]
        set with [::sharing::delays [dict get $logs with] [file join $folder with run.log]]
        set off [::sharing::delays [dict get $logs without] [file join $folder without run.log]]

        # estimate each edge and compare
        set points [::sharing::points $supply]
        set vtp [dict get $figures vtp]
        set rows {}
        foreach {edge node net} {rise qb QB fall q Q} {
            set series [::sharing::capacitances [dict get $logs $edge] [file join $folder capacitance_$edge run.log]]
            set c0 [dict get $series c0]
            set c1 [dict get $series c1]
            lassign [::sharing::shared $points $c0 [list $c1 [dict get $series c2]]] level capacitances
            lassign [::sharing::shared $points $c0 [list $c1]] joined
            lassign $capacitances e0 e1 e2
            set estimate [::sharing::estimate $supply $e0 $e1 $e2]
            set step [expr {$supply - $estimate}]
            set window [::sharing::first_window $points $c0 $c1 $vtp]
            set estimated_shift [expr {[::sharing::shift $window $step $ictrl] * 1e9}]
            set delay_with [dict get $with td_${edge}_ns]
            set delay_without [dict get $off td_${edge}_ns]
            set simulated_shift [expr {$delay_with - $delay_without}]
            set estimated_delay [expr {$delay_with - $estimated_shift}]

            # report the inputs and the first stage
            puts [format "charge-sharing study: %s edge, C0 %.2f fF, C1 %.2f fF, C2 %.2f fF at the shared level" \
                $edge [expr {$e0 * 1e15}] [expr {$e1 * 1e15}] [expr {$e2 * 1e15}]]
            puts [format "charge-sharing study: %s edge, armed capacitance over the first window %.2f fF, against c1 with the wiring of %s %.2f fF" \
                $edge [expr {$window * 1e15}] $net [expr {([dict get $figures c1] + [dict get $wiring $net]) * 1e15}]]
            puts [format "charge-sharing study: %s edge, %s before the clock edge %.3f V with and %.3f V without the restore path, %.3f V by equation (9) with C2 left out" \
                $edge $net [dict get $with ${node}_armed_v] [dict get $off ${node}_armed_v] $joined]
            puts [format "charge-sharing study: %s edge, CS 1 ns after the clock edge %.3f V with and %.3f V without the restore path" \
                $edge [dict get $with cs_${edge}_v] [dict get $off cs_${edge}_v]]
            lappend rows [format "%-4s %6.3f %6.3f %6.1f %7.3f %7.3f %8.3f %7.3f %8.3f %6.3f %6.3f" $edge $estimate $step \
                [expr {$window * 1e15}] $delay_with $delay_without $estimated_delay $simulated_shift $estimated_shift \
                [expr {$delay_without / $estimated_delay}] [expr {$simulated_shift / $estimated_shift}]]
        }

        # print the comparison
        puts [format "%-4s %6s %6s %6s %7s %7s %8s %7s %8s %6s %6s" edge "V(9)" step Cfirst with without estimate shift estimate ratio ratio]
        puts [format "%-4s %6s %6s %6s %7s %7s %8s %7s %8s %6s %6s" "" V V fF ns ns ns ns ns delay shift]
        puts [join $rows \n]
    } message]} {
        puts stderr [lindex [split [string trim $message] \n] 0]
        exit 1
    }
}
