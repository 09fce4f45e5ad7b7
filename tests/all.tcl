# komdelay test suite

package require tcltest

# Take the folder of test files from the command line, this one by default
set here [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts "usage: tclsh all.tcl ?folder?"
    exit 2
}
set folder [expr {[llength $argv] == 1 ? [file normalize [lindex $argv 0]] : $here}]

# Read the listed misses: test name, then the reason
set listed [dict create]
set misses [file join $folder misses.txt]
if {[catch {open $misses r} channel]} {
    puts "cannot read $misses"
    exit 1
}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        puts "misses.txt: cannot read '$line'"
        exit 1
    }
    dict set listed $name $reason
}
close $channel

# Take the reason that tcltest gives for one failed test
proc failure_reason {lines} {
    foreach {pattern label} {
        {^---- errorInfo: (.*)$} error
        {^---- Result was:$} result
        {^---- Test generated error; (.*)$} error
        {^---- Test completed normally; (.*)$} {}
    } {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0} {
            continue
        }
        regexp $pattern [lindex $lines $index] -> text
        if {$label eq "result"} {
            set expected [lsearch -regexp $lines {^---- Result should have been}]
            set got [join [lrange $lines $index+1 [expr {$expected < 0 ? $index + 1 : $expected - 1}]] " "]
            set wanted [expr {$expected < 0 ? "" : [lindex $lines $expected+1]}]
            return "result was '$got', expected '$wanted'"
        }
        return [string trim $text]
    }
    return "no reason printed"
}

# Run each test file in its own interpreter and collect the results
set passed 0
set failed 0
set missed {}
set unexpected {}
set reasons {}
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    puts "== [file tail $file]"
    flush stdout
    set pipe [open |[list [info nameofexecutable] $file -verbose pe 2>@1] r]
    set output {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        lappend output $line
    }
    catch {close $pipe}

    # count results and keep each failure's reason
    set block {}
    foreach line $output {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name] && $block eq ""} {
            set block [list $name]
            continue
        }
        if {[regexp {^(?:\+\+\+\+|====) (\S+) (PASSED|FAILED)$} $line -> name result]} {
            if {$result eq "PASSED"} {
                incr passed
                if {[dict exists $listed $name]} {
                    lappend unexpected $name
                }
            } elseif {[dict exists $listed $name]} {
                lappend missed $name
            } else {
                incr failed
                lappend reasons "[file tail $file] $name: [failure_reason [lrange $block 1 end]]"
            }
            set block {}
            continue
        }
        if {$block ne ""} {
            lappend block $line
        }
    }
    if {![regexp {Total\s+\d+\s+Passed} [join $output \n]]} {
        puts "[file tail $file] did not finish"
        lappend reasons "[file tail $file]: did not finish: [lindex $output end]"
        incr failed
    }
}
if {$passed + $failed + [llength $missed] == 0} {
    puts "no test ran in $folder"
    incr failed
}

# Report failures, listed misses and stale entries
foreach reason $reasons {
    puts "failed: $reason"
}
foreach name $missed {
    puts "listed miss: $name ([dict get $listed $name])"
}
foreach name $unexpected {
    puts "listed miss now passes, remove it from misses.txt: $name"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
