# Prediction check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $project tests cases check]

# Run a check procedure and return its error message
proc check_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Row of the table with the given error
proc row {corner label edge error} {
    dict create corner $corner label $label edge $edge ictrl 21e-6 first 4e-9 second 2.4e-9 step 0.5e-9 dt 0.3e-9 \
        predicted [expr {6.7e-9 * (1.0 + $error)}] simulated 6.7e-9 error $error miss [komdelay::check::missed $error]
}

# Read a case file
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# sweep points

test check-currents-decade "five points span a decade around the operating current, which is one of them" -body {
    set currents [komdelay::check::currents 21e-6 5]
    list [format %.4f [expr {[lindex $currents end] / [lindex $currents 0]}]] [expr {[lindex $currents 2] == 21e-6}] \
        [lmap current $currents {komdelay::check::label $current}]
} -result {10.0000 1 {6.64uA 11.8uA 21uA 37.3uA 66.4uA}}

test check-currents-even "an even count would leave the operating current out, and fails" -body {
    check_error komdelay::check::currents 21e-6 6
} -result {check: the sweep needs an odd number of points, five or more, not '6'}

test check-currents-few "three points are fewer than the check needs" -body {
    check_error komdelay::check::currents 21e-6 3
} -result {check: the sweep needs an odd number of points, five or more, not '3'}

test check-currents-zero "a zero operating current fails" -body {
    check_error komdelay::check::currents 0 5
} -result {check: the operating current is not a positive current: '0'}

test check-half-period "the clock half period is 2.5 times the delay on a 5 ns grid, 20 ns at least" -body {
    lmap delay {3e-9 8e-9 8.1e-9 17.6e-9} {format %.3g [komdelay::check::half_period $delay]}
} -result {2e-08 2e-08 2.5e-08 4.5e-08}

test check-half-period-garbled "a delay that is not a number fails" -body {
    check_error komdelay::check::half_period abc
} -result {check: the expected delay is not a positive time: 'abc'}

# the comparison

test check-compare-inside "errors just inside 15 % in both directions pass" -body {
    lmap predicted {7.6635e-9 5.7365e-9} {
        set error [komdelay::check::error_of $predicted 6.7e-9]
        list [format %+.4f $error] [komdelay::check::missed $error]
    }
} -result {{+0.1438 0} {-0.1438 0}}

test check-compare-edge "errors of 14.9 % pass and errors of 15.1 % fail, above and below the simulation" -body {
    lmap share {1.149 1.151 0.851 0.849} {
        komdelay::check::missed [komdelay::check::error_of [expr {6.7e-9 * $share}] 6.7e-9]
    }
} -result {0 1 0 1}

test check-compare-sense "the error is the prediction less the simulation, over the simulation" -body {
    format %+.3f [komdelay::check::error_of 8e-9 10e-9]
} -result {-0.200}

test check-compare-no-delay "a simulated delay of zero fails instead of giving an error" -body {
    check_error komdelay::check::error_of 6.7e-9 0
} -result {check: a delay to compare is not a positive time: '0'}

# worst row of each corner

test check-worst-orders "the largest error in magnitude is picked in either order, above or below" -body {
    set small [row tt 6.64uA rise 0.02]
    set large [row tt 66.4uA fall -0.05]
    set other [row ss_cold 21uA rise 0.01]
    list [dict get [komdelay::check::worst [list $small $large $other]] tt label] \
        [dict get [komdelay::check::worst [list $large $small $other]] tt label] \
        [dict get [komdelay::check::worst [list $other $large $small]] ss_cold label]
} -result {66.4uA 66.4uA 21uA}

# the point runs

test check-read-point "a run's figures are read" -body {
    dict get [komdelay::check::read_point [case_text point_log.txt] point_log.txt] ictrl_fall_ua
} -result {21.08}

test check-read-garbled "a garbled figure in a run fails" -body {
    check_error komdelay::check::read_point [case_text point_garbled.txt] point_garbled.txt
} -result {check: ngspice: figure td_rise_ns is not a number: '6.7x13' in point_garbled.txt}

