# Q_CHARGE removal across the enable window

# Usage: tclsh studies/qcharge_window.tcl ?-netlist file? ?-corner tt? ?-steps 10?
# The netlist is an extracted element (signoff extract writes
# build/extracted/komdelay_8n.spice). The study moves the falling edge's
# enable delay t'd to the ends of its window and measures the falling delay
# with and without the precharge device of Q at the chosen t'd and at each end.
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

namespace eval ::qcharge {
    variable lowest_c 0.0
    variable highest_c 60e-15
}

# Split an extracted netlist into its lines, continuations joined
proc ::qcharge::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Drop the PMOS whose gate is Q_CHARGE and whose channel ends on Q
proc ::qcharge::without_precharge {text} {
    set kept {}
    set count 0
    foreach line [lines $text] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[string match -nocase X* [lindex $words 0]] && [string match -nocase *pfet* [lindex $words 5]]
                && [string equal -nocase [lindex $words 2] q_charge]
                && ([string equal -nocase [lindex $words 1] q] || [string equal -nocase [lindex $words 3] q])} {
            incr count
            continue
        }
        lappend kept $line
    }
    if {$count != 1} {
        error "qcharge study: the netlist holds $count precharge devices of Q, not one"
    }
    return [join $kept \n]
}

# Set L of the two long inverters of the enable chain, found by their nets
proc ::qcharge::enable_length {text length} {
    set result {}
    set count 0
    foreach line [lines $text] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[string match -nocase X* [lindex $words 0]]
                && ([string equal -nocase [lindex $words 2] enable_1] || [string equal -nocase [lindex $words 2] enable_2])
                && ([string match -nocase enable_? [lindex $words 1]] || [string match -nocase enable_? [lindex $words 3]])} {
            if {![regsub -nocase {\sl=[0-9.e+-]+} $line " l=$length" line]} {
                error "qcharge study: an enable inverter has no l: '$line'"
            }
            incr count
        }
        lappend result $line
    }
    if {$count != 4} {
        error "qcharge study: the netlist holds $count devices of the two long enable inverters, not four"
    }
    return [join $result \n]
}

# Add a capacitor from ENABLE_2 to VSS inside the cell
proc ::qcharge::with_load {text capacitance} {
    if {$capacitance <= 0} {
        return $text
    }
    set line [format "Cstudy_enable enable_2 VSS %.4gf" [expr {$capacitance * 1e15}]]
    if {![regsub -nocase {\n\.ends} $text "\n$line\n.ends" text]} {
        error "qcharge study: no .ends in the netlist"
    }
    return $text
}

# Run the delay bench with the enable probes on one cell text
proc ::qcharge::run {name text corner folder} {
    set cell [file join $folder $name.spice]
    file mkdir $folder
    set channel [open $cell w]
    puts $channel $text
    close $channel
    set bench_path [komdelay::extract::path benches/element/delay.sp]
    set bench [komdelay::stimulus::bench $bench_path [komdelay::stimulus::stand_in_current $bench_path]]
    set end [string first "\n.endc" $bench]
    set deck [string replace $bench $end $end "\n[join [komdelay::fit::window_lines {}] \n]\n"]
    set log [komdelay::ngspice::run [file join $folder $name] [join [list "* komdelay qcharge study, $name" \
        [komdelay::corners::header $corner] ".include $cell" $deck] \n]]
    return [komdelay::ngspice::numbers $log {td_rise_ns td_fall_ns tdp_fall_ns settle_fall_ns} \
        [file join $folder $name run.log] 1]
}

