# Behavioural view against the extracted element

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $project build tests view_element]
set view [file join $project views komdelay_8n.v]
set tolerance_ns 10.0
set window_ns 1000.0

# Text of the kit buffer that drives CLK and PD in the element's deck
proc kit_buffer {} {
    set path [file join [komdelay::tools::kit view] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {[catch {open $path r} channel]} {
        error "cannot read the kit's standard cell netlist $path"
    }
    set text [read $channel]
    close $channel
    set start [string first "\n.subckt sky130_fd_sc_hd__buf_2 " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "the kit's standard cell netlist has no sky130_fd_sc_hd__buf_2"
    }
    return [string range $text $start+1 $end+5]
}

# Stimuli at the buffers' inputs, and the end of each run in ns
#
# wake: PD falls after the power-down operating point, and the 25 MHz clock
# starts low and rises 20 ns later. cut: the element runs with PD low, CLK
# rises 2 ns before PD rises, and PD falls again 1 us later with CLK high.
set stimuli {
    wake {
        stop 1030
        lines {
            "Vpdin pdin 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)"
            "Vclkin clkin 0 pulse(0 {vdd} 25n 100p 100p 19.9n 40n)"
        }
    }
    cut {
        stop 2070
        lines {
            "Vpdin pdin 0 pwl(0 0 52n 0 52.1n {vdd} 1052n {vdd} 1052.1n 0)"
            "Vclkin clkin 0 pwl(0 0 50n 0 50.1n {vdd})"
        }
    }
}

# Deck of the element with its reference, CLK and PD each through a kit buffer
proc element_deck {corner stimulus bias_path element_path} {
    set lines [list "* komdelay view against the element, $stimulus at [dict get $corner name]" \
        [komdelay::corners::header $corner] ".include $bias_path" ".include $element_path" $::buffer \
        ".options method=gear" "Vdd vdd 0 {vdd}" "Vhalf half 0 {vdd/2}" \
        {*}[dict get $::stimuli $stimulus lines] \
        "Xpdbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2" \
        "Xclkbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2" \
        "Xbias iref pd vdd 0 komdelay_bias" \
        "Xdut clk out outb iref pd vdd 0 komdelay_8n" \
        "Cout out 0 50f" "Coutb outb 0 50f" \
        ".control" "set num_threads=1" "tran 10p [dict get $::stimuli $stimulus stop]n 0 50p" \
        "wrdata signals.txt v(clk) v(pd) v(out) v(half)" ".endc" ".end"]
    return [join $lines \n]
}

# Crossings of half the supply, each a time in ns and the level reached
proc crossings {times values half} {
    set result {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && ($previous_value < $half) != ($value < $half)} {
            set at [expr {$previous_time + ($half - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            lappend result [list [expr {$at * 1e9}] [expr {$value >= $half}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Edges of CLK, PD and OUT from a run's signal file, and OUT's first level
proc signal_edges {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set columns {time clk - pd - out - half}
    set data [dict create]
    foreach line [split [string trim [read $channel]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "$path: cannot read '$line'"
        }
        foreach name $columns value $fields {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
            if {$name ne "-"} {
                dict lappend data $name $value
            }
        }
    }
    close $channel
    set half [lindex [dict get $data half] 0]
    set result [dict create out_start [expr {[lindex [dict get $data out] 0] >= $half}]]
    foreach name {clk pd out} {
        dict set result $name [crossings [dict get $data time] [dict get $data $name] $half]
    }
    return $result
}

# Testbench that drives the view with the element's buffered CLK and PD
proc view_bench {corner edges stop} {
    set events {}
    foreach name {clk pd} {
        foreach edge [dict get $edges $name] {
            lappend events [list {*}$edge [string toupper $name]]
        }
    }
    set lines [list "// komdelay_8n view against the element" "" "`timescale 1ns / 1ps" "" "module testbench;" \
        "    reg CLK = 1'b0;" "    reg PD = 1'b[expr {[lindex [dict get $edges pd] 0 1] ? 0 : 1}];" "    wire OUT;" "    wire OUTB;" "" \
        "    komdelay_8n #(.CORNER(\"$corner\")) dut (.CLK(CLK), .OUT(OUT), .OUTB(OUTB), .IREF(1'b0), .PD(PD)," \
        "        .VDD(1'b1), .VSS(1'b0));" "" \
        "    always @(OUT)" "        \$display(\"out %0.4f %b\", \$realtime, OUT);" "" \
        "    initial begin"]
    set now 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time level name
        lappend lines [format "        #%.4f %s = 1'b%d;" [expr {$time - $now}] $name $level]
        set now $time
    }
    lappend lines [format "        #%.4f \$finish;" [expr {$stop - $now}]] "    end" "endmodule"
    return [join $lines \n]\n
}

# OUT's changes in the view, each a time in ns and a value
proc view_changes {model bench_text run_folder corner} {
    komdelay::tools::require "view test" iverilog vvp
    set bench [file join $run_folder view_bench.v]
    set channel [open $bench w]
    puts -nonewline $channel $bench_text
    close $channel
    set binary [file join $run_folder view_bench.vvp]
    exec iverilog -g2005 -o $binary $bench $model 2>@1
    set changes {}
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^out (\S+) (\S)$} $line -> time value]} {
            lappend changes [list $time $value]
        } elseif {[regexp {warning|CORNER} $line]} {
            puts "  view: $line"
        }
    }
    return $changes
}

# View changes to a level between start and stop that the element does not make
#
# A change from one level to the other must meet an element edge to the same
# level within the tolerance. A change out of x or z, where the view begins
# to know its level, is also met by the element already being at that level.
proc unmatched {view element element_start start stop tolerance} {
    foreach pair [concat $view $element] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]} {
            error "unmatched: '$pair' is not a time and a value"
        }
    }
    foreach pair $element {
        if {[lindex $pair 1] ni {0 1}} {
            error "unmatched: the element's edge '$pair' does not reach 0 or 1"
        }
    }
    set misses {}
    set previous x
    foreach change $view {
        lassign $change time value
        if {$value ni {0 1 x z}} {
            error "unmatched: '$value' is not a Verilog value"
        }
        if {$value in {0 1} && $time >= $start && $time <= $stop} {
            set met 0
            set level $element_start
            foreach edge $element {
                lassign $edge at reached
                if {$reached == $value && abs($at - $time) <= $tolerance} {
                    set met 1
                }
                if {$at <= $time} {
                    set level $reached
                }
            }
            if {!$met && $previous ni {0 1} && $level == $value} {
                set met 1
            }
            if {!$met} {
                lappend misses [list [format %.1f $time] $value]
            }
        }
        set previous $value
    }
    return $misses
}