test check-read-no-delay "a run that measured no falling delay fails" -body {
    check_error komdelay::check::read_point [case_text point_no_delay.txt] point_no_delay.txt
} -result {check: figure td_fall_ns was not printed in point_no_delay.txt}

test check-read-negative "a negative delay fails" -body {
    set log [string map {{td_rise_ns = 6.713} {td_rise_ns = -6.713}} [case_text point_log.txt]]
    check_error komdelay::check::read_point $log point_log.txt
} -result {check: figure td_rise_ns is not a positive number: '-6.713' in point_log.txt}

test check-corner-missing "a corner that the limits file does not have fails before any run" -body {
    check_error komdelay::check::run -corners {tt no_corner}
} -result {check: no corner 'no_corner' in signoff/komdelay.limits.toml}

test check-mirror-missing "a netlist without the mirror output fails" -body {
    set folder [file join $project build tests check]
    file mkdir $folder
    set path [file join $folder no_mirror.spice]
    set channel [open $path w]
    puts $channel [string map {XMMIROUT XMMIRGONE} [project_file netlist/komdelay_8n.spice]]
    close $channel
    string map [list $path PATH] [check_error komdelay::check::mirror_vector $path]
} -result {check: PATH has no mirror output XMMIROUT}

# regeneration time and the rows

test check-regeneration "dt is each edge's delay less its two terms, averaged over the edges" -body {
    set figures {vtn 0.66 vtp 0.97 kappa 3.36e-4 c1 87.5e-15 c2 66.4e-15}
    set point {td_rise_ns 7.0 td_fall_ns 7.2 ictrl_rise_ua 21.0 ictrl_fall_ua 21.0}
    set terms [expr {[komdelay::model::first_term $figures 21e-6] + [komdelay::model::second_term $figures 21e-6]}]
    format %.4f [expr {([komdelay::check::regeneration $figures $point] - (7.1e-9 - $terms)) * 1e9}]
} -result {0.0000}

test check-rows-step "the source node's step term is C1 times the step over ICTRL" -body {
    set figures {vtn 0.66 vtp 0.97 kappa 3.36e-4 c1 88e-15 c2 66e-15 cs_step 0.13}
    set point {td_rise_ns 7.0 td_fall_ns 7.0 ictrl_rise_ua 20.0 ictrl_fall_ua 20.0 window_rise_ns 5 window_fall_ns 5}
    set rows [komdelay::check::rows tt $figures 0.3e-9 [list 20e-6 $point]]
    format %.4f [expr {[dict get [lindex $rows 0] step] * 1e9}]
} -result {0.5720}

test check-rows-no-step "figures without the source node step fail" -body {
    set figures {vtn 0.66 vtp 0.97 kappa 3.36e-4 c1 88e-15 c2 66e-15}
    check_error komdelay::check::rows tt $figures 0.3e-9 {}
} -result {check: the figures of tt hold no source node step}

