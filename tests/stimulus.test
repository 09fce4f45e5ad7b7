# Clock stimulus tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Split a PWL source into times and levels
proc pwl_points {text} {
    if {![regexp {^pwl\((.*)\)$} $text -> body]} {
        error "not a pwl source: $text"
    }
    set times {}
    set levels {}
    foreach {time level} $body {
        lappend times $time
        lappend levels $level
    }
    return [list $times $levels]
}

test clock-edges "a phase list gives edges at the sums of the phases, each 100 ps long" -body {
    set clock [komdelay::stimulus::clock 0 {20e-9 12e-9 30e-9} -step 1e-9 -before 2e-9 -after 5e-9]
    lmap edge [dict get $clock edges] {format %.4g $edge}
} -result {2e-08 3.21e-08 6.22e-08}

test clock-levels "levels start where asked and change only at the edges" -body {
    set clock [komdelay::stimulus::clock 1 {20e-9 12e-9} -step 1e-9 -before 2e-9 -after 5e-9]
    lassign [pwl_points [dict get $clock pwl]] times levels
    set changes {}
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] ne [lindex $levels $k-1]} {
            lappend changes [format %.4g [lindex $times $k-1]] [lindex $levels $k]
        }
    }
    list [lindex $levels 0] $changes [dict get $clock level]
} -result {vdd {2e-08 0 3.21e-08 vdd} 1}

test clock-monotonic "corners are in strictly rising time when a phase is shorter than the fine window" -body {
    set clock [komdelay::stimulus::clock 0 {20e-9 12e-9 12e-9 12e-9} -step 20e-12]
    lassign [pwl_points [dict get $clock pwl]] times levels
    set bad 0
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times $k-1]} {
            incr bad
        }
    }
    set bad
} -result 0

test clock-fine-window "corners are at most one step apart from 1 ns before an edge to 15 ns after it, and sparse in a long phase" -body {
    set clock [komdelay::stimulus::clock 0 {20e-9 10e-6} -step 20e-12]
    lassign [pwl_points [dict get $clock pwl]] times levels
    set edge [lindex [dict get $clock edges] 1]
    set widest_near 0.0
    set widest 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set gap [expr {[lindex $times $k] - [lindex $times $k-1]}]
        set widest [expr {max($widest, $gap)}]
        if {[lindex $times $k] > $edge - 1e-9 && [lindex $times $k] <= $edge} {
            set widest_near [expr {max($widest_near, $gap)}]
        }
    }
    list [expr {$widest_near <= 20.5e-12}] [expr {$widest > 9e-6}]
} -result {1 1}

test clock-bad-phase "a phase no longer than the edge fails" -body {
    komdelay::stimulus::clock 0 {20e-9 50e-12}
} -returnCodes error -result {stimulus: a phase must be a time longer than the edge, not '50e-12'}

test clock-garbled-phase "a phase that is not a number fails" -body {
    komdelay::stimulus::clock 0 {20e-9 12n}
} -returnCodes error -result {stimulus: a phase must be a time longer than the edge, not '12n'}

test clock-bad-level "a start level other than 0 or 1 fails" -body {
    komdelay::stimulus::clock high {20e-9}
} -returnCodes error -result {stimulus: the start level must be 0 or 1, not 'high'}

test clock-bad-option "an unknown option fails" -body {
    komdelay::stimulus::clock 0 {20e-9} -width 1e-9
} -returnCodes error -result {stimulus: unknown option '-width'}

test stand-in-current "the delay bench's stand-in current is read" -body {
    komdelay::stimulus::stand_in_current [file join $::project benches element delay.sp]
} -match regexp -result {^[0-9.]+u$}

test stand-in-missing "a bench without a stand-in current fails" -body {
    komdelay::stimulus::stand_in_current [file join $::project tests cases stimulus no_current.sp]
} -returnCodes error -match glob -result {stimulus: *no_current.sp includes no stand-in current}

test stand-in-garbled "an included stand-in current that is no current fails" -body {
    komdelay::stimulus::stand_in_current [file join $::project tests cases stimulus garbled.sp]
} -returnCodes error -match glob -result {stimulus: no stand-in current in *garbled_iref.sp}

test stand-in-bench "a bench's stand-in include is replaced by the given current" -body {
    set text [komdelay::stimulus::bench [file join $::project benches element delay.sp] 7u]
    list [regexp -all {(?n)^\.param iref_stand_in=7u$} $text] [regexp -all {(?n)^\.include } $text]
} -result {1 0}

test stand-in-bench-twice "a bench that includes its stand-in twice fails" -body {
    komdelay::stimulus::bench [file join $::project tests cases stimulus twice.sp] 7u
} -returnCodes error -match glob -result {stimulus: *twice.sp does not include twice_iref.sp once}

test stand-in-no-file "a missing bench fails" -body {
    komdelay::stimulus::stand_in_current [file join $::project tests cases stimulus absent.sp]
} -returnCodes error -match glob -result {stimulus: cannot read *absent.sp}

test rest-state-both "the rest states after a low and a high phase are mirror images" -body {
    list [komdelay::stimulus::rest_state 0] [komdelay::stimulus::rest_state 1 x1]
} -result {{.nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.latch_q)=0 v(xdut.latch_qb)={vdd} v(xdut.nenable)=0 v(xdut.penable)={vdd} v(out)=0 v(outb)={vdd}} {.nodeset v(x1.q)={vdd} v(x1.qb)=0 v(x1.latch_q)={vdd} v(x1.latch_qb)=0 v(x1.nenable)={vdd} v(x1.penable)=0 v(out)={vdd} v(outb)=0}}

test phase-deck-measures "a phase deck holds its options first, the rest state and one measure a figure" -body {
    set deck [komdelay::stimulus::phase_deck {20e-9 20e-9} {td_rise_ns rise 1 td_fall_ns fall 1} 19u {{.options reltol=1e-5}}]
    set lines [split $deck \n]
    list [lindex $lines 0] [string match ".nodeset v(xdut.q)=0 *" [lindex $lines 1]] \
        [llength [lsearch -all -regexp $lines {^meas tran td_(rise|fall)_ns_s trig v\(clk\)}]] \
        [expr {"Iref vdd iref 19u" in $lines}] [lindex $lines end]
} -result {{.options reltol=1e-5} 1 2 1 .end}

test phase-deck-bad-edge "a measure of an edge that is neither rise nor fall fails" -body {
    komdelay::stimulus::phase_deck {20e-9 20e-9} {td_ns up 1} 19u
} -returnCodes error -result {stimulus: cannot measure edge 'up' number '1' for td_ns}

cleanupTests
