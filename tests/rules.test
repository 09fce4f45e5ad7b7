# Sizing rule tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::project tests cases rules]
set folder [file join $::project build tests rules]
file delete -force $folder
file mkdir $folder

# Write a copy of a project file with one change, failing if it does not apply
proc changed_copy {source pattern replacement target} {
    set text [project_file $source]
    if {[regsub $pattern $text $replacement text] != 1} {
        error "the change to $source does not apply"
    }
    set path [file join $::folder $target]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Hand figures: C1 = 80 fF, C2 = 60 fF, Vtn = 0.625 V, |Vtp| = 0.8 V, kappa = 450 uA/V2, at ICTRL = 20 uA
set hand {c1 80e-15 c2 60e-15 vtn 0.625 vtp 0.8 kappa 450e-6}
set m1_budgets {avt_p 5e-3 m1_mismatch 0.08e-9 regeneration 0.3 target 8e-9}

# Mirror budgets: ratio 0.6, 3 % copy, drain charge 1 ns at ICTRL = 20 uA, so 20 fC
set mirror_budgets {mirror_ratio 0.6 mirror_accuracy 0.03 drain_charge 1e-9}
set short_weak {L 0.5 W 1.5 nf 1 ratio 0.52 accuracy 1.004 charge 8e-15}
set middle_good {L 1 W 3 nf 1 ratio 0.61 accuracy 1.012 charge 12e-15}
set long_good {L 1.5 W 4.5 nf 1 ratio 0.66 accuracy 1.02 charge 16e-15}

# Delays for the enable window: 0.75 of a 20 ns half period is 15 ns
set window {td_rise_ns 8.1 tdp_rise_ns 3.0 settle_rise_ns 1.2 td_fall_ns 7.7 tdp_fall_ns 2.5 settle_fall_ns 1.6}

# Grid
test rules-snap-up "rounding up takes the next grid point" -body {
    list [komdelay::rules::snap 1.231 up] [komdelay::rules::snap 1.239 up]
} -result {1.24 1.24}

test rules-snap-nearest "rounding to the nearest grid point goes either way" -body {
    list [komdelay::rules::snap 1.234] [komdelay::rules::snap 1.236] [komdelay::rules::snap 1.234 nearest]
} -result {1.23 1.24 1.23}

test rules-snap-on-grid "a value on the grid stays, written without trailing zeros" -body {
    list [komdelay::rules::snap 1.23 up] [komdelay::rules::snap 1.23] [komdelay::rules::snap 4.00 up] [komdelay::rules::snap 0.42]
} -result {1.23 1.23 4 0.42}

# By hand: 1.125 / 0.02 = 56.25 steps, up to 57; 1.131 / 0.02 = 56.55 and 1.129 / 0.02 = 56.45
test rules-snap-width-grid "widths round on the 0.02 um width grid" -body {
    set step $komdelay::rules::width_grid
    list $step [komdelay::rules::snap 1.125 up $step] [komdelay::rules::snap 1.131 nearest $step] \
        [komdelay::rules::snap 1.129 nearest $step] [komdelay::rules::snap 1.14 up $step]
} -result {0.02 1.14 1.14 1.12 1.14}

test rules-snap-garbled "a garbled, zero or negative value fails" -body {
    lmap value {abc nan 0 -1.2 {}} {
        catch {komdelay::rules::snap $value up} message
        set message
    }
} -result {{size: cannot round 'abc' onto the grid} {size: cannot round 'nan' onto the grid} {size: cannot round '0' onto the grid} {size: cannot round '-1.2' onto the grid} {size: cannot round '' onto the grid}}

test rules-snap-direction "an unknown rounding fails" -body {
    komdelay::rules::snap 1.234 down
} -returnCodes error -result {size: unknown rounding 'down'}

# Smallest device
test rules-device-narrow "a finger just under 0.42 um fails" -body {
    komdelay::rules::device M1 0.419 0.15
} -returnCodes error -result {size: M1: a finger 0.419 um wide is narrower than the kit's 0.42 um}

test rules-device-narrow-finger "four fingers in 1.676 um are each just under 0.42 um and fail" -body {
    komdelay::rules::device MCQN 1.676 1 4
} -returnCodes error -result {size: MCQN: a finger 0.419 um wide is narrower than the kit's 0.42 um}

test rules-device-smallest "a finger exactly 0.42 um wide at L = 0.15 um passes" -body {
    list [komdelay::rules::device M1 0.42 0.15] [komdelay::rules::device MCQN 1.68 1 4]
} -result {{W 0.42 L 0.15 nf 1} {W 1.68 L 1 nf 4}}

test rules-device-short "L just under 0.15 um fails" -body {
    komdelay::rules::device M1 0.84 0.149
} -returnCodes error -result {size: M1: L = 0.149 um is shorter than the kit's 0.15 um}

# M1
# By hand: term1 = 80 fF * 0.8 V / 20 uA = 3.2 ns. term2 = cbrt(6 * (80 fF)^2 * 60 fF * 0.625 V
# / (450 uA/V2 * (20 uA)^2)) = cbrt(1.44e-39 / 1.8e-13) = cbrt(8e-27) = 2 ns.
# area = (3 * 5e-3 V um * 3.2 ns / (0.8 V * 0.08 ns))^2 = (0.75)^2 = 0.5625 um2, so 1.125 um at L = 0.5 um.
# The regeneration bound is 0.3 * 8 ns = 2.4 ns, so W now 1 um gives 1 * (2 / 2.4)^3 = 0.5787 um:
# the mismatch binds and 1.125 um rounds up on the 0.02 um width grid to 1.14 um.
test rules-m1-mismatch "the mismatch width binds when it is the larger" -body {
    set m1 [komdelay::rules::m1 $hand 20e-6 {W 1 L 0.5 nf 1} $m1_budgets]
    list [dict get $m1 binding] [dict get $m1 size] [format %.4f [dict get $m1 by_mismatch]] \
        [format %.4f [dict get $m1 by_regeneration]] [format %.3f [expr {[dict get $m1 term1] * 1e9}]] \
        [format %.3f [expr {[dict get $m1 term2] * 1e9}]]
} -result {mismatch {W 1.14 L 0.5 nf 1} 1.1250 0.5787 3.200 2.000}

# By hand: W now 2 um gives 2 * (2 / 2.4)^3 = 2 * 125 / 216 = 1.1574 um, just above the 1.125 um
# of the mismatch, so the regeneration binds and 1.1574 um rounds up to 1.16 um on the width grid.
test rules-m1-regeneration "the regeneration width binds when it is the larger" -body {
    set m1 [komdelay::rules::m1 $hand 20e-6 {W 2 L 0.5 nf 1} $m1_budgets]
    list [dict get $m1 binding] [dict get $m1 size] [format %.4f [dict get $m1 by_mismatch]] \
        [format %.4f [dict get $m1 by_regeneration]]
} -result {regeneration {W 1.16 L 0.5 nf 1} 1.1250 1.1574}

# Node capacitor
# By hand: rest = 71 - 41 = 30 fF, wanted = 88 - 17 - 30 = 41 fF, so W = 5.2 * 41 / 41 = 5.2 um,
# 1.3 um a finger.
test rules-capacitor-hand "the capacitor that the node already needs keeps its width" -body {
    set capacitor [komdelay::rules::node_capacitor 88e-15 17e-15 71e-15 41e-15 {W 5.2 L 1 nf 4}]
    list [dict get $capacitor size] [format %.1f [expr {[dict get $capacitor wanted] * 1e15}]] \
        [format %.1f [expr {[dict get $capacitor rest] * 1e15}]]
} -result {{W 5.2 L 1 nf 4} 41.0 30.0}

# By hand: rest = 66 - 41 = 25 fF, wanted = 88 - 17 - 25 = 46 fF, W = 5.2 * 46 / 41 = 5.8341 um,
# 1.4585 um a finger, which rounds to 1.46 um, so 5.84 um in four fingers.
test rules-capacitor-grow "a lighter node gets a wider capacitor in whole fingers" -body {
    set capacitor [komdelay::rules::node_capacitor 88e-15 17e-15 66e-15 41e-15 {W 5.2 L 1 nf 4}]
    list [dict get $capacitor size] [format %.1f [expr {[dict get $capacitor wanted] * 1e15}]]
} -result {{W 5.84 L 1 nf 4} 46.0}

# By hand: rest = 112.5 - 41 = 71.5 fF, with 17 fF of wiring 88.5 fF, above 88 fF
test rules-capacitor-full "wiring and the rest of the node past the target fail" -body {
    komdelay::rules::node_capacitor 88e-15 17e-15 112.5e-15 41e-15 {W 5.2 L 1 nf 4}
} -returnCodes error -result {size: the node already holds 88.5 fF without its capacitor, above the 88.0 fF wanted}

test rules-capacitor-own "a capacitor with no positive capacitance of its own fails" -body {
    lmap own {0 -1e-15} {
        catch {komdelay::rules::node_capacitor 88e-15 17e-15 71e-15 $own {W 5.2 L 1 nf 4}} message
        set message
    }
} -result {{size: the node capacitor's own capacitance is not positive (0 F)} {size: the node capacitor's own capacitance is not positive (-1e-15 F)}}

# Mirror
test rules-mirror-shortest "the shortest candidate that meets every budget wins" -body {
    komdelay::rules::mirror [list $short_weak $middle_good $long_good] 20e-6 $mirror_budgets
} -result $middle_good

test rules-mirror-shortest-reversed "the shortest candidate wins when the list runs from long to short" -body {
    komdelay::rules::mirror [list $long_good $middle_good $short_weak] 20e-6 $mirror_budgets
} -result $middle_good

test rules-mirror-skip-heavy "a shorter candidate over its drain charge is passed over" -body {
    set heavy {L 0.5 W 1.5 nf 1 ratio 0.62 accuracy 1.0 charge 21e-15}
    komdelay::rules::mirror [list $long_good $heavy $middle_good] 20e-6 $mirror_budgets
} -result $middle_good

test rules-mirror-skip-loose "a shorter candidate outside its accuracy is passed over" -body {
    set loose {L 0.5 W 1.5 nf 1 ratio 0.62 accuracy 1.04 charge 8e-15}
    komdelay::rules::mirror [list $middle_good $loose] 20e-6 $mirror_budgets
} -result $middle_good

test rules-mirror-ratio-past "a ratio of 0.5999 against 0.6 fails" -body {
    komdelay::rules::mirror [list {L 1 W 3 nf 1 ratio 0.5999 accuracy 1.0 charge 10e-15}] 20e-6 $mirror_budgets
} -returnCodes error -result {size: no mirror on the grid meets the current ratio 0.6000 at ss_cold: the best is 0.5999 at L = 1 um, short by 0.0001}

test rules-mirror-ratio-inside "a ratio of 0.6001 against 0.6 passes" -body {
    komdelay::rules::mirror [list {L 1 W 3 nf 1 ratio 0.6001 accuracy 1.0 charge 10e-15}] 20e-6 $mirror_budgets
} -result {L 1 W 3 nf 1 ratio 0.6001 accuracy 1.0 charge 10e-15}

test rules-mirror-accuracy-past "a copy just outside 3 % on either side fails" -body {
    lmap accuracy {1.0301 0.9699} {
        catch {komdelay::rules::mirror [list [list L 1 W 3 nf 1 ratio 0.61 accuracy $accuracy charge 10e-15]] \
            20e-6 $mirror_budgets} message
        set message
    }
} -result {{size: no mirror on the grid meets the current ratio 0.6000 at ss_cold and copies ICTRL within 3.0 %: the shortest that meets the ratio copies it to 1.0301} {size: no mirror on the grid meets the current ratio 0.6000 at ss_cold and copies ICTRL within 3.0 %: the shortest that meets the ratio copies it to 0.9699}}

test rules-mirror-accuracy-inside "a copy just inside 3 % on either side passes" -body {
    lmap accuracy {1.0299 0.9701} {
        dict get [komdelay::rules::mirror [list [list L 1 W 3 nf 1 ratio 0.61 accuracy $accuracy charge 10e-15]] \
            20e-6 $mirror_budgets] accuracy
    }
} -result {1.0299 0.9701}

# By hand: 1 ns * 20 uA = 20 fC allowed; 20.1 fC is 1.005 ns at 20 uA
test rules-mirror-charge-past "a drain charge just over its budget fails" -body {
    komdelay::rules::mirror [list {L 1 W 3 nf 1 ratio 0.61 accuracy 1.0 charge 20.1e-15}] 20e-6 $mirror_budgets
} -returnCodes error -result {size: no mirror on the grid meets the current ratio 0.6000 at ss_cold within its drain charge: the shortest that meets the ratio, L = 1 um, holds 20.10 fC, 1.005 ns at ICTRL against 1.000 ns}

test rules-mirror-charge-inside "a drain charge just under its budget passes" -body {
    dict get [komdelay::rules::mirror [list {L 1 W 3 nf 1 ratio 0.61 accuracy 1.0 charge 19.9e-15}] 20e-6 $mirror_budgets] L
} -result 1

test rules-mirror-short-first "with no ratio met, the best ratio at the shortest length is named" -body {
    komdelay::rules::mirror [list {L 2 W 6 nf 1 ratio 0.5 accuracy 1.0 charge 10e-15} \
        {L 1 W 3 nf 1 ratio 0.55 accuracy 1.0 charge 10e-15} {L 0.5 W 1.5 nf 1 ratio 0.58 accuracy 1.0 charge 10e-15}] \
        20e-6 $mirror_budgets
} -returnCodes error -result {size: no mirror on the grid meets the current ratio 0.6000 at ss_cold: the best is 0.5800 at L = 0.5 um, short by 0.0200}

test rules-mirror-short-last "with no ratio met, the best ratio at the longest length is named" -body {
    komdelay::rules::mirror [list {L 0.5 W 1.5 nf 1 ratio 0.5 accuracy 1.0 charge 10e-15} \
        {L 1 W 3 nf 1 ratio 0.55 accuracy 1.0 charge 10e-15} {L 2 W 6 nf 1 ratio 0.58 accuracy 1.0 charge 10e-15}] \
        20e-6 $mirror_budgets
} -returnCodes error -result {size: no mirror on the grid meets the current ratio 0.6000 at ss_cold: the best is 0.5800 at L = 2 um, short by 0.0200}

test rules-mirror-empty "an empty candidate list fails" -body {
    komdelay::rules::mirror {} 20e-6 $mirror_budgets
} -returnCodes error -result {size: no mirror candidate was measured}

test rules-mirror-nan "a candidate with no finite ratio fails" -body {
    komdelay::rules::mirror [list $middle_good {L 0.5 W 1.5 nf 1 ratio nan accuracy 1.0 charge 10e-15}] 20e-6 $mirror_budgets
} -returnCodes error -result {size: mirror candidate at L = 0.5 um has no finite ratio}

# A broken measurement at a length past the winner must fail as well, since the
# list is then not the set of candidates that the engine asked for.
test rules-mirror-nan-longer "a candidate with no finite accuracy longer than the winner fails" -body {
    komdelay::rules::mirror [list $middle_good {L 2 W 6 nf 1 ratio 0.7 accuracy nan charge 10e-15}] 20e-6 $mirror_budgets
} -returnCodes error -result {size: mirror candidate at L = 2 um has no finite accuracy}

# By hand: 19 uA / 6.333 uA = 3.00016 squares, so 1.50008, 4.50024 and 6.00032 um, rounded to the grid
test rules-mirror-candidates "each length gets the width of its squares" -body {
    komdelay::rules::mirror_candidates 19e-6 {mirror_square_current 6.333e-6 mirror_lengths {0.5 1.5 2}}
} -result {{W 1.5 L 0.5 nf 1} {W 4.5 L 1.5 nf 1} {W 6 L 2 nf 1}}

test rules-mirror-candidates-short "a candidate length under the kit's smallest fails" -body {
    komdelay::rules::mirror_candidates 19e-6 {mirror_square_current 6.333e-6 mirror_lengths {0.5 0.14}}
} -returnCodes error -result {size: mirror: L = 0.140 um is shorter than the kit's 0.15 um}

# Enable window
# By hand: rise from 1.2 ns to 15 - 8.1 = 6.9 ns, fall from 1.6 ns to 15 - 7.7 = 7.3 ns
test rules-window-inside "t'd inside its window on both edges" -body {
    set result [komdelay::rules::enable_window $window 20 0.75]
    lmap edge {rise fall} {
        set figures [dict get $result $edge]
        list [format %.2f [dict get $figures low]] [format %.2f [dict get $figures high]] [dict get $figures inside]
    }
} -result {{1.20 6.90 1} {1.60 7.30 1}}

test rules-window-low "t'd just before the node settles is outside" -body {
    set result [komdelay::rules::enable_window [dict replace $window tdp_rise_ns 1.19] 20 0.75]
    list [dict get $result rise inside] [dict get $result fall inside]
} -result {0 1}

test rules-window-high "t'd just past the share of the half period is outside" -body {
    set result [komdelay::rules::enable_window [dict replace $window tdp_fall_ns 7.31] 20 0.75]
    list [dict get $result rise inside] [dict get $result fall inside]
} -result {1 0}

test rules-window-missing "a missing figure fails" -body {
    komdelay::rules::enable_window [dict remove $window settle_fall_ns] 20 0.75
} -returnCodes error -result {size: the enable window needs a finite settle_fall_ns}

test rules-window-garbled "a figure that is not a number fails" -body {
    komdelay::rules::enable_window [dict replace $window td_rise_ns nan] 20 0.75
} -returnCodes error -result {size: the enable window needs a finite td_rise_ns}

# Fit
# By hand: the four delays 7.6, 7.9, 8.3 and 8.6 ns give (8.6 + 7.6) / 2 = 8.1 ns
test fit-middle "the middle of the four delays is half way between the longest and shortest" -body {
    format %.3f [komdelay::fit::middle {tt {td_rise_ns 7.6 td_fall_ns 8.3} tt_idle {td_rise_ns 7.9 td_fall_ns 8.6}}]
} -result 8.100

test fit-middle-reordered "the middle does not depend on where the longest and shortest are" -body {
    format %.3f [komdelay::fit::middle {tt {td_rise_ns 8.6 td_fall_ns 7.9} tt_idle {td_rise_ns 8.3 td_fall_ns 7.6}}]
} -result 8.100

test fit-middle-missing "a missing delay fails" -body {
    komdelay::fit::middle {tt {td_rise_ns 7.6 td_fall_ns 8.3} tt_idle {td_rise_ns 7.9}}
} -returnCodes error -match glob -result {*td_fall_ns*}

test fit-middle-not-positive "a zero, negative or garbled delay fails" -body {
    lmap value {0 -8.1 nan} {
        catch {komdelay::fit::middle [list tt {td_rise_ns 7.6 td_fall_ns 8.3} tt_idle [list td_rise_ns $value td_fall_ns 8.6]]} message
        set message
    }
} -result {{fit: tt_idle td_rise_ns is not a positive delay: '0'} {fit: tt_idle td_rise_ns is not a positive delay: '-8.1'} {fit: tt_idle td_rise_ns is not a positive delay: 'nan'}}

# By hand: 8.1 ns less 3.2 ns and 2 ns of the model terms at 20 uA leaves 2.9 ns
test fit-regeneration "the regeneration time is the middle delay less the two terms" -body {
    format %.4f [expr {[komdelay::fit::regeneration $hand 20e-6 8.1] * 1e9}]
} -result 2.9000

# By hand: 17.2783 fF and 17.31562 fF written to four figures
test fit-cell "the wiring goes into the cell on Q and QB" -body {
    komdelay::fit::cell [file join $cases cell.spice] {Q 1.72783e-14 QB 1.731562e-14}
} -result "* fit cell case\n.subckt cell Q QB VDD VSS\nC1 Q VSS 10f\nC2 QB VSS 12f\nCwiring_q Q VSS 17.28f\nCwiring_qb QB VSS 17.32f\n.ends\n"

test fit-cell-zero "no capacitor is added for zero wiring" -body {
    komdelay::fit::cell [file join $cases cell.spice] {Q 0 QB 1.5e-14}
} -result "* fit cell case\n.subckt cell Q QB VDD VSS\nC1 Q VSS 10f\nC2 QB VSS 12f\nCwiring_qb QB VSS 15f\n.ends\n"

test fit-cell-garbled "negative or garbled wiring fails" -body {
    lmap wiring {{Q -1e-15 QB 0} {Q 0 QB abc}} {
        catch {komdelay::fit::cell [file join $cases cell.spice] $wiring} message
        set message
    }
} -result {{fit: the wiring on Q is not a capacitance: '-1e-15'} {fit: the wiring on QB is not a capacitance: 'abc'}}

test fit-cell-no-ends "a netlist with no end of cell fails" -body {
    komdelay::fit::cell [file join $cases cell_no_ends.spice] {Q 1e-15 QB 1e-15}
} -returnCodes error -result "fit: no .ends in [file join $cases cell_no_ends.spice]"

# Engine
test engine-delay "a delay reads with a scale, in exponent form and with seconds" -body {
    lmap text {8n 8e-9 4ns 250p} {format %.3e [komdelay::engine::delay_value $text]}
} -result {8.000e-09 8.000e-09 4.000e-09 2.500e-10}

test engine-delay-garbled "a garbled delay fails" -body {
    lmap text {8x {} -1n n} {
        catch {komdelay::engine::delay_value $text} message
        set message
    }
} -result {{size: the delay '8x' is not a time such as 8n} {size: the delay '' is not a time such as 8n} {size: the delay '-1n' is not a time such as 8n} {size: the delay 'n' is not a time such as 8n}}

test engine-delay-zero "a zero delay fails" -body {
    komdelay::engine::delay_value 0n
} -returnCodes error -result {size: the delay '0n' is not positive}

test engine-inputs "the committed inputs read with every budget and a size for every device" -body {
    set inputs [komdelay::engine::inputs [file join $::project sizes komdelay_8n.inputs.tcl]]
    set missing {}
    foreach key $komdelay::engine::budget_keys {
        if {![dict exists $inputs budgets $key]} {
            lappend missing $key
        }
    }
    list [dict get $inputs cell] [dict get $inputs template] $missing \
        [dict size [dict get $inputs device_role]] [dict size [dict get $inputs sizes devices]]
} -result {komdelay_8n xschem/komdelay_8n_template.sch {} 98 98}

test engine-inputs-budget-missing "inputs with a budget missing fail" -body {
    set path [changed_copy sizes/komdelay_8n.inputs.tcl {\n\s*avt_p\s+[^\n]*} "" budget_missing.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder budget_missing.tcl]: budget avt_p is missing"]

test engine-inputs-node-capacitance "inputs without co-sized node sizes need the node capacitance budget" -body {
    set path [changed_copy sizes/komdelay_8n.inputs.tcl {\nset node_sizes [^\n]*} "" no_node_sizes.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder no_node_sizes.tcl]: budget node_capacitance is missing"]

test engine-inputs-variant "a variant's inputs take the 8 ns element's roles and budgets and change only theirs" -body {
    set inputs [komdelay::engine::inputs [file join $::project sizes komdelay_4n.inputs.tcl]]
    list [dict get $inputs cell] [dict get $inputs budgets ictrl_most] [dict get $inputs budgets ictrl_least] \
        [dict get $inputs sizes iref_ua] [dict size [dict get $inputs device_role]]
} -result {komdelay_4n 150 1 38.0 98}

test engine-inputs-variant-unknown "a variant that changes a budget the base does not set fails" -body {
    set path [changed_copy sizes/komdelay_4n.inputs.tcl {ictrl_most( +)150} {ictrl_mist\1150} variant_unknown.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder variant_unknown.tcl] changes the budget ictrl_mist, which sizes/komdelay_8n.inputs.tcl does not set"]

test engine-inputs-variant-base-missing "a variant whose base cannot be read fails" -body {
    set path [changed_copy sizes/komdelay_4n.inputs.tcl {set base_inputs [^\n]*} "set base_inputs sizes/none.inputs.tcl" variant_base.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder variant_base.tcl] takes its inputs from sizes/none.inputs.tcl, which cannot be read"]

test engine-inputs-budget-garbled "inputs with a budget that is not a number fail" -body {
    set path [changed_copy sizes/komdelay_8n.inputs.tcl {(\n\s*drain_charge\s+)[^\n]*} {\1abc} budget_garbled.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder budget_garbled.tcl]: budget drain_charge is not a positive number: 'abc'"]

test engine-inputs-length-garbled "inputs with one mirror length that is not a number fail" -body {
    set path [changed_copy sizes/komdelay_8n.inputs.tcl {(\n\s*mirror_lengths\s+)[^\n]*} {\1{0.5 1 x}} length_garbled.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder length_garbled.tcl]: budget mirror_lengths is not a positive number: '0.5 1 x'"]

test engine-inputs-template "inputs with no template fail" -body {
    set path [changed_copy sizes/komdelay_8n.inputs.tcl {\nset template [^\n]*} "" no_template.tcl]
    list [catch {komdelay::engine::inputs $path} message] $message
} -result [list 1 "size: [file join $folder no_template.tcl] sets no 'template'"]

test engine-inputs-missing "a missing inputs file fails" -body {
    komdelay::engine::inputs [file join $folder nothing.tcl]
} -returnCodes error -result "sizes: cannot read [file join $folder nothing.tcl]"

test engine-state-missing "a missing state file gives no state" -body {
    komdelay::engine::state [file join $folder nothing.tcl]
} -result {}

test engine-state-error "a state file that stops with an error fails" -body {
    komdelay::engine::state [file join $cases state_error.tcl]
} -returnCodes error -result "size: [file join $cases state_error.tcl] does not run: the state file stops here"

test engine-state-case "a state file gives each value that it sets" -body {
    komdelay::engine::state [file join $cases state.tcl]
} -result {wiring {Q 1.7e-14 QB 1.9e-14} wiring_source build/signoff/komdelay/netlists/komdelay_8n.spice dt_s 1.5e-09 figures {vtn 0.66 vtp 0.97 kappa 3.6e-4 c1 8.7e-14 c2 6.7e-14 cs_step 0.13} target_delay_ns 8 extracted_offset_ns 1.25}

test engine-state-committed "the committed sizes give the state that they write" -body {
    set text [project_file sizes/komdelay_8n.tcl]
    set state [komdelay::engine::state [file join $::project sizes komdelay_8n.tcl]]

    # read the written values straight from the text
    foreach name {dt_s extracted_offset_ns} {
        if {![regexp "(?n)^set $name (\\S+)\$" $text -> written($name)]} {
            error "sizes/komdelay_8n.tcl sets no $name"
        }
    }
    if {![regexp {(?n)^set wiring \{([^\}]*)\}$} $text -> written(wiring)]} {
        error "sizes/komdelay_8n.tcl sets no wiring"
    }
    set figures [dict get $state figures]
    set numbers [lmap name {vtn vtp kappa c1 c2 cs_step} {
        expr {[dict exists $figures $name] && [komdelay::sizes::finite [dict get $figures $name]] && [dict get $figures $name] > 0}
    }]
    list [expr {[dict get $state dt_s] eq $written(dt_s)}] \
        [expr {[dict get $state extracted_offset_ns] eq $written(extracted_offset_ns)}] \
        [expr {[dict get $state wiring] eq $written(wiring)}] [lsort [dict keys [dict get $state wiring]]] $numbers
} -result {1 1 1 {Q QB} {1 1 1 1 1 1}}

# By hand: 80 + 13 = 93 fF on C1 from QB and 60 + 17 = 77 fF on C2 from Q
test engine-with-wiring "QB's wiring goes on C1 and Q's on C2" -body {
    set figures [komdelay::engine::with_wiring $hand {Q 17e-15 QB 13e-15}]
    list [format %.1f [expr {[dict get $figures c1] * 1e15}]] [format %.1f [expr {[dict get $figures c2] * 1e15}]] \
        [dict get $figures vtn]
} -result {93.0 77.0 0.625}

test engine-row "one round as a table line" -body {
    set row {round 1 ictrl 19.257e-6 m1 {W 3.66 L 0.5 nf 1} capacitor {W 5.16 L 1 nf 4} mirror {W 4.56 L 1.5 nf 1}
        c1 87.21e-15 c2 68.82e-15 dt 1.562e-9 predicted 8e-9 simulated 8.338}
    list [komdelay::engine::row_text $row "#"] [komdelay::engine::row_text [dict replace $row round 0 predicted ""]]
} -result {{#     1   19.257   3.66   5.16   4.56/1.5    87.21   68.82   1.562     8.000     8.338} {0   19.257   3.66   5.16   4.56/1.5    87.21   68.82   1.562         -     8.338}}

cleanupTests
