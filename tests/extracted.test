# Element tests on the extracted layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Idle bench against a 10 us idle
test idle-against-transient-extracted-tt "on the extracted element the idle bench agrees with the first delays after 10 us idles within 0.02 ns" -body {
    set netlist [extracted_netlist]
    set bench [run_element idle_bench_extracted tt benches/element/idle.sp -netlist $netlist]
    set deck [phase_deck idle_10us_extracted {20e-9 20e-9 20e-9 20e-9 20e-9 10e-6 10e-6 20e-9} {td_fall_ns fall 3 td_rise_ns rise 4}]
    set transient [run_element idle_10us_extracted tt $deck -netlist $netlist]
    set running [run_element delay_extracted tt benches/element/delay.sp -netlist $netlist]
    puts "  operating point [dict get $bench td_rise_ns] / [dict get $bench td_fall_ns] ns, 10 us idle [dict get $transient td_rise_ns] / [dict get $transient td_fall_ns] ns, 25 MHz [dict get $running td_rise_ns] / [dict get $running td_fall_ns] ns"
    list [expr {abs([dict get $bench td_rise_ns] - [dict get $transient td_rise_ns]) < 0.02}] \
        [expr {abs([dict get $bench td_fall_ns] - [dict get $transient td_fall_ns]) < 0.02}] \
        [expr {abs([dict get $bench td_rise_ns] - [dict get $running td_rise_ns]) < 0.02}] \
        [expr {abs([dict get $bench td_fall_ns] - [dict get $running td_fall_ns]) < 0.02}]
} -result {1 1 1 1}

# Short clock phases on the extracted element
foreach {phase deck figure} {high short_high td_short_fall_ns low short_low td_short_rise_ns} {
    test short-$phase-12ns-extracted-ss_cold "on the extracted element a $phase phase of 12 ns at ss_cold gives the usual delay on the next edge within 2 %" -body {
        set figures [run_element ${deck}_extracted ss_cold tests/cases/$deck.sp -netlist [extracted_netlist]]
        set usual [dict get $figures td_normal_ns]
        puts "  after the short phase [dict get $figures $figure] ns against $usual ns"
        expr {abs([dict get $figures $figure] - $usual) < 0.02 * $usual}
    } -result 1
}

# Short clock phases at ss_hot with the reference, where the delay and t'd are longest
foreach {phase deck figure} {high short_high td_short_fall_ns low short_low td_short_rise_ns} {
    foreach length {12 14} {
        test short-$phase-${length}ns-extracted-ss_hot "on the extracted element with its reference a $phase phase of $length ns at ss_hot gives the usual delay on the next edge within 2 %" -body {
            set map [list "Iref vdd iref {stand_in_current}" \
                ".include [file join $::project netlist komdelay_bias.spice]\nXbias iref pd vdd 0 komdelay_bias"]
            if {$length != 12} {
                lappend map "param t_$phase=12n" "param t_$phase=${length}n"
            }
            set figures [run_element ${deck}_${length}_extracted_hot ss_hot tests/cases/$deck.sp -netlist [extracted_netlist] -map $map]
            set usual [dict get $figures td_normal_ns]
            puts "  after the short phase [dict get $figures $figure] ns against $usual ns"
            expr {abs([dict get $figures $figure] - $usual) < 0.02 * $usual}
        } -result 1
    }
}

cleanupTests
