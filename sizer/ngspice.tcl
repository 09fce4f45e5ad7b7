# ngspice runs

namespace eval ::komdelay::ngspice {}

# Run one deck in its own folder and return its log
proc ::komdelay::ngspice::run {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    # Use the kit's init file so that nf and the area expressions read as the kit intends.
    komdelay::tools::require ngspice ngspice
    file copy -force [file join [komdelay::tools::kit ngspice] libs.tech combined spinit] \
        [file join $folder .spiceinit]

    # Keep stderr in its own file, because ngspice's notes there can land in the
    # middle of a printed figure when both streams share one file.
    set log [file join $folder run.log]
    set errors [file join $folder run.err]
    set status [catch {
        exec -ignorestderr /bin/sh -c "cd [list $folder] && exec ngspice -b deck.sp >run.log 2>run.err"
    } message]
    set texts [dict create $log "" $errors ""]
    foreach path [list $log $errors] {
        if {[file readable $path]} {
            set channel [open $path r]
            dict set texts $path [read $channel]
            close $channel
        }
    }
    if {$status != 0} {
        error "ngspice: run in $folder failed ([string trim $message]); see $log and $errors"
    }

    # ngspice goes on after some faults with only a warning, so those fail the run too.
    foreach pattern {{(?im)^\s*error\M} {(?i)fatal} {(?i)timestep too small} {(?i)simulation\(s\) aborted}
            {(?i)not a valid} {(?i)ignored!} {(?i)could not find} {(?i)undefined (parameter|variable|vector)}} {
        dict for {path text} $texts {
            if {[regexp $pattern $text line]} {
                error "ngspice: run in $folder reports '[string trim $line]'; see $path"
            }
        }
    }
    return [dict get $texts $log]
}

# Read every 'name = number' line of a log
proc ::komdelay::ngspice::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice: figure $name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Take the named figures, failing on any that is missing
proc ::komdelay::ngspice::pick {figures names} {
    set result [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ngspice: figure $name was not printed"
        }
        dict set result $name [dict get $figures $name]
    }
    return $result
}

# Read the named figures of a log, each a finite number, and positive where asked
proc ::komdelay::ngspice::numbers {log names where {positive 0}} {
    if {[catch {figures $log} figures]} {
        error "$figures in $where"
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name was not printed in $where"
        }
        set value [dict get $figures $name]
        if {$positive && (![komdelay::sizes::finite $value] || $value <= 0)} {
            error "figure $name is not a positive number: '$value' in $where"
        }
        if {![komdelay::sizes::finite $value]} {
            error "figure $name is not a finite number: '$value' in $where"
        }
        dict set result $name $value
    }
    return $result
}
