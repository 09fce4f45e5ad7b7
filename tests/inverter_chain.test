# Inverter chain study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies inverter_chain.tcl]

set cases [file join $project tests cases inverter_chain]

# Run a procedure and return its error message, the case folder shortened
proc chain_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return [string map [list $::cases CASES] $message]
    }
    return "no error"
}

# Stand-in for the runs: the mean delay is a fixed slope times the grid step
proc slope_measure {slope steps} {
    lappend ::measured {*}$steps
    set result [dict create]
    foreach step $steps {
        dict set result $step [list [expr {$step * $slope * 1.01}] [expr {$step * $slope * 0.99}]]
    }
    return $result
}

puts "inverter chain study: subcircuit and one run at tt"

test chain-subcircuit "every stage is a minimum-length inverter with its load, and the last drives out" -body {
    set text [::chain::subcircuit 4 1.2]
    list [llength [regexp -all -inline -line {^X\S+ } $text]] [regexp -all {L=0.15 } $text] \
        [regexp -all -line {^XN\d+ \S+ \S+ vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 } $text] \
        [regexp -all -line {^XLP\d+ \S+ \S+ vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 } $text] \
        [regexp -line {^XN4 out s3 } $text] [regexp -line {^XN1 s1 in } $text] [regexp {\mm=} $text]
} -result {16 16 4 4 1 1 0}

