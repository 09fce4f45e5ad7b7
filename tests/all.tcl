# komdelay test suite

package require tcltest
set here [file dirname [file normalize [info script]]]

# Read the listed misses: test name, then the reason
set listed [dict create]
set channel [open [file join $here misses.txt] r]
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

# Run each test file in its own interpreter and collect the results
set passed 0
set failed 0
set missed {}
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    flush stdout
    set pipe [open |[list tclsh $file -verbose p 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    catch {close $pipe}
    foreach line [split $output \n] {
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
            }
        }
    }
    if {![regexp {Total\s+\d+\s+Passed} $output]} {
        puts "[file tail $file] did not finish"
        incr failed
    }
}

# Report listed misses and stale entries
foreach name $missed {
    puts "listed miss: $name ([dict get $listed $name])"
}
foreach name $unexpected {
    puts "listed miss now passes, remove it from misses.txt: $name"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
