# Schematic-level characterisation of a variant

namespace eval ::komdelay::char {
    variable benches {delay {td_rise_ns td_fall_ns} supply {sv} temperature {st_ppm}}
    variable defaults {
        -corners {}
        -folder build/check/char
        -jobs {}
        -limits signoff/komdelay.limits.toml
        -benches benches
    }
}

proc ::komdelay::char::fail {text} {
    throw {KOMDELAY CHAR} "char: $text"
}

# Bench text for a variant: its element and reference by name, its clock slowed
#
# The benches instantiate komdelay_8n and komdelay_bias. Each name must be
# there exactly once, so that a bench that changes shape fails here.
proc ::komdelay::char::bench {text cell bias_cell half} {
    foreach {name wanted} [list " komdelay_8n" $cell " komdelay_bias" $bias_cell] {
        set count [regexp -all -line "${name}\$" $text]
        if {$count != 1} {
            fail "the bench instantiates[string range $name 0 end] $count times, not once"
        }
    }
    set text [regsub -line { komdelay_8n$} $text " $cell"]
    set text [regsub -line { komdelay_bias$} $text " $bias_cell"]
    if {[catch {komdelay::stimulus::slowed $text $half} slowed]} {
        fail [string map {"stimulus: " ""} $slowed]
    }
    return $slowed
}

# Run the delay, supply and temperature benches of a sized variant at every corner
#
# The element is its schematic netlist with the drawn element's wiring on Q
# and QB, the reference its own schematic netlist, so the layout's other
# wiring is not in these figures. S_T is taken both with the resistor flat,
# as ngspice holds it, and with its bodies scaled by the kit's coefficients.
proc ::komdelay::char::run {cell args} {
    variable defaults
    variable benches
    if {[catch {komdelay::tools::options char $defaults $args} options]} {
        throw {KOMDELAY CHAR} $options
    }
    set suffix [string range $cell [string length komdelay_] end]
    set bias_cell komdelay_bias_$suffix
    foreach path [list sizes/$cell.tcl netlist/$cell.spice netlist/$bias_cell.spice sizes/$cell.inputs.tcl] {
        if {![file readable [komdelay::extract::path $path]]} {
            fail "cannot read $path; size the variant first with 'komdelay-sizer size --delay $suffix'"
        }
    }
    set inputs [komdelay::engine::inputs [komdelay::extract::path sizes/$cell.inputs.tcl]]
    set half [dict get $inputs budgets half_period]
    set state [komdelay::engine::state [komdelay::extract::path sizes/$cell.tcl]]
    if {![dict exists $state wiring]} {
        fail "sizes/$cell.tcl holds no wiring"
    }
    set jobs [komdelay::check::job_count [dict get $options -jobs]]
    set locked [komdelay::corners::read [komdelay::extract::path [dict get $options -limits]]]
    set corners [komdelay::check::corners_of char $locked [dict get $options -corners] [dict get $options -limits]]
    set folder [komdelay::check::clear_folder char [file join [dict get $options -folder] $cell]]
    set element [komdelay::fit::write_cell [file join $folder $cell.spice] \
        [komdelay::extract::path netlist/$cell.spice] [dict get $state wiring]]
    set reference [file normalize [komdelay::extract::path netlist/$bias_cell.spice]]

    # one run a bench and corner
    set runs {}
    foreach {name figures} $benches {
        set path [komdelay::extract::path [file join [dict get $options -benches] $name.sp]]
        if {[catch {open $path r} channel]} {
            fail "cannot read $path"
        }
        set text [bench [read $channel] $cell $bias_cell $half]
        close $channel
        foreach corner $corners {
            lappend runs [list $name:$corner [file join $folder ${name}_$corner] [join [list \
                "* komdelay $cell characterisation, $name at $corner" \
                [komdelay::corners::header [dict get $locked $corner]] \
                ".include $reference" ".include $element" $text] \n]]
        }
    }

    # delay at each temperature with the reference's resistor bodies scaled by the kit's coefficients
    set channel [open $reference r]
    set reference_text [read $channel]
    close $channel
    set channel [open [komdelay::extract::path [file join [dict get $options -benches] delay.sp]] r]
    set delay_text [bench [read $channel] $cell $bias_cell $half]
    close $channel
    foreach corner $corners {
        set point [dict get $locked $corner]
        foreach temperature $komdelay::margins::temperatures {
            set run_folder [file join $folder silicon_${corner}_$temperature]
            set scaled [komdelay::bias::save $run_folder bias.spice \
                [komdelay::bias::silicon $reference_text $temperature [komdelay::bias::coefficients $point]]]
            lappend runs [list silicon:$corner:$temperature $run_folder \
                [komdelay::silicon::deck $point $temperature $scaled $element $delay_text]]
        }
    }
    komdelay::engine::say "running [llength $runs] benches, $jobs at a time"
    set logs [komdelay::jobs::run $runs -jobs $jobs -who char]

    # read every figure
    set rows {}
    foreach corner $corners {
        set row [dict create corner $corner]
        foreach {name figures} $benches {
            set where [file join $folder ${name}_$corner run.log]
            if {[catch {komdelay::ngspice::numbers [dict get $logs $name:$corner] $figures $where 1} values]} {
                fail $values
            }
            set row [dict merge $row $values]
        }
        set delays [dict create]
        foreach temperature $komdelay::margins::temperatures {
            set where [file join $folder silicon_${corner}_$temperature run.log]
            if {[catch {komdelay::ngspice::numbers [dict get $logs silicon:$corner:$temperature] {td_rise_ns td_fall_ns} $where 1} values]} {
                fail $values
            }
            dict set delays $temperature [dict create rise [dict get $values td_rise_ns] fall [dict get $values td_fall_ns]]
        }
        dict set row st_silicon_ppm [dict get [komdelay::silicon::corner_figures $komdelay::margins::temperatures $delays] st]
        lappend rows $row
    }
    return [dict create cell $cell half $half rows $rows]
}

# Text of the table
proc ::komdelay::char::table_lines {result} {
    set lines [list [format "%-12s %8s %8s %7s %10s %10s" corner "rise ns" "fall ns" sv "st flat" "st kit"]]
    foreach row [dict get $result rows] {
        lappend lines [format "%-12s %8.3f %8.3f %7.3f %10.0f %10.0f" [dict get $row corner] [dict get $row td_rise_ns] \
            [dict get $row td_fall_ns] [dict get $row sv] [dict get $row st_ppm] [dict get $row st_silicon_ppm]]
    }
    return $lines
}