# Find the load whose t'd meets a target, by a fixed count of halvings
#
# measure takes a capacitance and returns t'd in ns, which must grow with
# the load. Returns the load and the t'd that the last halving reached.
proc ::qcharge::bisect {measure target low high steps} {
    set at_low [{*}$measure $low]
    if {$at_low > $target} {
        error [format "qcharge study: t'd is %.3f ns with no load, above the target %.3f ns" $at_low $target]
    }
    set at_high [{*}$measure $high]
    if {$at_high < $target} {
        error [format "qcharge study: t'd is %.3f ns at the largest load, below the target %.3f ns" $at_high $target]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [{*}$measure $middle]
        if {$value < $target} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
            set at_high $value
        }
    }
    return [expr {abs($at_low - $target) <= abs($at_high - $target) ? [list $low $at_low] : [list $high $at_high]}]
}

# Measure t'd of a cell text with a load
proc ::qcharge::tdp {text corner folder capacitance} {
    set name [format "probe_%.0faF" [expr {$capacitance * 1e18}]]
    return [dict get [run $name [with_load $text $capacitance] $corner $folder] tdp_fall_ns]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist [file join $project build extracted komdelay_8n.spice]
    set name tt
    set steps 10
    foreach {option value} $argv {
        switch -- $option {
            -netlist {set netlist [file normalize $value]}
            -corner {set name $value}
            -steps {set steps $value}
            default {puts stderr "qcharge study: unknown option $option"; exit 1}
        }
    }
    if {[catch {
        set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
        if {![dict exists $corners $name]} {
            error "qcharge study: no corner '$name' in signoff/komdelay.limits.toml"
        }
        set corner [dict get $corners $name]
        if {[catch {open $netlist r} channel]} {
            error "qcharge study: cannot read $netlist"
        }
        set text [read $channel]
        close $channel
        set folder [file join $project build studies qcharge_window $name]
        file delete -force $folder

        # place t'd at the chosen value and at both ends of its window
        puts "qcharge study: the chosen t'd at $name"
        set chosen [::qcharge::run chosen $text $corner $folder]
        set low [dict get $chosen settle_fall_ns]
        set high [expr {0.75 * 20.0 - [dict get $chosen td_fall_ns]}]
        puts [format "qcharge study: t'd %.3f ns, window %.3f to %.3f ns" [dict get $chosen tdp_fall_ns] $low $high]
        puts "qcharge study: loading ENABLE_2 to the window's upper end"
        lassign [::qcharge::bisect [list ::qcharge::tdp $text $corner $folder] $high $::qcharge::lowest_c \
            $::qcharge::highest_c $steps] late_c late_tdp
        puts "qcharge study: shortening the long enable inverters to L 0.15 and loading to the window's lower end"
        set short [::qcharge::enable_length $text 0.15]
        set early_c 0.0
        set shortest [::qcharge::tdp $short $corner $folder 0.0]
        if {$shortest > $low} {
            puts [format "qcharge study: the chain reaches only %.3f ns with every inverter at L 0.15, above the window's lower end, so the lower row takes that" $shortest]
        } else {
            lassign [::qcharge::bisect [list ::qcharge::tdp $short $corner $folder] $low $::qcharge::lowest_c \
                $::qcharge::highest_c $steps] early_c early_tdp
        }

        # falling delay with and without the precharge device at each t'd
        set rows {}
        foreach {variant base capacitance} [list lower $short $early_c chosen $text 0.0 upper $text $late_c] {
            set cell [::qcharge::with_load $base $capacitance]
            puts "qcharge study: running $variant with and without the precharge device of Q"
            set with [::qcharge::run ${variant}_with $cell $corner $folder]
            set without [::qcharge::run ${variant}_without [::qcharge::without_precharge $cell] $corner $folder]
            lappend rows [format "%-8s %7.1f %8.3f %8.3f %8.3f %+8.3f" $variant [expr {$capacitance * 1e15}] \
                [dict get $with tdp_fall_ns] [dict get $with td_fall_ns] [dict get $without td_fall_ns] \
                [expr {[dict get $without td_fall_ns] - [dict get $with td_fall_ns]}]]
        }
        puts "t'd      load fF  t'd ns   fall ns  without  shift ns"
        puts [join $rows \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}
