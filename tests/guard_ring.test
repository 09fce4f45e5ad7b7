# Guard ring check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $::project build tests guard_ring]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]

# Write the case layouts once
proc case_path {name} {
    if {![info exists ::written]} {
        if {![file executable $::python]} {
            error "no Python interpreter at $::python"
        }
        file delete -force $::folder
        puts "  writing the case layouts into $::folder"
        flush stdout
        if {[catch {exec $::python [file join $::project tests cases guard_ring make_cases.py] $::folder 2>@1} output]} {
            error "make_cases.py failed: [lindex [split [string trim $output] \n] end]"
        }
        set ::written 1
    }
    return [file join $::folder $name.gds]
}

# Run the check and return its exit status and output
proc run_check {path args} {
    if {![file executable $::python]} {
        error "no Python interpreter at $::python"
    }
    set command [list $::python [file join $::project checks guard_ring.py] $path --cell komdelay_8n {*}$args]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [string trimright [read $channel] \n]
    set status [catch {close $channel}]
    puts "  [concat guard_ring.py [file tail $path] $args]: [lindex [split $output \n] end]"
    flush stdout
    return [list $status $output]
}

# Check the pair of devices that every case layout holds
proc check_pair {name} {
    run_check [case_path $name] --nmos XM2L --pmos XM1L
}

# Take the verdict line
proc last_line {output} {
    lindex [split $output \n] end
}

test guard_ring-good "an NMOS and a PMOS in closed, contacted rings pass" -body {
    lassign [check_pair good] status output
    list $status \
        [regexp -line {^guard_ring: substrate tap ring 1: extent \(0\.660, 0\.660\) to \(5\.340, 5\.340\) um, encloses XM2L$} $output] \
        [regexp -line {^guard_ring: n-well tap ring 1: extent \(12\.660, 0\.660\) to \(17\.340, 5\.340\) um, encloses XM1L$} $output] \
        [last_line $output]
} -result {0 1 1 {guard_ring: PASS, all 2 devices inside closed, contacted rings}}

test guard_ring-good-coarse "the same pair on a 0.005 um grid passes with the same extents" -body {
    lassign [check_pair good_coarse] status output
    list $status \
        [regexp -line {^guard_ring: reading .*, database unit 0\.005 um$} $output] \
        [regexp -line {^guard_ring: substrate tap ring 1: extent \(0\.660, 0\.660\) to \(5\.340, 5\.340\) um, encloses XM2L$} $output] \
        [last_line $output]
} -result {0 1 1 {guard_ring: PASS, all 2 devices inside closed, contacted rings}}

test guard_ring-abutting "a substrate ring split in two halves that abut is closed" -body {
    lassign [check_pair abutting] status output
    list $status \
        [regexp -line {^guard_ring: substrate tap ring 1: extent \(0\.660, 0\.660\) to \(5\.340, 5\.340\) um, encloses XM2L$} $output] \
        [last_line $output]
} -result {0 1 {guard_ring: PASS, all 2 devices inside closed, contacted rings}}

test guard_ring-gap "a gap of one database unit in the substrate ring fails XM2L alone" -body {
    lassign [check_pair gap] status output
    list $status \
        [regexp -line {^guard_ring: substrate tap: 1 merged polygon, 0 with a hole$} $output] \
        [regexp -line {^guard_ring: XM2L: FAIL, diff at .* is inside no substrate tap ring$} $output] \
        [last_line $output]
} -result {1 1 1 {guard_ring: FAIL, 1 of 2 devices out: XM2L}}

test guard_ring-gap-coarse "a gap of one 0.005 um database unit fails XM2L alone" -body {
    lassign [check_pair gap_coarse] status output
    list $status \
        [regexp -line {^guard_ring: XM2L: FAIL, diff at .* is inside no substrate tap ring$} $output] \
        [last_line $output]
} -result {1 1 {guard_ring: FAIL, 1 of 2 devices out: XM2L}}

test guard_ring-corners "a ring whose sides meet only at their corners is open" -body {
    lassign [check_pair corners] status output
    list $status \
        [regexp -line {^guard_ring: substrate tap: 4 merged polygons, 0 with a hole$} $output] \
        [last_line $output]
} -result {1 1 {guard_ring: FAIL, 1 of 2 devices out: XM2L}}

