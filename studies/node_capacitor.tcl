# Node capacitor make-up and amount

# Usage:
#   tclsh studies/node_capacitor.tcl makeup ?corner ...?
#   tclsh studies/node_capacitor.tcl amount -fingers {FINGERS:SCALE ...} -subtract {RS_L ...} ?corner ...?
# Options before the mode: ?-element file? ?-bias file? ?-sizes file? ?-folder dir?
# The element is signoff's extracted netlist and the reference its schematic
# netlist. Each candidate replaces the node capacitor's fingers on Q and QB in
# a copy of the element, and in 'amount' scales IREF by SCALE through the
# fingers of MPO and the width of MDO and sets RS's length, so that the
# subtracted share follows 1/RS. S_V is taken over 1.62, 1.80 and 1.98 V
# from the delay bench, as the supply bench takes it.
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

namespace eval ::capacitor {
    variable supplies {1.62 1.80 1.98}
}

proc ::capacitor::fail {text} {
    error "capacitor study: $text"
}

proc ::capacitor::words {line} {
    return [komdelay::node::words $line]
}

proc ::capacitor::property {words name} {
    return [komdelay::node::property $words $name]
}

# Scale IREF by a share and set RS's length in the reference's netlist
#
# MPO is built of fingers 0.5 um wide and MDO of one finger, so IREF
# scales with MPO's finger count and the subtracted current with MDO's width.
# Each key keeps its case, because the reference's temperature scaling reads L=.
proc ::capacitor::bias {text scale subtract_length} {
    if {![string is double -strict $scale] || $scale <= 0} {
        fail "the current scale is not a positive number: '$scale'"
    }
    set lines [split $text \n]
    set count ""
    foreach line $lines {
        set words [words $line]
        if {[string toupper [lindex $words 0]] eq "XMPO"} {
            set count [property $words nf]
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "the reference holds no XMPO with a finger count"
    }
    set fingers [expr {max(1, round($count * $scale))}]
    set ratio [expr {$fingers / double($count)}]

    set done [dict create MPO 0 MDO 0 RS 0]
    set kept {}
    foreach line $lines {
        set words [words $line]
        set name [string toupper [lindex $words 0]]
        if {$name eq "XMPO"} {
            set width [komdelay::rules::plain [expr {[property $words w] * $ratio}]]
            set line [regsub -nocase {\m(nf)=\S+} [regsub -nocase {\m(w)=\S+} $line "\\1=$width"] "\\1=$fingers"]
            dict incr done MPO
        } elseif {$name eq "XMDO"} {
            set line [regsub -nocase {\m(w)=\S+} $line "\\1=[komdelay::rules::plain [expr {[property $words w] * $ratio}]]"]
            dict incr done MDO
        } elseif {$name eq "XRS" && $subtract_length ne ""} {
            set line [regsub -nocase {\m(l)=\S+} $line "\\1=$subtract_length"]
            dict incr done RS
        }
        lappend kept $line
    }
    foreach name {MPO MDO} {
        if {[dict get $done $name] != 1} {
            fail "the reference holds [dict get $done $name] devices named X$name, not one"
        }
    }
    if {$subtract_length ne "" && [dict get $done RS] != 1} {
        fail "the reference holds [dict get $done RS] devices named XRS, not one"
    }
    return [join $kept \n]
}

# Largest S_V, where it lies, and the shortest and longest delay at 1.80 V
proc ::capacitor::summary {results} {
    set worst -1.0
    set where ""
    set shortest ""
    set longest ""
    dict for {corner delays} $results {
        set sv [komdelay::sensitivity::largest $delays]
        if {$sv > $worst} {
            set worst $sv
            set where $corner
        }
        foreach delay [dict get $delays 1.80] {
            if {$shortest eq "" || $delay < $shortest} {
                set shortest $delay
            }
            if {$longest eq "" || $delay > $longest} {
                set longest $delay
            }
        }
    }
    if {$where eq ""} {
        fail "no corner was run"
    }
    return [list $worst $where $shortest $longest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [dict create -element [file join $project build signoff komdelay netlists komdelay_8n.spice] \
            -bias [file join $project netlist komdelay_bias.spice] -sizes [file join $project sizes komdelay_8n.tcl] \
            -folder [file join $project build studies node_capacitor] -fingers {} -subtract {}]
        set mode ""
        while {[llength $argv] > 0} {
            set argv [lassign $argv word]
            if {[string index $word 0] eq "-"} {
                if {![dict exists $options $word]} {
                    ::capacitor::fail "unknown option $word"
                }
                set argv [lassign $argv value]
                dict set options $word $value
            } elseif {$mode eq ""} {
                set mode $word
            } else {
                lappend names $word
            }
        }
        if {$mode ni {makeup amount}} {
            ::capacitor::fail "give the mode makeup or amount, not '$mode'"
        }
        set locked [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
        if {![info exists names]} {
            set names [dict keys $locked]
        }
        foreach name {-element -bias -sizes} {
            if {![file readable [dict get $options $name]]} {
                ::capacitor::fail "cannot read [dict get $options $name]"
            }
        }
        set committed [dict merge {nf 1} [dict get [komdelay::sizes::read [dict get $options -sizes]] devices MCQN]]
        set area [expr {[dict get $committed W] * [dict get $committed L]}]
        set channel [open [dict get $options -element] r]
        set element [read $channel]
        close $channel
        set channel [open [dict get $options -bias] r]
        set reference [read $channel]
        close $channel
        set channel [open [file join $project benches delay.sp] r]
        set bench [read $channel]
        close $channel

        # candidates: name, element text, reference text
        set candidates {}
        if {$mode eq "makeup"} {
            foreach makeup $komdelay::node::makeups {
                lappend candidates $makeup [komdelay::node::capacitor $element $committed $makeup $area [dict get $committed nf]] $reference
            }
        } else {
            if {[llength [dict get $options -fingers]] == 0 || [llength [dict get $options -subtract]] == 0} {
                ::capacitor::fail "amount needs -fingers and -subtract"
            }
            set finger_area [expr {$area / [dict get $committed nf]}]
            foreach pair [dict get $options -fingers] {
                if {![regexp {^(\d+):([0-9.]+)$} $pair -> fingers scale]} {
                    ::capacitor::fail "-fingers takes FINGERS:SCALE pairs, not '$pair'"
                }
                set text [komdelay::node::capacitor $element $committed nfet [expr {$fingers * $finger_area}] $fingers]
                foreach length [dict get $options -subtract] {
                    lappend candidates n${fingers}_x${scale}_rs$length $text [::capacitor::bias $reference $scale $length]
                }
            }
        }

        # one run a candidate, corner and supply
        set folder [dict get $options -folder]
        file delete -force $folder
        set runs {}
        foreach {candidate text bias_text} $candidates {
            set element_path [komdelay::bias::save [file join $folder $candidate] element.spice $text]
            set bias_path [komdelay::bias::save [file join $folder $candidate] bias.spice $bias_text]
            foreach name $names {
                if {![dict exists $locked $name]} {
                    ::capacitor::fail "no corner '$name' in signoff/komdelay.limits.toml"
                }
                foreach vdd $::capacitor::supplies {
                    set corner [dict replace [dict get $locked $name] vdd $vdd]
                    lappend runs [list $candidate:$name:$vdd [file join $folder $candidate $name-$vdd] [join [list \
                        "* komdelay node capacitor study, $candidate at $name and $vdd V" [komdelay::corners::header $corner] \
                        ".include $bias_path" ".include $element_path" $bench] \n]]
                }
            }
        }
        puts "capacitor study: [llength $runs] runs"
        set figures [komdelay::jobs::run $runs -result figures -who "capacitor study"]

        # table of each candidate
        puts [format "%-24s %-11s %8s %8s %-12s %s" candidate corner "rise ns" "fall ns" S_V ""]
        foreach {candidate text bias_text} $candidates {
            set results [dict create]
            foreach name $names {
                foreach vdd $::capacitor::supplies {
                    set picked [komdelay::ngspice::pick [dict get $figures $candidate:$name:$vdd] {td_rise_ns td_fall_ns}]
                    dict set results $name $vdd [list [dict get $picked td_rise_ns] [dict get $picked td_fall_ns]]
                }
                puts [format "%-24s %-11s %8.3f %8.3f %.3f" $candidate $name {*}[dict get $results $name 1.80] \
                    [komdelay::sensitivity::largest [dict get $results $name]]]
            }
            lassign [::capacitor::summary $results] worst where shortest longest
            puts [format "%-24s worst S_V %.3f at %s, delays %.3f to %.3f ns at 1.80 V" $candidate $worst $where $shortest $longest]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