# View parameter of one edge at one corner
proc view_delay {model edge corner} {
    set channel [open $model r]
    set text [read $channel]
    close $channel
    set name TD_[string toupper $edge]_[string toupper $corner]
    if {![regexp -line "^    parameter real $name = (\\S+);$" $text -> value]} {
        error "the view has no parameter $name"
    }
    return $value
}

puts "view against the element: the matching rule"

test view-unmatched-tolerance "a view edge 9.9 ns from the element's edge is met, 10.1 ns after or before is not" -body {
    list [unmatched {{100 0} {130 1}} {{90 0} {139.9 1}} 1 0 1000 10] \
        [unmatched {{100 0} {130 1}} {{90 0} {140.1 1}} 1 0 1000 10] \
        [unmatched {{100 0} {130 1}} {{90 0} {119.9 1}} 1 0 1000 10]
} -result {{} {{130.0 1}} {{130.0 1}}}

test view-unmatched-level "an edge the element does not make misses even where the element already holds that level" -body {
    list [unmatched {{50 x} {57.7 0} {67.7 1} {87.7 0}} {} 0 0 1000 10] \
        [unmatched {{50 x} {57.7 1}} {} 0 0 1000 10] \
        [unmatched {{50 x} {57.7 1}} {{20 1}} 0 0 1000 10]
} -result {{{67.7 1} {87.7 0}} {{57.7 1}} {}}

