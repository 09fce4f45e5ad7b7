# Tools and kit

namespace eval ::komdelay::tools {}

# Find a command on the search path, or return nothing
#
# Tcl's auto_execok keeps what it found, so a search path changed during a
# run would not be seen. This looks every time.
proc ::komdelay::tools::find {name} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        if {$folder eq ""} {
            set folder .
        }
        set path [file join $folder $name]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    return ""
}

# Fail with one line unless every command is on the search path
proc ::komdelay::tools::require {who args} {
    foreach name $args {
        if {[find $name] eq ""} {
            error "$who: $name is not on the path"
        }
    }
}

# Folder of the kit, failing with one line when it is missing
proc ::komdelay::tools::kit {who} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    set kit [file join $root sky130A]
    if {![file isdirectory $kit]} {
        error "$who: no sky130A under PDK_ROOT ($root)"
    }
    return $kit
}

# Options of a procedure over its defaults, failing with one line on an odd or unknown one
proc ::komdelay::tools::options {who defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "$who: option '[lindex $arguments end]' has no value"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$who: unknown option '$key'"
        }
        dict set options $key $value
    }
    return $options
}
