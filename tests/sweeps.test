# Supply and temperature bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read a bench of the project
proc bench_text {name} {
    return [project_file benches/$name.sp]
}

# Take a bench's control lines from its sensitivity label to the end of the block
proc sensitivity_lines {name} {
    set text [bench_text $name]
    set start [string first "* sensitivity\n" $text]
    set end [string first "\n.endc" $text]
    if {$start < 0 || $end < $start} {
        error "benches/$name.sp has no sensitivity part in its control block"
    }
    return [string range $text $start $end]
}

# Run a bench's sensitivity part on given delays, with no element, and return its figures
#
# delays holds each delay's name and value in ns; a name left out makes the
# part fail as it would after a run that measured no delay.
proc sensitivity {name case delays} {
    set lines [list "* komdelay $name sensitivity case $case" "Rdummy a 0 1k" "Vdummy a 0 1" .control op]
    dict for {delay value} $delays {
        lappend lines "let $delay = $value"
    }
    lappend lines [sensitivity_lines $name] .endc .end
    set folder [file join $::project build tests sweeps_${name}_$case]
    file delete -force $folder
    puts "  running the $name bench's sensitivity part on case $case"
    flush stdout
    return [komdelay::ngspice::figures [komdelay::ngspice::run $folder [join $lines \n]]]
}

# Supply delays from a rise and fall triple at 1.62, 1.80 and 1.98 V
proc supply_delays {rise fall} {
    set result [dict create]
    foreach supply {162 180 198} r $rise f $fall {
        dict set result td_rise_${supply}_ns $r
        dict set result td_fall_${supply}_ns $f
    }
    return $result
}

# Temperature delays from a rise and fall triple at 0, 27 and 85 C
proc temperature_delays {rise fall} {
    set result [dict create]
    foreach temperature {0 27 85} r $rise f $fall {
        dict set result td_rise_${temperature}_ns $r
        dict set result td_fall_${temperature}_ns $f
    }
    return $result
}

# Run a whole bench on the schematic netlists at one corner
proc sweep_run {name corner text} {
    set folder [file join $::project build tests sweeps-$name-[dict get $corner name]]
    file delete -force $folder
    set deck [join [list [komdelay::corners::header $corner] \
        ".include [file join $::project netlist komdelay_bias.spice]" \
        ".include [file join $::project netlist komdelay_8n.spice]" $text] \n]
    puts "  running $name at [dict get $corner name] ([dict get $corner vdd] V, [dict get $corner temp] C)"
    flush stdout
    return [komdelay::ngspice::figures [komdelay::ngspice::run $folder $deck]]
}

# S_V worked by hand: (1.80 - 1.62) / 1.80 = 0.1, so 0.2 ns on 8.0 ns over the
# low segment is 0.025 / 0.1 = 0.25, and 0.1 ns over the high one is 0.125.
test sweeps-supply-hand "sv is the largest of the four segments, worked by hand" -body {
    format %.4f [dict get [sensitivity supply hand [supply_delays {8.2 8.0 7.9} {8.1 8.0 7.95}]] sv]
} -result {0.2500}

test sweeps-supply-edge "a segment just past 0.30 gives 0.301 and one just inside gives 0.299" -body {
    list [format %.4f [dict get [sensitivity supply past [supply_delays {8.2408 8.0 8.0} {8.0 8.0 8.0}]] sv]] \
        [format %.4f [dict get [sensitivity supply inside [supply_delays {8.2392 8.0 8.0} {8.0 8.0 8.0}]] sv]]
} -result {0.3010 0.2990}

test sweeps-supply-orders "the larger segment wins whether it is the low or the high one, on either edge" -body {
    list [format %.4f [dict get [sensitivity supply low [supply_delays {8.16 8.0 7.96} {8.0 8.0 8.0}]] sv]] \
        [format %.4f [dict get [sensitivity supply high [supply_delays {8.04 8.0 7.84} {8.0 8.0 8.0}]] sv]] \
        [format %.4f [dict get [sensitivity supply fall [supply_delays {8.04 8.0 7.96} {8.0 8.0 8.16}]] sv]]
} -result {0.2000 0.2000 0.2000}

