# Element tests at schematic level

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Check that a figure lies inside a window
proc within {figures name low high} {
    set value [dict get $figures $name]
    if {$value < $low || $value > $high} {
        return "$name = $value, outside $low to $high"
    }
    return ok
}

# Functional checks at three corners
foreach corner {tt ss_cold ff_hot_lowv} {
    test functional-$corner "both edges come out, not inverted, and hold with the clock stopped, at $corner" -body {
        set figures [run_element functional $corner tests/cases/functional.sp]
        set vdd [dict get $::corners $corner vdd]
        set high [expr {0.9 * $vdd}]
        set low [expr {0.1 * $vdd}]
        set result {}
        foreach {name low_limit high_limit} [list \
            td_rise_ns 4 16  td_fall_ns 4 16  td_rise_outb_ns 4 16 \
            out_rise_v $high 2  outb_rise_v -0.1 $low  out_fall_v -0.1 $low  outb_fall_v $high 2 \
            out_high_v $high 2  outb_high_v -0.1 $low  out_low_v -0.1 $low  outb_low_v $high 2 \
            idd_high_na 0 1000  idd_low_na 0 1000] {
            set verdict [within $figures $name $low_limit $high_limit]
            if {$verdict ne "ok"} {
                lappend result $verdict
            }
        }

        # The first edge after 1 us stopped high must have the usual delay.
        set stop [dict get $figures td_stop_high_ns]
        set usual [dict get $figures td_fall_ns]
        if {abs($stop - $usual) > 0.05 * $usual} {
            lappend result "td_stop_high_ns = $stop against td_fall_ns = $usual"
        }
        join $result \n
    } -result {}
}

# Sense latch switches after regeneration, not on the linear discharge
test latch-order-ss_cold "OUT falls only after QB has risen, and rises only after Q has, at ss_cold" -body {
    set figures [run_element latch_order ss_cold tests/cases/latch_order.sp]
    list [expr {[dict get $figures out_after_qb_ns] > 0}] [expr {[dict get $figures out_after_q_ns] > 0}]
} -result {1 1}

# Power-down after a completed edge
test pd-after-edge-tt "with CLK still from 20 ns before PD, OUT keeps its level through the power-down and after it" -body {
    set figures [run_element pd_after_edge tt tests/cases/pd_after_edge.sp]
    list [within $figures out_fall_ns 4 16] [within $figures out_in_pd_v -0.1 0.18] [within $figures out_after_v -0.1 0.18]
} -result {ok ok ok}

# Power-down on a clock edge, against the port rule
test pd-during-edge-tt "with PD asserted on a falling CLK edge, OUT stays high through the power-down and falls after PD is released" -body {
    set figures [run_element pd_during_edge tt tests/cases/pd_during_edge.sp]
    list [within $figures out_in_pd_v 1.62 1.9] [within $figures out_after_release_ns 4 20]
} -result {ok ok}

# Rise and fall match without mismatch
test skew-tt "the rise-minus-fall delay at tt is below 0.1 ns" -body {
    set figures [run_element delay tt benches/element/delay.sp]
    expr {abs([dict get $figures skew_ns]) < 0.1}
} -result 1

# Slow clock edges
test skew-slow-edges-tt "with 1 ns clock edges the rise-minus-fall delay at tt stays below 0.1 ns" -body {
    set figures [run_element delay_slow_edges tt tests/cases/slow_edges.sp]
    expr {abs([dict get $figures skew_ns]) < 0.1}
} -result 1

# Short clock phases
foreach {phase deck figure pulse} {high short_high td_short_fall_ns out_high_ns low short_low td_short_rise_ns out_low_ns} {
    test short-$phase-12ns "a $phase phase of 12 ns at ss_cold gives the usual delay on the next edge" -body {
        set figures [run_element $deck ss_cold tests/cases/$deck.sp]
        set usual [dict get $figures td_normal_ns]
        expr {abs([dict get $figures $figure] - $usual) < 0.02 * $usual}
    } -result 1

    test short-$phase-8ns "a $phase phase of 8.5 ns at ss_cold still gives one output pulse" -body {
        set figures [run_element ${deck}_8ns ss_cold tests/cases/$deck.sp -map [list "t_$phase=12n" "t_$phase=8.5n"]]
        expr {[dict get $figures $pulse] > 4.0}
    } -result 1
}

# Keepers on the disarmed thyristor
foreach corner {ss_cold ff_cold} {
    test inner-nodes-$corner "the inner nodes of the disarmed thyristor stay near their rails at $corner" -body {
        set figures [run_element inner_nodes $corner tests/cases/inner_nodes.sp]
        list [within $figures p_over_vdd_v -0.1 0.1] [within $figures left_n_min -0.1 0.1] [within $figures left_d_min -0.4 0.1]
    } -result {ok ok ok}
}

# Skew keeps its sign
test skew-sign-negative "a longer fall delay gives a negative skew_ns" -body {
    set figures [run_element skew_negative tt benches/element/delay.sp -extra "Cextra Q VSS 40f"]
    set skew [dict get $figures skew_ns]
    set difference [expr {[dict get $figures td_rise_ns] - [dict get $figures td_fall_ns]}]
    list [expr {$skew < -1.0}] [expr {abs($skew - $difference) < 1e-4}]
} -result {1 1}

