# Delay model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Hand figures: C1 = 40 fF, C2 = 30 fF, Vtn = 0.59 V, |Vtp| = 0.96 V, kappa = 120 uA/V2
set hand {c1 40e-15 c2 30e-15 vtn 0.59 vtp 0.96 kappa 120e-6}

# By hand: 40 fF * 0.96 V / 7 uA = 5.486 ns
test model-first-term "the first term against a hand calculation" -body {
    format %.3f [expr {[komdelay::model::first_term $hand 7e-6] * 1e9}]
} -result 5.486

# By hand: 6 * (40 fF)^2 * 30 fF * 0.59 V / (120 uA/V2 * (7 uA)^2) = 2.8898e-26 s3, cube root 3.069 ns
test model-second-term "the second term against a hand calculation" -body {
    format %.3f [expr {[komdelay::model::second_term $hand 7e-6] * 1e9}]
} -result 3.069

# By hand: the first term falls by 40 fF * 0.37 V / 7 uA = 2.114 ns and the second
# grows by (0.96 / 0.59)^(1/3) = 1.176 times, 0.540 ns, so the delay falls by 1.574 ns.
test model-threshold-swap "swapping Vtn and |Vtp| moves the delay" -body {
    set swapped [dict replace $hand vtn 0.96 vtp 0.59]
    format %.3f [expr {([komdelay::model::delay $hand 7e-6] - [komdelay::model::delay $swapped 7e-6]) * 1e9}]
} -result 1.574

test model-regeneration "the regeneration time adds to the sum" -body {
    format %.3f [expr {[komdelay::model::delay [dict replace $hand dt 0.5e-9] 7e-6] * 1e9}]
} -result 9.054

test model-missing "a missing figure fails" -body {
    komdelay::model::delay [dict remove $hand kappa] 7e-6
} -returnCodes error -result {model: figure kappa is missing}

test model-nan "a figure that is not a number fails" -body {
    komdelay::model::delay [dict replace $hand c1 nan] 7e-6
} -returnCodes error -result {model: figure c1 is not a positive number: 'nan'}

test model-solve "the solver returns the current that gives the target" -body {
    set ictrl [komdelay::model::solve $hand 8.554e-9 1e-7 1e-3]
    format %.3f [expr {$ictrl * 1e6}]
} -result 7.000

test model-solve-monotonic "a longer target needs a smaller current" -body {
    set currents {}
    foreach target {4e-9 8e-9 16e-9} {
        lappend currents [komdelay::model::solve $hand $target 1e-7 1e-3]
    }
    expr {[lindex $currents 0] > [lindex $currents 1] && [lindex $currents 1] > [lindex $currents 2]}
} -result 1

test model-solve-inside-short "a target just above the shortest reachable delay is solved" -body {
    set shortest [komdelay::model::delay $hand 20e-6]
    set ictrl [komdelay::model::solve $hand [expr {$shortest * 1.001}] 1e-6 20e-6]
    expr {$ictrl < 20e-6 && $ictrl > 19e-6}
} -result 1

test model-solve-past-short "a target just below the shortest reachable delay names the limit" -body {
    set shortest [komdelay::model::delay $hand 20e-6]
    komdelay::model::solve $hand [expr {$shortest * 0.999}] 1e-6 20e-6
} -returnCodes error -match glob -result {model: * is out of reach: the shortest delay is * at the largest ICTRL of 2e-05 A}

test model-solve-inside-long "a target just below the longest reachable delay is solved" -body {
    set longest [komdelay::model::delay $hand 1e-6]
    set ictrl [komdelay::model::solve $hand [expr {$longest * 0.999}] 1e-6 20e-6]
    expr {$ictrl > 1e-6 && $ictrl < 1.01e-6}
} -result 1

test model-solve-past-long "a target just above the longest reachable delay names the limit" -body {
    set longest [komdelay::model::delay $hand 1e-6]
    komdelay::model::solve $hand [expr {$longest * 1.001}] 1e-6 20e-6
} -returnCodes error -match glob -result {model: * is out of reach: the longest delay is * at the smallest ICTRL of 1e-06 A}

cleanupTests