test sweeps-supply-no-delay "a run that gave no delay at 1.98 V fails" -body {
    set delays [dict remove [supply_delays {8.2 8.0 7.9} {8.1 8.0 7.95}] td_fall_198_ns]
    catch {sensitivity supply missing $delays} message
    string match {ngspice: run in * reports *} $message
} -result 1

# S_T worked by hand: 0.2 ns over 8.0 ns and 27 C is 925.9 ppm/C, and 0.3 ns
# over 8.0 ns and 58 C is 646.6 ppm/C.
test sweeps-temperature-hand "st_ppm is the largest of the four segments, worked by hand" -body {
    format %.1f [dict get [sensitivity temperature hand [temperature_delays {8.2 8.0 7.7} {8.1 8.0 7.8}]] st_ppm]
} -result {925.9}

test sweeps-temperature-edge "a segment just past 1000 ppm/C gives 1001 and one just inside gives 999" -body {
    list [format %.1f [dict get [sensitivity temperature past [temperature_delays {7.783784 8.0 8.0} {8.0 8.0 8.0}]] st_ppm]] \
        [format %.1f [dict get [sensitivity temperature inside [temperature_delays {7.784216 8.0 8.0} {8.0 8.0 8.0}]] st_ppm]]
} -result {1001.0 999.0}

test sweeps-temperature-orders "the larger segment wins whether it is the cold or the hot one, on either edge" -body {
    list [format %.1f [dict get [sensitivity temperature cold [temperature_delays {7.8 8.0 8.1} {8.0 8.0 8.0}]] st_ppm]] \
        [format %.1f [dict get [sensitivity temperature hot [temperature_delays {7.95 8.0 8.5} {8.0 8.0 8.0}]] st_ppm]] \
        [format %.1f [dict get [sensitivity temperature fall [temperature_delays {8.0 8.0 8.0} {8.0 8.0 7.5}]] st_ppm]]
} -result {925.9 1077.6 1077.6}

test sweeps-temperature-no-delay "a run that gave no delay at 0 C fails" -body {
    set delays [dict remove [temperature_delays {8.2 8.0 7.7} {8.1 8.0 7.8}] td_rise_0_ns]
    catch {sensitivity temperature missing $delays} message
    string match {ngspice: run in * reports *} $message
} -result 1

# second simulations at tt on the schematic netlists

test sweeps-temperature-netlist "the bench's delays at 85 C equal the delay bench with the temperature set in the netlist" -body {
    set bench [sweep_run temperature [dict get $corners tt] [bench_text temperature]]
    set netlist [sweep_run delay_85 [dict replace [dict get $corners tt] temp 85] [bench_text delay]]
    puts [format "    85 C: bench %.4f and %.4f ns, netlist %.4f and %.4f ns; st_ppm %.0f" \
        [dict get $bench td_rise_85_ns] [dict get $bench td_fall_85_ns] [dict get $netlist td_rise_ns] \
        [dict get $netlist td_fall_ns] [dict get $bench st_ppm]]
    list [expr {abs([dict get $bench td_rise_85_ns] / [dict get $netlist td_rise_ns] - 1) < 1e-3}] \
        [expr {abs([dict get $bench td_fall_85_ns] / [dict get $netlist td_fall_ns] - 1) < 1e-3}] \
        [expr {abs([dict get $bench td_rise_0_ns] / [dict get $netlist td_rise_ns] - 1) > 0.02}]
} -result {1 1 1}

test sweeps-supply-netlist "the bench's delays at 1.62 V equal the delay bench with the supply set in the netlist" -body {
    set bench [sweep_run supply [dict get $corners tt] [bench_text supply]]
    set netlist [sweep_run delay_162 [dict replace [dict get $corners tt] vdd 1.62] [bench_text delay]]
    puts [format "    1.62 V: bench %.4f and %.4f ns, netlist %.4f and %.4f ns; sv %.3f" \
        [dict get $bench td_rise_162_ns] [dict get $bench td_fall_162_ns] [dict get $netlist td_rise_ns] \
        [dict get $netlist td_fall_ns] [dict get $bench sv]]
    list [expr {abs([dict get $bench td_rise_162_ns] / [dict get $netlist td_rise_ns] - 1) < 1e-3}] \
        [expr {abs([dict get $bench td_fall_162_ns] / [dict get $netlist td_fall_ns] - 1) < 1e-3}]
} -result {1 1}

cleanupTests
