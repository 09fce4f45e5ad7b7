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
    # Gate capacitance of the kit's 4.15 nm oxide and the MIM density, in F/um2
    variable gate_density 8.3e-15
    variable mim_density 2.0e-15
    variable makeups {nfet lvt pfet_half pfet mim_half mim}
    variable supplies {1.62 1.80 1.98}
}

proc ::capacitor::fail {text} {
    error "capacitor study: $text"
}

# Words of a netlist line, whitespace collapsed
proc ::capacitor::words {line} {
    return [split [regsub -all {\s+} [string trim $line] " "] " "]
}

# Value of a name=value word on a device line
proc ::capacitor::property {words name} {
    foreach word $words {
        if {[string match -nocase "$name=*" $word]} {
            return [string range $word [string length $name]+1 end]
        }
    }
    return ""
}

# Device lines of a make-up of a given gate area in um2 on one node
#
# The MOS make-ups keep the committed finger's length. A MIM candidate
# is square and holds the charge of the NMOS gate area it replaces.
proc ::capacitor::devices {makeup node area length fingers} {
    variable gate_density
    variable mim_density
    if {$area <= 0 || $fingers < 1} {
        return {}
    }
    set width [komdelay::rules::plain [expr {$area / $length}]]
    set nfet "XCN$node VSS $node VSS VSS sky130_fd_pr__nfet_01v8 w=$width l=$length nf=$fingers"
    set half_area [expr {$area / 2.0}]
    set half_width [komdelay::rules::plain [expr {$half_area / $length}]]
    set half_fingers [expr {max(1, $fingers / 2)}]
    set half_nfet "XCN$node VSS $node VSS VSS sky130_fd_pr__nfet_01v8 w=$half_width l=$length nf=$half_fingers"
    set mim_side [expr {sqrt($area * $gate_density / $mim_density)}]
    set half_mim_side [expr {sqrt($half_area * $gate_density / $mim_density)}]
    switch -- $makeup {
        nfet {return [list $nfet]}
        lvt {return [list [string map {nfet_01v8 nfet_01v8_lvt} $nfet]]}
        pfet {return [list "XCP$node VDD $node VDD VDD sky130_fd_pr__pfet_01v8 w=$width l=$length nf=$fingers"]}
        pfet_half {
            return [list $half_nfet "XCP$node VDD $node VDD VDD sky130_fd_pr__pfet_01v8 w=$half_width l=$length nf=$half_fingers"]
        }
        mim {return [list [format "XCM%s %s VSS sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f" $node $node $mim_side $mim_side]]}
        mim_half {
            return [list $half_nfet [format "XCM%s %s VSS sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f" $node $node \
                $half_mim_side $half_mim_side]]
        }
        default {fail "no make-up '$makeup'; give one of [join $::capacitor::makeups {, }]"}
    }
}

# Replace the node capacitor's fingers on Q and QB in an extracted element
#
# A finger is an nfet_01v8 with drain, source and body on VSS, its gate on Q
# or QB and the capacitor's length. Each node must hold exactly the
# committed count of fingers, each of the committed finger width.
proc ::capacitor::rewrite {text committed makeup area fingers} {
    set length [dict get $committed L]
    set count [dict get $committed nf]
    set finger [expr {[dict get $committed W] / double($count)}]
    set found [dict create q 0 qb 0]
    set kept {}
    foreach line [split $text \n] {
        set words [words $line]
        set node [string tolower [lindex $words 2]]
        if {[string match -nocase X* [lindex $words 0]] && [string equal -nocase [lindex $words 5] sky130_fd_pr__nfet_01v8]
                && $node in {q qb} && [lindex $words 1] eq "VSS" && [lindex $words 3] eq "VSS" && [lindex $words 4] eq "VSS"
                && [property $words l] ne "" && abs([property $words l] - $length) < 1e-6} {
            if {abs([property $words w] - $finger) > 1e-6} {
                fail "a finger on $node is [property $words w] um wide, not the committed $finger um"
            }
            dict incr found $node
            if {[dict get $found $node] == 1} {
                lappend kept {*}[devices $makeup $node $area $length $fingers]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} [string trim $line]] && [dict get $found q] == 0 && [dict get $found qb] == 0} {
            fail "the element holds no finger of the node capacitor"
        }
        lappend kept $line
    }
    dict for {node number} $found {
        if {$number != $count} {
            fail "the element holds $number fingers of the node capacitor on $node, not $count"
        }
    }
    return [join $kept \n]
}

# Scale IREF by a share and set RS's length in the reference's netlist
#
# MPO is built of fingers 0.5 um wide and MDO of one finger, so IREF
# scales with MPO's finger count and the subtracted current with MDO's width.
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
            set line [regsub -nocase {\mnf=\S+} [regsub -nocase {\mw=\S+} $line "w=$width"] "nf=$fingers"]
            dict incr done MPO
        } elseif {$name eq "XMDO"} {
            set line [regsub -nocase {\mw=\S+} $line "w=[komdelay::rules::plain [expr {[property $words w] * $ratio}]]"]
            dict incr done MDO
        } elseif {$name eq "XRS" && $subtract_length ne ""} {
            set line [regsub -nocase {\ml=\S+} $line "l=$subtract_length"]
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
            foreach makeup $::capacitor::makeups {
                lappend candidates $makeup [::capacitor::rewrite $element $committed $makeup $area [dict get $committed nf]] $reference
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
                set text [::capacitor::rewrite $element $committed nfet [expr {$fingers * $finger_area}] $fingers]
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