test chain-subcircuit-odd "an odd stage count, which would invert, and a load below the stage's width fail" -body {
    list [chain_error ::chain::subcircuit 5 1.2] [chain_error ::chain::subcircuit 4 0.41]
} -result {{inverter chain: the stage count must be an even number of at least 2, not '5'} {inverter chain: the load inverter's nfet width must be at least 0.42 um, not '0.41'}}

# A chain that inverted would reach its next rising output about 20 ns after
# the rising clock edge, so both delays below 2 ns show it follows the clock.
test chain-run-tt "a four-stage chain at tt prints two short positive delays" -body {
    set folder [file join $project build tests inverter_chain-tt]
    file delete -force $folder
    set cell [komdelay::bias::save $folder chain.spice [::chain::subcircuit 4 0.42]]
    puts "  running a four-stage chain at tt in [file tail $folder]"
    flush stdout
    set figures [komdelay::ngspice::figures [komdelay::ngspice::run $folder \
        [::chain::deck "four stages at tt" [dict get $corners tt] $cell]]]
    lassign [::chain::delays $figures tt] rise fall
    list [expr {$rise > 0.05 && $rise < 2.0}] [expr {$fall > 0.05 && $fall < 2.0}]
} -result {1 1}

test chain-delays-missing "a run without a falling delay, or with a zero one, fails" -body {
    list [chain_error ::chain::delays {td_rise_ns 8.0} tt] [chain_error ::chain::delays {td_rise_ns 8.0 td_fall_ns 0} tt]
} -result {{inverter chain: the run at tt printed no td_fall_ns} {inverter chain: the run at tt printed td_fall_ns = '0', not a positive delay}}

puts "inverter chain study: S_V and S_T arithmetic"

# By hand, rise edge 8.90, 8.00 and 7.40 ns at 1.62, 1.80 and 1.98 V:
# (8.90 - 8.00) / 8.00 / (0.18 / 1.80) = 1.125 below, 0.60 / 8.00 / 0.1 = 0.750 above.
# The fall edge gives 0.80 / 8 / 0.1 = 1.000 and 0.70 / 8 / 0.1 = 0.875.
test chain-supply-hand "S_V is the largest of four segments, normalised at 1.80 V" -body {
    format %.4f [::chain::supply_sensitivity {1.62 {8.90 8.80} 1.80 {8.00 8.00} 1.98 {7.40 7.30}}]
} -result 1.1250

# Swapped: the segment above 1.80 V is now the larger, 0.90 / 8 / 0.1 = 1.125.
test chain-supply-order "the larger segment is picked when it lies above 1.80 V" -body {
    format %.4f [::chain::supply_sensitivity {1.98 {7.10 7.20} 1.80 {8.00 8.00} 1.62 {8.60 8.70}}]
} -result 1.1250

# By hand, rise edge 7.80, 8.00 and 8.50 ns at 0, 27 and 85 C:
# 0.20 / 8.00 / 27 = 925.93 ppm/C below, 0.50 / 8.00 / 58 = 1077.59 ppm/C above.
test chain-temperature-hand "S_T is the largest segment in ppm/C, normalised at 27 C" -body {
    format %.2f [::chain::temperature_sensitivity {0 {7.80 7.90} 27 {8.00 8.00} 85 {8.50 8.40}}]
} -result 1077.59

# Swapped: 0.60 / 8.00 / 27 = 2777.78 ppm/C below 27 C is now the larger.
test chain-temperature-order "the larger segment is picked when it lies below 27 C" -body {
    format %.2f [::chain::temperature_sensitivity {0 {7.40 7.90} 27 {8.00 8.00} 85 {8.50 8.40}}]
} -result 2777.78

test chain-sensitivity-edge "a delay of 0.001 ns is taken, a zero or a missing point fails" -body {
    list [format %.1f [::chain::temperature_sensitivity {0 {0.001 8.0} 27 {8.0 8.0} 85 {8.0 8.0}}]] \
        [chain_error ::chain::temperature_sensitivity {0 {0 8.0} 27 {8.0 8.0} 85 {8.0 8.0}}] \
        [chain_error ::chain::supply_sensitivity {1.62 {8.0 8.0} 1.80 {8.0}  1.98 {8.0 8.0}}] \
        [chain_error ::chain::supply_sensitivity {1.62 {8.0 8.0} 1.80 {8.0 8.0}}]
} -result {37032.4 {inverter chain: the temperature sweep at 0 holds a delay that is not positive: '0'} {inverter chain: the supply sweep at 1.80 holds '8.0', not a rising and a falling delay} {inverter chain: the supply sweep holds 2 points, not three}}

test chain-worst-order "the larger figure over the corners is picked in either order, and a dash is passed over" -body {
    list [::chain::worst {tt {sv 0.8} ss {sv 1.1} ff {sv -}} sv] [::chain::worst {ss {sv 1.1} tt {sv 0.8}} sv] \
        [chain_error ::chain::worst {tt {sv -}} sv]
} -result {{1.1 ss} {1.1 ss} {inverter chain: no corner holds a figure of sv}}

puts "inverter chain study: sizing by bisection"

test chain-landed-edge "a mean of 8.05 ns has landed, 8.0501 ns has not" -body {
    list [::chain::landed {8.04 8.06}] [::chain::landed {7.95 7.95}] [::chain::landed {8.04 8.0602}] [::chain::landed {7.9499 7.95}]
} -result {1 1 0 0}

# The mean is 0.01 ns a step, so 8.0 ns lies at step 800, and 84 to 1000 halves in ten steps.
test chain-bisect-steps "the bisection takes the ends and then a fixed ten steps to step 800" -body {
    set ::measured {}
    lassign [::chain::bisect 84 1000 {slope_measure 0.01}] step delays
    list $step [format "%.3f %.3f" {*}$delays] [llength $::measured] [lrange $::measured 0 2]
} -result {800 {8.080 7.920} 12 {84 1000 542}}

# Over the study's own range (84 to 420) the ends meet after eight of nine halvings here.
test chain-bisect-early "the halving stops once the ends are neighbours and runs no step twice" -body {
    set ::measured {}
    lassign [::chain::bisect 84 420 {slope_measure 0.0344}] step delays
    list $step [llength $::measured] [llength [lsort -unique $::measured]]
} -result {233 10 10}

test chain-bisect-bracket "a range whose far end is still short of 8 ns fails" -body {
    chain_error ::chain::bisect 84 700 {slope_measure 0.01}
} -result {inverter chain: the load range does not bracket 8.0 ns: 0.840 ns at step 84, 7.000 ns at step 700}

# At 0.3 ns a step the nearest means are 7.8 and 8.1 ns, both outside 0.05 ns.
test chain-bisect-coarse "a grid too coarse for the tolerance fails" -body {
    chain_error ::chain::bisect 10 40 {slope_measure 0.3}
} -result {inverter chain: the closest load gives 8.1000 ns, outside 8.0 +- 0.05 ns}

test chain-points "the ten locked corners need 33 points of process, supply and temperature" -body {
    set points [::chain::points $corners]
    list [dict size $points] [llength [lsearch -all [dict keys $points] ss_*]] [dict exists $points tt_1.80_27] \
        [dict get $points ss_1.98_0 vdd] [dict get $points ss_1.98_0 temp]
} -result {33 9 1 1.98 0}

puts "inverter chain study: the element's figures"

test chain-element "S_V and flat S_T are read at each corner from values.csv" -body {
    ::chain::element [file join $cases values.csv] {tt ss_cold}
} -result {tt {sv 0.129 st 2403.958} ss_cold {sv 0.110 st 2158.298}}

test chain-element-missing "a missing file, a garbled value, a missing header or a missing corner fails" -body {
    list [chain_error ::chain::element [file join $cases none.csv] tt] \
        [chain_error ::chain::element [file join $cases values_garbled.csv] tt] \
        [chain_error ::chain::element [file join $cases values_no_header.csv] tt] \
        [chain_error ::chain::element [file join $cases values_no_row.csv] {tt ss_cold}]
} -result {{inverter chain: cannot read signoff's figures CASES/none.csv; run the sign-off first} {inverter chain: CASES/values_garbled.csv: B2_supply at tt is not a number: '0.1x29'} {inverter chain: CASES/values_no_header.csv does not start with signoff's header line} {inverter chain: CASES/values_no_row.csv holds no B3_temperature at ss_cold}}

set element [::chain::element [file join $cases values.csv] {tt ss_cold}]

test chain-silicon "st kit is read from a saved check-silicon table" -body {
    ::chain::silicon [file join $cases silicon.txt] {tt ss_cold} $element
} -result {tt 271 ss_cold 490}

test chain-silicon-missing "a missing file, header or corner, a garbled or short row, or a table of another sign-off fails" -body {
    list [chain_error ::chain::silicon [file join $cases none.txt] tt $element] \
        [chain_error ::chain::silicon [file join $cases silicon_no_header.txt] tt $element] \
        [chain_error ::chain::silicon [file join $cases silicon_garbled.txt] tt $element] \
        [chain_error ::chain::silicon [file join $cases silicon_short.txt] tt $element] \
        [chain_error ::chain::silicon [file join $cases silicon_no_row.txt] {tt ss_cold} $element] \
        [chain_error ::chain::silicon [file join $cases silicon_other.txt] tt $element]
} -result [list {inverter chain: cannot read the silicon table CASES/none.txt} \
    {inverter chain: CASES/silicon_no_header.txt holds no table with an 'st kit' column} \
    {inverter chain: CASES/silicon_garbled.txt: st kit at tt is not a magnitude: '2x1'} \
    {inverter chain: CASES/silicon_short.txt: cannot read the row 'tt            7.741  7.689  7.656   7.805  7.748  7.709    -253    -74   -271    -87     271   2404'} \
    {inverter chain: CASES/silicon_no_row.txt holds no row of ss_cold} \
    {inverter chain: CASES/silicon_other.txt gives st flat '2405' at tt against 2403.958 in values.csv, so it is from another sign-off}]

# The table prints st flat rounded to 1 ppm/C, so 2404 stands for 2403.5 and not for 2403.49.
test chain-silicon-edge "a flat figure 0.5 ppm/C from values.csv is taken, 0.51 ppm/C fails" -body {
    list [dict get [::chain::silicon [file join $cases silicon.txt] tt [dict create tt {sv 0.129 st 2403.5}]] tt] \
        [chain_error ::chain::silicon [file join $cases silicon.txt] tt [dict create tt {sv 0.129 st 2403.49}]]
} -result {271 {inverter chain: CASES/silicon.txt gives st flat '2404' at tt against 2403.49 in values.csv, so it is from another sign-off}}

cleanupTests
