# Sizing rules

namespace eval ::komdelay::rules {
    # Grids and smallest device of the kit's 1.8 V devices, in um. The layout
    # generator needs a finger width on 0.02 um, so that its contact strips
    # come out an even number of its 0.005 um units high.
    variable grid 0.01
    variable width_grid 0.02
    variable min_width 0.42
    variable min_length 0.15
}

# Fail with one line about a rule
proc ::komdelay::rules::fail {text} {
    throw {KOMDELAY RULES} "size: $text"
}

# Round a size in um onto the kit's grid, upward or to the nearest point
proc ::komdelay::rules::snap {value {direction nearest} {step ""}} {
    variable grid
    if {$step eq ""} {
        set step $grid
    }
    if {![komdelay::sizes::finite $value] || $value <= 0} {
        fail "cannot round '$value' onto the grid"
    }
    set steps [expr {$value / $step}]
    switch -- $direction {
        up      { set steps [expr {ceil($steps - 1e-9)}] }
        nearest { set steps [expr {round($steps)}] }
        default { fail "unknown rounding '$direction'" }
    }
    return [plain [expr {$steps * $step}]]
}

# Write a size in um without trailing zeros, as the schematic carries it
proc ::komdelay::rules::plain {value} {
    set text [string trimright [format %.3f $value] 0]
    return [string trimright $text .]
}

# Check a width and length against the kit's smallest device
proc ::komdelay::rules::device {who width length {fingers 1}} {
    variable min_width
    variable min_length
    variable width_grid
    if {$width / $fingers < $min_width - 1e-9} {
        fail [format "%s: a finger %.3f um wide is narrower than the kit's %.2f um" $who [expr {$width / $fingers}] $min_width]
    }
    if {$length < $min_length - 1e-9} {
        fail [format "%s: L = %.3f um is shorter than the kit's %.2f um" $who $length $min_length]
    }
    return [dict create W [plain [expr {$fingers * [snap [expr {$width / $fingers}] nearest $width_grid]}]] L [snap $length] nf $fingers]
}

# Width of M1 from the mismatch budget and the regeneration budget
#
# One edge moves by term1 * dVtp / |Vtp|, so its 3 sigma stays inside the
# budget when the gate area is at least (3 Avt term1 / (|Vtp| budget))^2.
# kappa grows with W at a fixed L, and the second term falls as kappa^(-1/3),
# so the regeneration budget gives a least width from the measured kappa.
proc ::komdelay::rules::m1 {figures ictrl now budgets} {
    set length [dict get $now L]
    set term1 [komdelay::model::first_term $figures $ictrl]
    set term2 [komdelay::model::second_term $figures $ictrl]
    set area [expr {pow(3.0 * [dict get $budgets avt_p] * $term1 / ([dict get $figures vtp] * [dict get $budgets m1_mismatch]), 2)}]
    set by_mismatch [expr {$area / $length}]
    set term2_limit [expr {[dict get $budgets regeneration] * [dict get $budgets target]}]
    set by_regeneration [expr {[dict get $now W] * pow($term2 / $term2_limit, 3)}]
    set width [snap [expr {max($by_mismatch, $by_regeneration)}] up $komdelay::rules::width_grid]
    set binding [expr {$by_mismatch >= $by_regeneration ? "mismatch" : "regeneration"}]
    return [dict create size [device M1 $width $length] by_mismatch $by_mismatch \
        by_regeneration $by_regeneration binding $binding term1 $term1 term2 $term2]
}

# Width of the node capacitor for a total node capacitance
#
# The rest of the node, its wiring and the capacitor itself are measured, and
# the capacitor scales with its width at a fixed length and finger count.
proc ::komdelay::rules::node_capacitor {target wiring measured own now} {
    set rest [expr {$measured - $own}]
    set wanted [expr {$target - $wiring - $rest}]
    if {$own <= 0} {
        fail "the node capacitor's own capacitance is not positive ($own F)"
    }
    if {$wanted <= 0} {
        fail [format "the node already holds %.1f fF without its capacitor, above the %.1f fF wanted" \
            [expr {($wiring + $rest) * 1e15}] [expr {$target * 1e15}]]
    }
    set fingers [dict get $now nf]
    set width [expr {[dict get $now W] * $wanted / $own}]
    set width [plain [expr {$fingers * [snap [expr {$width / $fingers}] nearest $komdelay::rules::width_grid]}]]
    return [dict create size [device "node capacitor" $width [dict get $now L] $fingers] wanted $wanted rest $rest]
}