test skew-sign-positive "a longer rise delay gives a positive skew_ns" -body {
    set figures [run_element skew_positive tt benches/element/delay.sp -extra "Cextra QB VSS 40f"]
    set skew [dict get $figures skew_ns]
    set difference [expr {[dict get $figures td_rise_ns] - [dict get $figures td_fall_ns]}]
    list [expr {$skew > 1.0}] [expr {abs($skew - $difference) < 1e-4}]
} -result {1 1}

# Idle bench against a second measurement of the same waveforms
#
# The bench measures each delay with trig and targ. Here the crossing times of
# CLK and OUT are found apart with when and subtracted.
test idle-second-measurement-tt "the idle bench's delays agree with the crossing times of the same waveforms" -body {
    set map [list \
        "let td_rise_ns = td_rise_s * 1e9" \
        "let td_rise_ns = td_rise_s * 1e9\nmeas tran clk_up when v(clk)=\$&half rise=1\nmeas tran out_up when v(out)=\$&half rise=1\nlet rise_again_ns = (out_up - clk_up) * 1e9\nprint rise_again_ns" \
        "let td_fall_ns = td_fall_s * 1e9" \
        "let td_fall_ns = td_fall_s * 1e9\nmeas tran clk_down when v(clk)=\$&half fall=1\nmeas tran out_down when v(out)=\$&half fall=1\nlet fall_again_ns = (out_down - clk_down) * 1e9\nprint fall_again_ns"]
    set figures [run_element idle_again tt benches/element/idle.sp -map $map]
    puts "  idle bench [dict get $figures td_rise_ns] / [dict get $figures td_fall_ns] ns, crossings [dict get $figures rise_again_ns] / [dict get $figures fall_again_ns] ns"
    list [expr {abs([dict get $figures td_rise_ns] - [dict get $figures rise_again_ns]) < 1e-3}] \
        [expr {abs([dict get $figures td_fall_ns] - [dict get $figures fall_again_ns]) < 1e-3}] \
        [within $figures td_rise_ns 4 16] [within $figures td_fall_ns 4 16]
} -result {1 1 ok ok}

# Idle bench against a 10 us idle
#
# The bench starts from the operating point, which stands for an idle of any
# length. A transient with real 10 us idles must give the same first delays.
test idle-against-transient-tt "the idle bench's delays agree with the first delays after 10 us idles within 0.02 ns" -body {
    set bench [run_element idle_bench tt benches/element/idle.sp]
    set deck [phase_deck idle_10us {20e-9 20e-9 20e-9 20e-9 20e-9 10e-6 10e-6 20e-9} {td_fall_ns fall 3 td_rise_ns rise 4}]
    set transient [run_element idle_10us tt $deck]
    puts "  operating point [dict get $bench td_rise_ns] / [dict get $bench td_fall_ns] ns, 10 us idle [dict get $transient td_rise_ns] / [dict get $transient td_fall_ns] ns"
    list [expr {abs([dict get $bench td_rise_ns] - [dict get $transient td_rise_ns]) < 0.02}] \
        [expr {abs([dict get $bench td_fall_ns] - [dict get $transient td_fall_ns]) < 0.02}]
} -result {1 1}

# Short phases right after an idle
foreach {level phases figure edge count} {
    high {20e-9 20e-9 20e-9 20e-9 20e-9 10e-6 12e-9 20e-9 20e-9} td_short_ns rise 4
    low {20e-9 20e-9 20e-9 20e-9 10e-6 12e-9 20e-9 20e-9} td_short_ns fall 3
} {
    test short-after-idle-$level-ss_cold "a 12 ns phase right after a 10 us $level idle gives the usual delay on the next edge at ss_cold" -body {
        set usual [run_element short_after_idle_usual ss_cold benches/element/delay.sp]
        set deck [phase_deck short_after_idle_$level $phases [list $figure $edge $count]]
        set figures [run_element short_after_idle_$level ss_cold $deck]
        set reference [dict get $usual [expr {$edge eq "rise" ? "td_rise_ns" : "td_fall_ns"}]]
        puts "  after the 12 ns phase [dict get $figures $figure] ns against [format %.4f $reference] ns at 25 MHz"
        expr {abs([dict get $figures $figure] - $reference) < 0.02 * $reference}
    } -result 1
}

# Delay measurement against equation (8)'s first term
#
# 40 fF more on QB adds C*|Vtp|/ICTRL to the rising edge by the first term, with
# |Vtp| taken as 0.96 V and ICTRL as the bench's stand-in current. The second
# term grows too, as C1^(2/3), so the measured step may lie up to 60 % above it.
# The falling edge sees the added capacitance only as C2, inside the second
# term's cube root.
test hand-first-term "the delay bench's step for 40 fF more on QB agrees with C*|Vtp|/ICTRL on the rising edge only" -body {
    set base [run_element hand_base tt benches/element/delay.sp]
    set loaded [run_element hand_loaded tt benches/element/delay.sp -extra "Cextra QB VSS 40f"]
    set hand [expr {40e-15 * 0.96 / ([string trimright $::stand_in_current u] * 1e-6) * 1e9}]
    set rise_ratio [expr {([dict get $loaded td_rise_ns] - [dict get $base td_rise_ns]) / $hand}]
    set fall_ratio [expr {([dict get $loaded td_fall_ns] - [dict get $base td_fall_ns]) / $hand}]
    puts "  rising step [format %.2f $rise_ratio] and falling step [format %.2f $fall_ratio] times the hand figure of [format %.2f $hand] ns"
    list [expr {$rise_ratio > 1.0 && $rise_ratio < 1.6}] [expr {abs($fall_ratio) < 0.4}]
} -result {1 1}

cleanupTests
