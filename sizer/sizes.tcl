# Sizes file reader

namespace eval ::komdelay::sizes {}

# Tell whether a value is a finite number
proc ::komdelay::sizes::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) != Inf}]
}

# Read a sizes file into a dict of devices and the reference current
#
# The file is Tcl, so it runs in a safe interpreter and only its variables
# are taken.
proc ::komdelay::sizes::read {path} {
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set interp [interp create -safe]
    set status [catch {
        $interp eval $text
        if {![$interp eval {array exists sizes}]} {
            error "sizes: $path sets no array 'sizes'"
        }
        if {![$interp eval {info exists iref_ua}]} {
            error "sizes: $path sets no 'iref_ua'"
        }
        list [$interp eval {array get sizes}] [$interp eval {set iref_ua}]
    } result]
    interp delete $interp
    if {$status} {
        if {![string match "sizes: *" $result]} {
            set result "sizes: $path does not run: $result"
        }
        error $result
    }
    lassign $result entries iref_ua

    # check every entry
    set devices [dict create]
    foreach device [lsort [dict keys $entries]] {
        set size [dict get $entries $device]
        if {[catch {dict size $size}] || [llength $size] % 2 != 0} {
            error "sizes: $path: $device has no key and value pairs: '$size'"
        }
        foreach key {W L} {
            if {![dict exists $size $key]} {
                error "sizes: $path: $device has no $key"
            }
        }
        dict for {key value} $size {
            if {![finite $value] || $value <= 0} {
                error "sizes: $path: $device has a $key that is not a positive number: '$value'"
            }
        }
        dict set devices $device $size
    }
    if {![finite $iref_ua] || $iref_ua <= 0} {
        error "sizes: $path: iref_ua is not a positive number: '$iref_ua'"
    }
    return [dict create devices $devices iref_ua $iref_ua]
}