# Choose the mirror from measured candidates
#
# Each candidate is a dict of L, W, ratio (output current at the later
# instant over the earlier one), accuracy (output current at the earlier
# instant over ICTRL) and charge (the drain's charge at the source node's
# voltage). The shortest candidate that meets the ratio, copies ICTRL within
# its accuracy and keeps its drain charge inside its budget wins. With none,
# the first rule that stops the candidates is named.
proc ::komdelay::rules::mirror {candidates ictrl budgets} {
    if {[llength $candidates] == 0} {
        fail "no mirror candidate was measured"
    }
    set bound [dict get $budgets mirror_ratio]
    set charge_limit [expr {[dict get $budgets drain_charge] * $ictrl}]
    set accuracy [dict get $budgets mirror_accuracy]
    foreach candidate $candidates {
        foreach key {L ratio accuracy charge} {
            if {![dict exists $candidate $key] || ![komdelay::sizes::finite [dict get $candidate $key]]} {
                fail "mirror candidate at L = [expr {[dict exists $candidate L] ? [dict get $candidate L] : "?"}] um has no finite $key"
            }
        }
    }
    set best ""
    set heavy ""
    set loose ""
    foreach entry [lsort -real -index 1 [lmap candidate $candidates {list $candidate [dict get $candidate L]}]] {
        set candidate [lindex $entry 0]
        set ratio [dict get $candidate ratio]
        set charge [dict get $candidate charge]
        set copy [dict get $candidate accuracy]
        if {$best eq "" || $ratio > [dict get $best ratio]} {
            set best $candidate
        }
        if {$ratio >= $bound} {
            if {abs($copy - 1.0) > $accuracy} {
                if {$loose eq ""} {
                    set loose $candidate
                }
                continue
            }
            if {$charge <= $charge_limit} {
                return $candidate
            }
            if {$heavy eq ""} {
                set heavy $candidate
            }
        }
    }
    if {$heavy eq "" && $loose ne ""} {
        fail [format "no mirror on the grid meets the current ratio %.4f at ss_cold and copies ICTRL within %.1f %%: the shortest that meets the ratio copies it to %.4f" \
            $bound [expr {$accuracy * 100}] [dict get $loose accuracy]]
    }
    if {$heavy ne ""} {
        fail [format "no mirror on the grid meets the current ratio %.4f at ss_cold within its drain charge: the shortest that meets the ratio, L = %s um, holds %.2f fC, %.3f ns at ICTRL against %.3f ns" \
            $bound [dict get $heavy L] [expr {[dict get $heavy charge] * 1e15}] [expr {[dict get $heavy charge] / $ictrl * 1e9}] \
            [expr {[dict get $budgets drain_charge] * 1e9}]]
    }
    fail [format "no mirror on the grid meets the current ratio %.4f at ss_cold: the best is %.4f at L = %s um, short by %.4f" \
        $bound [dict get $best ratio] [dict get $best L] [expr {$bound - [dict get $best ratio]}]]
}

# Mirror widths for each candidate length at a current per square
proc ::komdelay::rules::mirror_candidates {ictrl budgets} {
    set squares [expr {$ictrl / [dict get $budgets mirror_square_current]}]
    set result {}
    foreach length [dict get $budgets mirror_lengths] {
        set width [snap [expr {$squares * $length}] nearest $komdelay::rules::width_grid]
        lappend result [device mirror $width $length]
    }
    return $result
}

# Check that t'd lies inside its window on both edges
#
# The discharged node must have settled below 50 mV before its thyristor is
# disarmed, and the delay with t'd must stay inside the given share of the
# shortest half period.
proc ::komdelay::rules::enable_window {figures half_period share} {
    set result {}
    foreach edge {rise fall} {
        foreach name [list td_${edge}_ns tdp_${edge}_ns settle_${edge}_ns] {
            if {![dict exists $figures $name] || ![komdelay::sizes::finite [dict get $figures $name]]} {
                fail "the enable window needs a finite $name"
            }
        }
        set enable [dict get $figures tdp_${edge}_ns]
        set low [dict get $figures settle_${edge}_ns]
        set high [expr {$share * $half_period - [dict get $figures td_${edge}_ns]}]
        dict set result $edge [dict create tdp $enable low $low high $high inside [expr {$enable >= $low && $enable <= $high}]]
    }
    return $result
}
