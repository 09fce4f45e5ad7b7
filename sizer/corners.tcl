# Locked corners

namespace eval ::komdelay::corners {}

# Read every [[corner]] table of a limits file
proc ::komdelay::corners::read {path} {
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set corners [dict create]
    set current [dict create]
    set in_corner 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # start or end a corner table
        if {[string index $line 0] eq "\["} {
            if {$in_corner} {
                set corner [finish $current $path]
                dict set corners [dict get $corner name] $corner
            }
            set in_corner [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$in_corner} {
            continue
        }

        # read one key of a corner
        if {![regexp {^([a-z_]+)\s*=\s*(.+?)\s*(#.*)?$} $line -> key value]} {
            error "corners: $path:$number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "corners: $path:$number: '$key' has no number or string"
        }
        dict set current $key $value
    }
    if {$in_corner} {
        set corner [finish $current $path]
        dict set corners [dict get $corner name] $corner
    }
    if {[dict size $corners] == 0} {
        error "corners: $path holds no corner"
    }
    return $corners
}

# Check one corner and fill its defaults
proc ::komdelay::corners::finish {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path: a corner has no '$key'"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corners: $path: corner $name has an unknown process '[dict get $corner process]'"
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nominal
        }
        if {[dict get $corner $key] ni {nominal low high}} {
            error "corners: $path: corner $name has an unknown $key '[dict get $corner $key]'"
        }
    }
    return $corner
}

# Model lines for one corner of the kit's combined library
proc ::komdelay::corners::header {corner} {
    set root [file join [komdelay::tools::kit corners] libs.tech combined]
    set process [dict get $corner process]
    set parameter_name {nominal nom low low high high}
    set rescap_name {nominal typical low low high high}
    set res [dict get $corner res]
    set cap [dict get $corner cap]

    set lines [list "* models for corner [dict get $corner name]"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $parameter_name $res].spice \
        continuous/parameters_cap_[dict get $parameter_name $cap].spice \
        continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_[dict get $rescap_name $res]__cap_[dict get $rescap_name $cap].spice \
        rescap/res_[dict get $rescap_name $res]__cap_[dict get $rescap_name $cap]__lin.spice] {
        set full [file join $root $file]
        if {![file readable $full]} {
            error "corners: the kit has no $file"
        }
        lappend lines ".include $full"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}
