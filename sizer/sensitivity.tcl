# Supply and temperature sensitivity

namespace eval ::komdelay::sensitivity {}

# Largest |(dtd/td)/(dx/x)| over both segments and both edges, normalised at the middle point
#
# delays is a dict from the swept value (three of them) to a list {td_rise td_fall}.
proc ::komdelay::sensitivity::largest {delays {relative 1}} {
    set points [lsort -real [dict keys $delays]]
    if {[llength $points] != 3} {
        error "sensitivity: three points are needed, got [llength $points]"
    }
    lassign $points low middle high
    set worst 0.0
    foreach edge {0 1} {
        set reference [lindex [dict get $delays $middle] $edge]
        if {![komdelay::sizes::finite $reference] || $reference <= 0} {
            error "sensitivity: delay at $middle is not a positive number: '$reference'"
        }
        foreach point [list $low $high] {
            set delay [lindex [dict get $delays $point] $edge]
            if {![komdelay::sizes::finite $delay] || $delay <= 0} {
                error "sensitivity: delay at $point is not a positive number: '$delay'"
            }
            set step [expr {$relative ? ($point - $middle) / double($middle) : ($point - $middle)}]
            set value [expr {abs(($delay - $reference) / $reference / $step)}]
            if {$value > $worst} {
                set worst $value
            }
        }
    }
    return $worst
}
