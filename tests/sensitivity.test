# Sensitivity arithmetic tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# By hand: (8.4 - 8.0) / 8.0 / ((1.62 - 1.80) / 1.80) = 0.05 / -0.1, magnitude 0.5
test supply-hand "a hand-worked case" -body {
    format %.4f [komdelay::sensitivity::largest {1.62 {8.4 8.0} 1.80 {8.0 8.0} 1.98 {8.0 8.0}}]
} -result 0.5000

test supply-worst-edge-order "the worst edge is taken whichever edge it is" -body {
    list [format %.3f [komdelay::sensitivity::largest {1.62 {8.1 8.2} 1.80 {8.0 8.0} 1.98 {8.0 8.0}}]] \
        [format %.3f [komdelay::sensitivity::largest {1.62 {8.2 8.1} 1.80 {8.0 8.0} 1.98 {8.0 8.0}}]]
} -result {0.250 0.250}

test supply-worst-segment-order "the worst segment is taken whichever side it lies on" -body {
    list [format %.3f [komdelay::sensitivity::largest {1.62 {8.0 8.0} 1.80 {8.0 8.0} 1.98 {8.3 8.0}}]] \
        [format %.3f [komdelay::sensitivity::largest {1.62 {7.7 8.0} 1.80 {8.0 8.0} 1.98 {8.0 8.0}}]]
} -result {0.375 0.375}

test supply-sign "a delay that falls with supply gives a positive magnitude" -body {
    format %.3f [komdelay::sensitivity::largest {1.62 {8.0 8.0} 1.80 {8.0 8.0} 1.98 {7.6 8.0}}]
} -result 0.500

test temperature-absolute "temperature steps are taken in degrees, not relative" -body {
    format %.1f [expr {1e6 * [komdelay::sensitivity::largest {0 {8.0 8.0} 27 {8.0 8.0} 85 {7.536 8.0}} 0]}]
} -result 1000.0

test sensitivity-two-points "two points fail" -body {
    komdelay::sensitivity::largest {1.62 {8 8} 1.80 {8 8}}
} -returnCodes error -result {sensitivity: three points are needed, got 2}

test sensitivity-garbled "a delay that is not a number fails" -body {
    komdelay::sensitivity::largest {1.62 {8 x} 1.80 {8 8} 1.98 {8 8}}
} -returnCodes error -result {sensitivity: delay at 1.62 is not a positive number: 'x'}

test sensitivity-end-not-positive "a zero, negative or infinite delay at an end of the sweep fails" -body {
    lmap value {0 -8.0 Inf NaN} {
        catch {komdelay::sensitivity::largest [list 1.62 [list $value 8.0] 1.80 {8.0 8.0} 1.98 {8.0 8.0}]} message
        set message
    }
} -result {{sensitivity: delay at 1.62 is not a positive number: '0'} {sensitivity: delay at 1.62 is not a positive number: '-8.0'} {sensitivity: delay at 1.62 is not a positive number: 'Inf'} {sensitivity: delay at 1.62 is not a positive number: 'NaN'}}

cleanupTests