test guard_ring-sparse "2 um without contacts on the n-tap ring's right side fails there" -body {
    lassign [check_pair sparse] status output
    set where [regexp -line -inline {^guard_ring: n-well tap ring 1: FAIL, ([0-9.]+) um of ring without a contact within 0\.5 um, centred at \(([0-9.]+), ([0-9.]+)\) um$} $output]
    if {$where eq ""} {
        error "no uncontacted stretch in the output"
    }
    lassign $where -> length x y
    list $status [expr {$length > 1.0}] [expr {abs($x - 17.17) < 0.01}] [expr {$y > 2.0 && $y < 4.0}] \
        [regexp -line {^guard_ring: substrate tap ring 1: contacted,} $output] \
        [last_line $output]
} -result {1 1 1 1 1 {guard_ring: FAIL, 1 of 2 devices out: XM1L}}

test guard_ring-no-contacts "a substrate ring with no licon1 fails" -body {
    lassign [check_pair no_contacts] status output
    list $status \
        [regexp -line {^guard_ring: substrate tap ring 1: FAIL, no licon1 contact on the ring$} $output] \
        [last_line $output]
} -result {1 1 {guard_ring: FAIL, 1 of 2 devices out: XM2L}}

test guard_ring-no-li1 "contacts on the n-tap ring without li1 over them fail" -body {
    lassign [check_pair no_li1] status output
    list $status \
        [regexp -line {^guard_ring: n-well tap ring 1: FAIL, 36 of 36 licon1 contacts on the ring not covered by li1 67/20, } $output] \
        [last_line $output]
} -result {1 1 {guard_ring: FAIL, 1 of 2 devices out: XM1L}}

test guard_ring-absent-device "a named device that the layout does not hold fails" -body {
    lassign [run_check [case_path good] --nmos "XM2L XM2R" --pmos XM1L] status output
    list $status \
        [regexp -line {^guard_ring: XM2R: FAIL, no instance of komdelay_8n has property 61 = 'XM2R'$} $output] \
        [last_line $output]
} -result {1 1 {guard_ring: FAIL, 1 of 3 devices out: XM2R}}

test guard_ring-wrong-kind "an NMOS named as PMOS and a PMOS named as NMOS both fail" -body {
    lassign [run_check [case_path good] --nmos XM1L --pmos XM2L] status output
    list $status \
        [regexp -line {^guard_ring: XM1L: FAIL, .* is inside no substrate tap ring$} $output] \
        [regexp -line {^guard_ring: XM2L: FAIL, .* is inside no n-well tap ring$} $output] \
        [last_line $output]
} -result {1 1 1 {guard_ring: FAIL, 2 of 2 devices out: XM1L, XM2L}}

test guard_ring-missing-gds "a missing GDS fails in one line" -body {
    set path [file join $::folder absent.gds]
    lassign [run_check $path --nmos XM2L] status output
    list $status [expr {$output eq "guard_ring: FAIL, no GDS at $path"}]
} -result {1 1}

test guard_ring-unreadable-gds "a file that is not GDS fails" -body {
    case_path good
    set path [file join $::folder garbled.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
    lassign [run_check $path --nmos XM2L] status output
    list $status [string match "guard_ring: FAIL, cannot read $path*" $output]
} -result {1 1}

test guard_ring-missing-cell "a cell that the file does not hold fails" -body {
    set path [case_path good]
    lassign [run_check $path --nmos XM2L --cell komdelay_4n] status output
    list $status [expr {[last_line $output] eq "guard_ring: FAIL, no cell komdelay_4n in $path"}]
} -result {1 1}

test guard_ring-no-tap "a layout without a tap layer fails" -body {
    lassign [check_pair no_tap] status output
    list $status [regexp {^guard_ring: FAIL, no shapes of tap 65/44[ ,]} [last_line $output]]
} -result {1 1}

test guard_ring-no-device "a run that names no device fails" -body {
    lassign [run_check [case_path good]] status output
    list $status [last_line $output]
} -result {1 {guard_ring: FAIL, no device named in --nmos or --pmos}}

foreach {order names} {enclosed-first {XM2L XM4L} outside-first {XM4L XM2L}} {
    test guard_ring-outside-$order "of two NMOS, the one beside the ring fails, named [join $names { then }]" -body {
        lassign [run_check [case_path outside] --nmos $names] status output
        list $status \
            [regexp -line {^guard_ring: substrate tap ring 1: extent .* um, encloses XM2L$} $output] \
            [regexp -line {^guard_ring: XM4L: FAIL, diff at \(7\.500, 2\.790\) to \(8\.500, 3\.210\) um is inside no substrate tap ring$} $output] \
            [regexp -line {^guard_ring: XM2L: FAIL} $output] \
            [last_line $output]
    } -result {1 1 1 0 {guard_ring: FAIL, 1 of 2 devices out: XM4L}}
}

cleanupTests
