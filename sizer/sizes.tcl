# Sizes file reader

namespace eval ::komdelay::sizes {
    variable keys {W L nf}
}

# Tell whether a value is a finite number
proc ::komdelay::sizes::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) != Inf}]
}

# Fail with one line about a sizes file
proc ::komdelay::sizes::fail {text} {
    throw {KOMDELAY SIZES} "sizes: $text"
}

# Read a sizes file into a dict of devices and the reference current
#
# The file is Tcl, so it runs in a safe interpreter and only its variables
# are taken. When it has role_size and device_role, the device sizes are
# built here from those, even where the file builds its own, so that a role
# with no size gives one line and not the error of the file's own loop.
proc ::komdelay::sizes::read {path {label ""}} {
    if {$label eq ""} {
        set label $path
    }
    if {![file readable $path]} {
        fail "cannot read $label"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # run the file and take its variables
    set interp [interp create -safe]
    set status [catch {$interp eval $text} message]
    set arrays [dict create]
    foreach name {sizes role_size device_role} {
        if {[$interp eval [list array exists $name]]} {
            dict set arrays $name [$interp eval [list array get $name]]
        }
    }
    set iref_ua ""
    if {[$interp eval {info exists iref_ua}]} {
        set iref_ua [$interp eval {set iref_ua}]
    }
    interp delete $interp

    # build the device sizes by role
    set by_role [expr {[dict exists $arrays role_size] || [dict exists $arrays device_role]}]
    if {$by_role} {
        foreach {name other} {role_size device_role device_role role_size} {
            if {![dict exists $arrays $name]} {
                fail "$label sets '$other' but no '$name'"
            }
        }
        set roles [dict get $arrays role_size]
        set built [dict create]
        foreach device [lsort -dictionary [dict keys [dict get $arrays device_role]]] {
            set role [dict get $arrays device_role $device]
            if {![dict exists $roles $role]} {
                fail "$label: device $device has role '$role', which has no size"
            }
            dict set built $device [dict get $roles $role]
        }
    }
    if {$status} {
        fail "$label does not run: $message"
    }

    # take the sizes by role, or the sizes array alone
    if {$by_role} {
        foreach role [lsort -dictionary [dict keys $roles]] {
            check_size $label "role $role" [dict get $roles $role]
        }
        if {[dict exists $arrays sizes]} {
            set own [dict get $arrays sizes]
            foreach device [lsort -dictionary [dict keys $own]] {
                if {![dict exists $built $device]} {
                    fail "$label: device $device is in the array 'sizes' but has no role"
                }
                if {[dict get $own $device] ne [dict get $built $device]} {
                    fail "$label: device $device is '[dict get $own $device]' in the array 'sizes' but '[dict get $built $device]' by its role"
                }
            }
        }
        set devices $built
    } elseif {[dict exists $arrays sizes]} {
        set devices [dict create]
        foreach device [lsort -dictionary [dict keys [dict get $arrays sizes]]] {
            dict set devices $device [dict get $arrays sizes $device]
            check_size $label $device [dict get $devices $device]
        }
    } else {
        fail "$label sets neither an array 'sizes' nor 'role_size' and 'device_role'"
    }
    if {[dict size $devices] == 0} {
        fail "$label sizes no device"
    }

    # check the reference current
    if {$iref_ua eq ""} {
        fail "$label sets no 'iref_ua'"
    }
    if {![finite $iref_ua] || $iref_ua <= 0} {
        fail "$label: iref_ua is not a positive number: '$iref_ua'"
    }
    return [dict create path $label devices $devices iref_ua $iref_ua]
}

# Check one size, a dict of W, L and optionally nf
proc ::komdelay::sizes::check_size {label owner size} {
    variable keys
    if {[catch {dict size $size}] || [llength $size] % 2 != 0} {
        fail "$label: $owner has no key and value pairs: '$size'"
    }
    foreach key {W L} {
        if {![dict exists $size $key]} {
            fail "$label: $owner has no $key"
        }
    }
    dict for {key value} $size {
        if {$key ni $keys} {
            fail "$label: $owner has a key '$key', not one of [join $keys {, }]"
        }
        if {![finite $value] || $value <= 0} {
            fail "$label: $owner has a $key that is not a positive number: '$value'"
        }
    }
    if {[dict exists $size nf] && ![string is integer -strict [dict get $size nf]]} {
        fail "$label: $owner has an nf that is not a whole number: '[dict get $size nf]'"
    }
}

# Pair each device of a netlist with its size
#
# A device XM1 of the netlist takes the size of M1, or of XM1 where the
# sizes file names it so.
proc ::komdelay::sizes::match {sizes netlist} {
    set label [dict get $sizes path]
    set entries [dict get $sizes devices]
    set matched [dict create]
    set used {}
    dict for {instance -} [dict get $netlist devices] {
        if {[dict exists $entries $instance]} {
            set key $instance
        } elseif {[string match -nocase x* $instance] && [dict exists $entries [string range $instance 1 end]]} {
            set key [string range $instance 1 end]
        } else {
            fail "$label: device $instance of [dict get $netlist path] has no size"
        }
        dict set matched $instance [dict get $entries $key]
        lappend used $key
    }
    foreach key [dict keys $entries] {
        if {$key ni $used} {
            fail "$label: device $key has a size but is not in [dict get $netlist path]"
        }
    }
    return $matched
}

# Check that every device of a netlist has the size that the file gives it
proc ::komdelay::sizes::check {sizes netlist} {
    set label [dict get $sizes path]
    dict for {instance size} [match $sizes $netlist] {
        set device [dict get $netlist devices $instance]
        set size [dict merge {nf 1} $size]
        foreach key {W L nf} {
            set wanted [dict get $size $key]
            set drawn [dict get $device [string tolower $key]]
            if {abs($wanted - $drawn) > 1e-6 * max(1.0, abs($wanted))} {
                fail [format "%s: device %s has %s=%g here but %s=%g in %s" \
                    $label $instance $key $wanted $key $drawn [dict get $netlist path]]
            }
        }
    }
}

# Variables and arrays that a Tcl inputs file sets, run in a safe interpreter
#
# A file that fails part way still gives what it set, because the reader
# that follows names whatever is missing.
proc ::komdelay::sizes::variables {path names} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set interp [interp create -safe]
    catch {$interp eval $text}
    set values [dict create]
    foreach name $names {
        if {[$interp eval [list info exists $name]]} {
            if {[$interp eval [list array exists $name]]} {
                dict set values $name [$interp eval [list array get $name]]
            } else {
                dict set values $name [$interp eval [list set $name]]
            }
        }
    }
    interp delete $interp
    return $values
}

# Check an inputs file's budgets: every key present, each value a positive number
#
# A key in signed may also be zero or negative, such as a temperature.
proc ::komdelay::sizes::budgets {budgets keys label {signed {}}} {
    if {[catch {dict size $budgets}]} {
        error "$label: budgets is not a list of names and values"
    }
    foreach key $keys {
        if {![dict exists $budgets $key]} {
            error "$label: budget $key is missing"
        }
        foreach value [dict get $budgets $key] {
            if {![finite $value] || ($value <= 0 && $key ni $signed)} {
                error "$label: budget $key is not a positive number: '[dict get $budgets $key]'"
            }
        }
    }
}

# Check that every role the engine sizes has a starting size in an inputs file
proc ::komdelay::sizes::starting {role_size roles label} {
    foreach role $roles {
        if {![dict exists $role_size $role]} {
            error "$label: the sized role $role has no starting size"
        }
    }
}
