# Predicted margin tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run a procedure and return its error message
proc margins_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Element table for tt from three supply and three temperature delays, both edges alike
proc tt_table {supply_delays temperature_delays} {
    set corner [dict get $::corners tt]
    set table [dict create]
    foreach vdd {1.62 1.80 1.98} delay $supply_delays {
        dict set table [komdelay::margins::key $corner $vdd 27] [dict create rise $delay fall $delay]
    }
    foreach temperature {0 27 85} delay $temperature_delays {
        dict set table [komdelay::margins::key $corner 1.80 $temperature] [dict create rise $delay fall $delay]
    }
    return $table
}

test margins-points-tt "tt needs its own point, two more supplies and two more temperatures" -body {
    lsort [dict keys [komdelay::margins::points [dict create tt [dict get $corners tt]]]]
} -result {tt_nominal_nominal_1.62_27 tt_nominal_nominal_1.80_0 tt_nominal_nominal_1.80_27 tt_nominal_nominal_1.80_85 tt_nominal_nominal_1.98_27}

test margins-points-shared "ss_cold and ss_hot share their temperature sweep at 1.62 V" -body {
    dict size [komdelay::margins::points [dict create ss_cold [dict get $corners ss_cold] ss_hot [dict get $corners ss_hot]]]
} -result 7

test margins-sensitivity-hand "the sweeps' sensitivities agree with the benches' arithmetic worked by hand" -body {
    list [format %.4f [komdelay::margins::sensitivity {1.62 1.80 1.98} {8.2 8.0 7.9} supply]] \
        [format %.1f [komdelay::margins::sensitivity {0 27 85} {8.2 8.0 7.7} temperature]]
} -result {0.2500 925.9}

test margins-sensitivity-orders "the larger segment wins whether it is the first or the second" -body {
    list [format %.4f [komdelay::margins::sensitivity {1.62 1.80 1.98} {8.16 8.0 7.96} supply]] \
        [format %.4f [komdelay::margins::sensitivity {1.62 1.80 1.98} {8.04 8.0 7.84} supply]]
} -result {0.2000 0.2000}

test margins-sensitivity-garbled "a delay that is not a number fails" -body {
    margins_error komdelay::margins::sensitivity {1.62 1.80 1.98} {8.2 x 7.9} supply
} -result {margins: a delay of the sweep is not positive: 'x'}

test margins-shares-edges "shares just inside and just past each limit, and the worse edge in either order" -body {
    list [format %.4f [dict get [komdelay::margins::shares tt {8.39 8.0} 0.299 999] B1]] \
        [format %.4f [dict get [komdelay::margins::shares tt {8.0 8.41} 0.301 1001] B1]] \
        [format %.4f [dict get [komdelay::margins::shares ss_hot {9.9 7.0} 0.301 1001] B1]] \
        [format %.4f [dict get [komdelay::margins::shares ss_hot {7.0 10.1} 0.299 999] B1]] \
        [format %.4f [dict get [komdelay::margins::shares tt {8.0 8.0} 0.301 1001] B2]] \
        [format %.4f [dict get [komdelay::margins::shares tt {8.0 8.0} 0.301 1001] B3]]
} -result {0.0250 -0.0250 0.0500 -0.0500 -0.0033 -0.0010}

test margins-predict-hand "tt's delays take the offset, and sv and st come from the sweeps" -body {
    set prediction [komdelay::margins::predict [dict create tt [dict get $corners tt]] \
        [tt_table {7.0 6.8 6.7} {7.0 6.8 6.5}] 1.2]
    set figures [dict get $prediction tt]
    list [dict get $figures delays] [format %.4f [dict get $figures sv]] [format %.1f [dict get $figures st]]
} -result {{8.0 8.0} 0.2500 925.9}

test margins-predict-missing "a corner without its temperature sweep fails" -body {
    set table [dict remove [tt_table {7.0 6.8 6.7} {7.0 6.8 6.5}] [komdelay::margins::key [dict get $corners tt] 1.80 85]]
    margins_error komdelay::margins::predict [dict create tt [dict get $corners tt]] $table 1.2
} -result {margins: no delay at tt_nominal_nominal_1.80_85 for tt}

test margins-silicon-tt "with the kit's coefficients the reference's resistor is shorter at 85 C, so IREF is higher there and lower at 0 C than with it flat" -body {
    set folder [file join $project build tests margins_silicon]
    set corner [dict create tt [dict get $corners tt]]
    set bias [file join $project netlist komdelay_bias.spice]
    set element [file join $project netlist komdelay_8n.spice]
    set bench [file join $project benches element delay.sp]
    set currents {}
    foreach silicon {0 1} {
        file delete -force $folder
        file mkdir $folder
        puts "  running the tt points with silicon $silicon"
        flush stdout
        set runs [komdelay::margins::run $corner $element $bench $bias $element $folder 2 $silicon]
        dict set currents $silicon [list [dict get $runs currents tt_nominal_nominal_1.80_0] [dict get $runs currents tt_nominal_nominal_1.80_85]]
    }
    lassign [dict get $currents 0] flat_cold flat_hot
    lassign [dict get $currents 1] silicon_cold silicon_hot
    set channel [open [file join $folder silicon_tt_nominal_nominal_1.80_85.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {^XRREF .* L=(\S+)} $text -> scaled
    set committed [dict get [komdelay::sizes::read [file join $project sizes komdelay_bias.tcl]] devices RREF L]
    list [expr {$silicon_hot > $flat_hot}] [expr {$silicon_cold < $flat_cold}] [expr {$scaled < 0.9 * $committed}]
} -result {1 1 1}

cleanupTests