# One row of a real table, from the figures printed above it
#
# Equation (8) is worked here on its own: first term C1 |Vtp| / I,
# second term (6 C1^2 C2 Vtn / (kappa I^2))^(1/3), plus dt. By hand, for
# tt at 6.881 uA: 87.526 fF x 0.9666 V / 6.881 uA = 12.295 ns; the cube
# root of 6 x (87.526 fF)^2 x 66.381 fF x 0.6598 V / (3.362e-4 A/V2 x
# (6.881 uA)^2) = 5.019 ns; with dt 0.349 ns the delay is 17.663 ns.
test check-table-hand "a printed row agrees with equation (8) worked by hand from the printed figures" -body {
    set text [case_text table_tt.txt]
    regexp -line {^tt\s+(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text -> vtn vtp kappa c1 c2 step dt
    regexp -line {^tt\s+6\.64uA\s+rise\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)} $text -> ictrl first second predicted
    set c1 [expr {$c1 * 1e-15}]
    set c2 [expr {$c2 * 1e-15}]
    set ictrl [expr {$ictrl * 1e-6}]
    set worked [expr {($c1 * $vtp / $ictrl + pow(6.0 * $c1 * $c1 * $c2 * $vtn / ($kappa * $ictrl * $ictrl), 1.0 / 3.0)) * 1e9 + $dt}]
    list [expr {abs($worked - $predicted) < 0.005}] [expr {abs($predicted - 17.663) < 0.005}] \
        [expr {abs($first - 12.295) < 0.002}] [expr {abs($second - 5.019) < 0.002}]
} -result {1 1 1 1}

# the listed misses

test check-listed-rows "only the pending rows under check:prediction are read" -body {
    komdelay::check::listed [file join $cases pending_rows.txt]
} -result {check:prediction:ss_cold:6.64uA {-15.8 % at ss_cold, rise} check:prediction:ff_hot:* {every point of ff_hot}}

test check-listed-missing "a pending list that cannot be read fails" -body {
    string map [list $cases CASES] [check_error komdelay::check::listed [file join $cases no_such_pending]]
} -result {check: cannot read the pending list CASES/no_such_pending}

test check-listed-garbled "a pending row without a reason fails" -body {
    string map [list $cases CASES] [check_error komdelay::check::listed [file join $cases pending_garbled.txt]]
} -result {check: CASES/pending_garbled.txt: a row has no reason: 'check:prediction:tt:21uA'}

test check-judge "a miss is unlisted unless a row matches it, and a row with no miss is stale" -body {
    set rows [list [row ss_cold 6.64uA rise -0.158] [row ss_cold 6.64uA fall -0.149] [row tt 66.4uA fall 0.2] \
        [row tt 21uA rise 0.01]]
    set verdict [komdelay::check::judge $rows {check:prediction:ss_cold:6.64uA a check:prediction:tt:21uA b} 0]
    list [lmap row [dict get $verdict unlisted] {komdelay::check::key $row}] \
        [lmap row [dict get $verdict listed] {komdelay::check::key $row}] [dict get $verdict stale]
} -result {check:prediction:tt:66.4uA check:prediction:ss_cold:6.64uA check:prediction:tt:21uA}

test check-judge-partial "a row for a corner that was not run is stale only when every corner ran" -body {
    set rows [list [row tt 21uA rise 0.01]]
    list [dict get [komdelay::check::judge $rows {check:prediction:fs:* a} 0] stale] \
        [dict get [komdelay::check::judge $rows {check:prediction:fs:* a} 1] stale]
} -result {{} check:prediction:fs:*}

test check-judge-wide-row "the old row over the whole check would list every miss, so it is stale when nothing misses" -body {
    dict get [komdelay::check::judge [list [row tt 21uA rise 0.01]] {check:prediction* a} 1] stale
} -result {check:prediction*}

test check-status "an unlisted miss or a stale row fails the check, and listed misses alone do not" -body {
    set row [row tt 66.4uA fall 0.2]
    lmap verdict [list [dict create unlisted [list $row] listed {} stale {}] [dict create unlisted {} listed {} stale {check:prediction:tt:*}] \
        [dict create unlisted {} listed [list $row] stale {}] [dict create unlisted {} listed {} stale {}]] {
        komdelay::check::status $verdict
    }
} -result {1 1 0 0}

test check-status-garbled "a verdict without its lists fails" -body {
    check_error komdelay::check::status {unlisted {}}
} -result {check: the verdict holds no listed}

# the planted fault

test check-fault-applies "the swapped-threshold patch applies to a copy and moves the first term by Vtn over |Vtp|" -body {
    set folder [file join $project build tests check fault]
    file delete -force $folder
    file mkdir [file join $folder sizer]
    file copy [file join $project sizer model.tcl] [file join $folder sizer model.tcl]
    exec patch -s -p1 -d $folder -i [file join $project tests faults vt_swap.patch]
    set child [interp create]
    $child eval [list source [file join $folder sizer model.tcl]]
    set figures {vtn 0.66 vtp 0.97 kappa 3.36e-4 c1 88e-15 c2 66e-15}
    set ratio [expr {[$child eval [list komdelay::model::first_term $figures 21e-6]] / [komdelay::model::first_term $figures 21e-6]}]
    interp delete $child
    format %.4f $ratio
} -result {0.6804}

cleanupTests
