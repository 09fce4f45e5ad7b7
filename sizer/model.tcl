# Thyristor delay model

namespace eval ::komdelay::model {
    variable required {c1 c2 vtn vtp kappa}
}

# Check that a figures dict holds every term of equation (8)
proc ::komdelay::model::check {figures} {
    variable required
    foreach key $required {
        if {![dict exists $figures $key]} {
            error "model: figure $key is missing"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || $value <= 0 || $value != $value} {
            error "model: figure $key is not a positive number: '$value'"
        }
    }
}

# First term of equation (8): discharge by one PMOS threshold
proc ::komdelay::model::first_term {figures ictrl} {
    return [expr {[dict get $figures c1] * [dict get $figures vtp] / $ictrl}]
}

# Second term of equation (8): M1 charges the other node to Vtn
proc ::komdelay::model::second_term {figures ictrl} {
    set c1 [dict get $figures c1]
    set c2 [dict get $figures c2]
    set value [expr {6.0 * $c1 * $c1 * $c2 * [dict get $figures vtn] / ([dict get $figures kappa] * $ictrl * $ictrl)}]
    return [expr {pow($value, 1.0 / 3.0)}]
}

# Delay of equation (8), with the regeneration time when the figures hold one
proc ::komdelay::model::delay {figures ictrl} {
    check $figures
    if {![string is double -strict $ictrl] || $ictrl <= 0} {
        error "model: ICTRL is not a positive number: '$ictrl'"
    }
    set regeneration 0.0
    if {[dict exists $figures dt]} {
        set regeneration [dict get $figures dt]
    }
    return [expr {[first_term $figures $ictrl] + [second_term $figures $ictrl] + $regeneration}]
}

# ICTRL that gives a target delay, by bisection on a log scale
#
# The delay falls monotonically with ICTRL, so the target must lie between the
# delays at the two ends of the allowed current range.
proc ::komdelay::model::solve {figures target low high} {
    check $figures
    set slowest [delay $figures $low]
    set fastest [delay $figures $high]
    if {$target > $slowest} {
        error [format "model: %.3g s is out of reach: the longest delay is %.3g s at the smallest ICTRL of %.3g A" $target $slowest $low]
    }
    if {$target < $fastest} {
        error [format "model: %.3g s is out of reach: the shortest delay is %.3g s at the largest ICTRL of %.3g A" $target $fastest $high]
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[delay $figures $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1.0 + 1e-9} {
            break
        }
    }
    return [expr {sqrt($low * $high)}]
}