test view-unmatched-window "changes outside the window are not counted, and x is never an edge" -body {
    unmatched {{4 1} {50 x} {1006 1}} {} 0 5 1005 10
} -result {}

test view-unmatched-garbled "a garbled change or edge fails" -body {
    list [catch {unmatched {{1x0 1}} {} 0 0 1000 10} message] $message \
        [catch {unmatched {{100 2}} {} 0 0 1000 10} message] $message \
        [catch {unmatched {{100 1}} {{95 x}} 0 0 1000 10} message] $message
} -result {1 {unmatched: '1x0 1' is not a time and a value} 1 {unmatched: '2' is not a Verilog value}\
    1 {unmatched: the element's edge '95 x' does not reach 0 or 1}}

test view-crossings-hand "crossings of half the supply are interpolated and carry the level reached" -body {
    crossings {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0.0} 0.9
} -result {{0.5 1} {2.5 0}}

puts "view against the element: runs"

set netlist [file join $project [extracted_netlist]]
set bias_text [project_file netlist/komdelay_bias.spice]
set buffer [kit_buffer]
file delete -force $folder

# the reference scaled for each corner's own temperature
set bias_paths [dict create]
dict for {name corner} $corners {
    dict set bias_paths $name [komdelay::bias::save [file join $folder bias_$name] bias.spice \
        [komdelay::bias::silicon $bias_text [dict get $corner temp] [komdelay::bias::coefficients $corner]]]
}

set runs {}
foreach name {tt ss_hot ff_cold} {
    foreach stimulus [dict keys $stimuli] {
        lappend runs [list $stimulus:$name [file join $folder ${stimulus}_$name] \
            [element_deck [dict get $corners $name] $stimulus [dict get $bias_paths $name] $netlist]]
    }
}
foreach name [dict keys $corners] {
    set corner [dict get $corners $name]
    set bias_path [dict get $bias_paths $name]
    lappend runs [list delay:$name [file join $folder delay_$name] \
        [komdelay::silicon::deck $corner [dict get $corner temp] $bias_path $netlist [project_file benches/delay.sp]]]
}
puts "  running [llength $runs] decks, [komdelay::jobs::default_count] at a time"
flush stdout
komdelay::jobs::run $runs -who "view test"

puts "view against the element: edges after PD falls"

foreach name {tt ss_hot ff_cold} {
    foreach stimulus [dict keys $stimuli] {
        test view-$stimulus-$name "in the first microsecond after PD falls ($stimulus) at $name the view makes no edge that the element does not make within 10 ns" -body {
            set run_folder [file join $folder ${stimulus}_$name]
            set edges [signal_edges [file join $run_folder signals.txt]]
            set released [lindex [lsearch -inline -index 1 -integer [dict get $edges pd] 0] 0]
            set stop [dict get $stimuli $stimulus stop]
            set changes [view_changes $view [view_bench $name $edges $stop] $run_folder $name]
            set misses [unmatched $changes [dict get $edges out] [dict get $edges out_start] \
                $released [expr {$released + $window_ns}] $tolerance_ns]
            puts [format "  PD falls at %.3f ns; element edges %d, view changes %d, view edges the element does not make: %s" \
                $released [llength [dict get $edges out]] [llength $changes] [expr {$misses eq "" ? "none" : $misses}]]
            llength $misses
        } -result 0
    }
}

puts "view against the element: delays with the kit's resistor coefficients"

foreach name [dict keys $corners] {
    test view-delay-$name "at $name the view's delays agree within 2 % with the element at the corner's own point, the kit's coefficients applied" -body {
        set figures [komdelay::ngspice::figures [project_file build/tests/view_element/delay_$name/run.log]]
        lmap edge {rise fall} {
            set simulated [dict get $figures td_${edge}_ns]
            set modelled [view_delay $view $edge $name]
            puts [format "  %s %s: view %.3f ns, element %.3f ns (%+.1f %%)" $name $edge $modelled $simulated \
                [expr {($modelled - $simulated) / $simulated * 100.0}]]
            expr {abs($modelled - $simulated) <= 0.02 * $simulated}
        }
    } -result {1 1}
}

cleanupTests
