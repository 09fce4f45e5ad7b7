# Parallel ngspice runs

namespace eval ::komdelay::jobs {
    variable sizer [file dirname [file normalize [info script]]]
    variable output
    variable finished {}
}

# Fail with one line about the runs
proc ::komdelay::jobs::fail {text} {
    throw {KOMDELAY JOBS} $text
}

# Number of runs at a time, from KOMDELAY_JOBS or 2
proc ::komdelay::jobs::default_count {} {
    if {![info exists ::env(KOMDELAY_JOBS)] || $::env(KOMDELAY_JOBS) eq ""} {
        return 2
    }
    set count $::env(KOMDELAY_JOBS)
    if {![string is integer -strict $count] || $count < 1} {
        fail "jobs: KOMDELAY_JOBS must be a positive integer, got '$count'"
    }
    return $count
}

# Run decks in their own folders, a few at a time, and return their logs or figures by name
#
# Each run is a child tclsh that calls komdelay::ngspice::run, so every check
# of that runner applies. After a run fails no other starts, and of the runs
# that failed the one listed first gives the error.
proc ::komdelay::jobs::run {runs args} {
    variable sizer
    variable output
    variable finished

    # read the options and the runs
    if {[llength $args] % 2 != 0} {
        fail "jobs: option '[lindex $args end]' has no value"
    }
    set options [dict create -jobs "" -result logs -who jobs]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "jobs: unknown option '$key'"
        }
        dict set options $key $value
    }
    set who [dict get $options -who]
    set count [dict get $options -jobs]
    if {$count eq ""} {
        set count [default_count]
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "$who: the number of runs at a time must be a positive integer, got '$count'"
    }
    set result [dict get $options -result]
    if {$result ni {logs figures}} {
        fail "$who: -result must be logs or figures, got '$result'"
    }
    set names {}
    set folders {}
    foreach run $runs {
        if {[llength $run] != 3} {
            fail "$who: a run is not {name folder deck}: '[string range $run 0 80]'"
        }
        lassign $run name folder
        set folder [file normalize $folder]
        if {$name in $names} {
            fail "$who: two runs are named '$name'"
        }
        if {$folder in $folders} {
            fail "$who: two runs use the folder $folder"
        }
        lappend names $name
        lappend folders $folder
    }
    set body {
        lappend ::auto_path $sizer
        package require komdelay
        if {[catch {komdelay::ngspice::run $folder $deck} message]} {
            puts [list error $message]
        } else {
            puts [list ok]
        }
    }

    set queue $runs
    set running [dict create]
    set failures [dict create]
    set logs [dict create]
    set done 0
    set finished {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {

        # start runs up to the limit, none after a failure
        while {[llength $queue] > 0 && [dict size $running] < $count && [dict size $failures] == 0} {
            set queue [lassign $queue run]
            lassign $run name folder deck
            puts "  $who: running [file tail $folder]"
            flush stdout
            set script [list apply [list {sizer folder deck} $body] $sizer $folder $deck]
            set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
            fconfigure $channel -blocking 0
            set output($channel) ""
            dict set running $channel [list $name $folder]
            fileevent $channel readable [list [namespace current]::collect $channel]
        }
        if {[dict size $running] == 0} {
            break
        }

        # wait for a run to end and read its verdict
        vwait [namespace current]::finished
        foreach channel $finished {
            lassign [dict get $running $channel] name folder
            set text $output($channel)
            unset output($channel)
            dict unset running $channel
            incr done
            if {[catch {lassign $text verdict message}]} {
                set verdict ""
            }
            if {$verdict eq "ok"} {
                set log [open [file join $folder run.log] r]
                dict set logs $name [read $log]
                close $log
                puts "  $who: finished [file tail $folder], $done of [llength $runs]"
            } elseif {$verdict eq "error"} {
                dict set failures $name $message
                puts "  $who: [file tail $folder] failed"
            } else {
                dict set failures $name "$who: run in $folder ended without a verdict: '[string trim $text]'"
                puts "  $who: [file tail $folder] failed"
            }
            flush stdout
        }
        set finished {}
    }
    foreach name $names {
        if {[dict exists $failures $name]} {
            fail [dict get $failures $name]
        }
    }
    if {$result eq "logs"} {
        return $logs
    }

    # read each log's figures
    set figures [dict create]
    foreach run $runs {
        lassign $run name folder
        if {[catch {komdelay::ngspice::figures [dict get $logs $name]} values]} {
            fail "$who: $values in [file join $folder run.log]"
        }
        dict set figures $name $values
    }
    return $figures
}

# Collect a child run's output until it ends
proc ::komdelay::jobs::collect {channel} {
    variable output
    variable finished
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            set output($channel) [list error "jobs: child run failed: $message"]
        }
        lappend finished $channel
    }
}
