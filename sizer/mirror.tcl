# Mirror candidates

namespace eval ::komdelay::mirror {
    variable frequency 1e7
    variable charge_points 4
    variable model sky130_fd_pr__nfet_01v8
}

# Deck that finds the source node's two voltages and each candidate's currents there
#
# The armed element gives the source node's voltage with QB held at the end
# of the first window, and again lower by the drop that QB takes while Q
# rises to Vtn. Each candidate then runs as a lone pair on ICTRL with its
# output drain held at both voltages, and its drain charge is summed from the
# admittance of the drain between VSS and the first voltage.
proc ::komdelay::mirror::deck {corner instances ictrl first second candidates} {
    variable frequency
    variable charge_points
    variable model
    set supply [dict get $corner vdd]
    set lines [list "* komdelay mirror candidates at [dict get $corner name]" [komdelay::corners::header $corner] ""]
    lappend lines {*}[komdelay::extract::armed_lines $instances $ictrl \
        {"vclk CLK 0 {vdd}" "vclk_i CLK_I 0 {vdd}" "vclkb_i CLKB_I 0 0"} "vqb QB 0 dc $first"]

    lappend lines "* candidates"
    set k 0
    foreach candidate $candidates {
        set size "L=[dict get $candidate L] W=[dict get $candidate W] nf=[dict get $candidate nf]"
        lappend lines "iin_$k VDD gate_$k $ictrl" \
            "Xin_$k gate_$k gate_$k VSS VSS $model $size" \
            "Xout_$k drain_$k gate_$k VSS VSS $model $size" \
            "vdrain_$k drain_$k 0 dc 0 ac 0"
        incr k
    }

    # Each op makes a new plot, so the voltages are kept in control variables.
    set count [llength $candidates]
    lappend lines "" .control "set num_threads=1" op "let source_first = v(cs)" "print source_first" \
        "set first_v = \$&source_first"
    for {set point 0} {$point <= $charge_points} {incr point} {
        lappend lines "let level = source_first * $point / $charge_points" "set level_$point = \$&level"
    }
    lappend lines "alter vqb dc = $second" op "let source_second = v(cs)" "print source_second" \
        "set second_v = \$&source_second"
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "alter vdrain_$k dc = \$first_v"
    }
    lappend lines op
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "let first_$k = -i(vdrain_$k)" "print first_$k"
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "alter vdrain_$k dc = \$second_v"
    }
    lappend lines op
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "let second_$k = -i(vdrain_$k)" "print second_$k"
    }

    # drain capacitance from VSS to the first voltage
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "alter vdrain_$k acmag = 1"
    }
    for {set point 0} {$point <= $charge_points} {incr point} {
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "alter vdrain_$k dc = \$level_$point"
        }
        lappend lines "ac lin 1 $frequency $frequency"
        for {set k 0} {$k < $count} {incr k} {
            lappend lines [format "let drain_%d_%02d = -imag(i(vdrain_%d)) / (2 * pi * %g)" $k $point $k $frequency] \
                [format "print drain_%d_%02d" $k $point]
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Measure every candidate at one corner
#
# first and second are QB's two held voltages. Each candidate comes back with
# its ratio and drain charge added.
proc ::komdelay::mirror::measure {corner instances ictrl first second candidates folder} {
    variable charge_points
    set log [komdelay::ngspice::run $folder [deck $corner $instances $ictrl $first $second $candidates]]
    set where [file join $folder run.log]
    set names {source_first source_second}
    for {set k 0} {$k < [llength $candidates]} {incr k} {
        lappend names first_$k second_$k
        for {set point 0} {$point <= $charge_points} {incr point} {
            lappend names [format drain_%d_%02d $k $point]
        }
    }
    set values [komdelay::extract::read_log $log $names $where]
    set source [dict get $values source_first]
    if {$source <= 0} {
        error "mirror: the source node sits at $source V, not above VSS; see $where"
    }

    set result {}
    set k 0
    foreach candidate $candidates {
        set first_current [dict get $values first_$k]
        if {$first_current <= 0} {
            error "mirror: candidate $k carries no current at the source node's voltage; see $where"
        }
        set points {}
        set capacitances {}
        for {set point 0} {$point <= $charge_points} {incr point} {
            lappend points [expr {$source * $point / double($charge_points)}]
            lappend capacitances [dict get $values [format drain_%d_%02d $k $point]]
        }
        dict set candidate ratio [expr {[dict get $values second_$k] / $first_current}]
        dict set candidate accuracy [expr {$first_current / $ictrl}]
        dict set candidate charge [komdelay::extract::trapezoid $points $capacitances]
        dict set candidate source_first $source
        dict set candidate source_second [dict get $values source_second]
        lappend result $candidate
        incr k
    }
    return $result
}
