# Thyristor node co-sizing

namespace eval ::komdelay::node {
    # Gate capacitance of the kit's 4.15 nm oxide and the MIM density, in F/um2
    variable gate_density 8.3e-15
    variable mim_density 2.0e-15
    variable makeups {nfet lvt pfet_half pfet mim_half mim}
}

proc ::komdelay::node::fail {text} {
    throw {KOMDELAY NODE} "node: $text"
}

# Words of a netlist line, whitespace collapsed
proc ::komdelay::node::words {line} {
    return [split [regsub -all {\s+} [string trim $line] " "] " "]
}

# Value of a name=value word on a device line, or nothing
proc ::komdelay::node::property {words name} {
    foreach word $words {
        if {[string match -nocase "$name=*" $word]} {
            return [string range $word [string length $name]+1 end]
        }
    }
    return ""
}

# Node, q or qb, on which a device line of a model and length has its gate, or nothing
proc ::komdelay::node::gated {words model length} {
    set node [string tolower [lindex $words 2]]
    if {[string match -nocase X* [lindex $words 0]] && [string equal -nocase [lindex $words 5] $model] && $node in {q qb}
            && [string is double -strict [property $words l]] && abs([property $words l] - $length) < 1e-6} {
        return $node
    }
    return ""
}

# Device lines of a make-up of a given gate area in um2 on one node
#
# The MOS make-ups keep the committed finger's length. A MIM candidate
# is square and holds the charge of the NMOS gate area it replaces.
proc ::komdelay::node::devices {makeup node area length fingers} {
    variable gate_density
    variable mim_density
    variable makeups
    if {$makeup ni $makeups} {
        fail "no make-up '$makeup'; give one of [join $makeups {, }]"
    }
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
    }
}

# Replace the node capacitor's fingers on Q and QB in an extracted element
#
# A finger is an nfet_01v8 with drain, source and body on VSS, its gate on Q
# or QB and the capacitor's length. Each node must hold exactly the
# committed count of fingers, each of the committed finger width.
proc ::komdelay::node::capacitor {text committed makeup area fingers} {
    set length [dict get $committed L]
    set count [dict get $committed nf]
    set finger [expr {[dict get $committed W] / double($count)}]
    set found [dict create q 0 qb 0]
    set kept {}
    foreach line [split $text \n] {
        set words [words $line]
        set node [gated $words sky130_fd_pr__nfet_01v8 $length]
        if {$node ne "" && [lindex $words 1] eq "VSS" && [lindex $words 3] eq "VSS" && [lindex $words 4] eq "VSS"} {
            if {abs([property $words w] - $finger) > 1e-6} {
                fail "a capacitor finger on $node is [property $words w] um wide, not the committed $finger um"
            }
            dict incr found $node
            if {[dict get $found $node] == 1} {
                lappend kept {*}[devices $makeup $node $area $length $fingers]
            }
            continue
        }
        lappend kept $line
    }
    if {[dict get $found q] == 0 && [dict get $found qb] == 0} {
        fail "the element holds no finger of the node capacitor"
    }
    dict for {node number} $found {
        if {$number != $count} {
            fail "the element holds $number fingers of the node capacitor on $node, not $count"
        }
    }
    return [join $kept \n]
}

# Set the width of M1 on both thyristors in an extracted element
#
# M1 is a pfet_01v8 with its gate on Q or QB, its source and body on VDD and
# the committed length and width. Magic writes either end of the channel first.
proc ::komdelay::node::m1 {text committed width} {
    set length [dict get $committed L]
    set found [dict create q 0 qb 0]
    set kept {}
    foreach line [split $text \n] {
        set words [words $line]
        set node [gated $words sky130_fd_pr__pfet_01v8 $length]
        if {$node ne "" && "VDD" in [list [lindex $words 1] [lindex $words 3]] && [lindex $words 4] eq "VDD"
                && abs([property $words w] - [dict get $committed W]) < 1e-6} {
            dict incr found $node
            set line [regsub -nocase {\mw=\S+} $line "w=$width"]
        }
        lappend kept $line
    }
    dict for {node number} $found {
        if {$number != 1} {
            fail "the element holds $number M1 devices with their gate on $node, not one"
        }
    }
    return [join $kept \n]
}

# Current at which the middle of an element's rising and falling delays at a point meets a delay
#
# samples holds each edge's {current delay} pairs, and the delay falls as
# the current rises. The current is found by bisection between the outer
# samples, in a fixed count of steps.
proc ::komdelay::node::current_for {samples delay {steps 60}} {
    set currents [lsort -real [lmap pair [dict get $samples rise] {lindex $pair 0}]]
    set low [lindex $currents 0]
    set high [lindex $currents end]
    set middle_at [list apply {{samples current} {
        expr {([komdelay::bias::interpolate [dict get $samples rise] $current] \
            + [komdelay::bias::interpolate [dict get $samples fall] $current]) / 2.0}
    }} $samples]
    set longest [{*}$middle_at $low]
    set shortest [{*}$middle_at $high]
    if {$delay > $longest || $delay < $shortest} {
        fail [format "a delay of %.3f ns lies outside the %.3f to %.3f ns that the samples give" $delay $shortest $longest]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set current [expr {sqrt($low * $high)}]
        if {[{*}$middle_at $current] > $delay} {
            set low $current
        } else {
            set high $current
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Choose M1's width and the node capacitor with the reference's corner rule
#
# Each candidate rewrites M1 and the node capacitor in a copy of the
# extracted element, measures its delays at every corner point, finds the
# current that puts its tt delay on the target and runs the reference's
# corner rule for that current. The candidates are tried from the smallest
# area up, and the smallest whose margin over every row lies within the
# reference's margin tie of the largest wins, because area and supply
# current fall with the node.
proc ::komdelay::node::cosize {target_delay args} {
    set options [dict merge [dict create -element sizes/komdelay_8n.tcl -inputs sizes/komdelay_8n.inputs.tcl \
        -bias_inputs sizes/komdelay_bias.inputs.tcl -extracted "" -folder build/sizer/node -jobs 2 \
        -limits signoff/komdelay.limits.toml -benches benches/element] $args]
    set extracted [dict get $options -extracted]
    if {$extracted eq "" || ![file readable [komdelay::extract::path $extracted]]} {
        fail "the co-sizing needs signoff's extracted element, and '$extracted' cannot be read"
    }
    set values [komdelay::sizes::variables [komdelay::extract::path [dict get $options -inputs]] node_candidates]
    if {![dict exists $values node_candidates]} {
        fail "[dict get $options -inputs] sets no 'node_candidates'"
    }
    set grid [dict get $values node_candidates]
    foreach key {m1_widths capacitor_fingers} {
        if {![dict exists $grid $key] || [llength [dict get $grid $key]] == 0} {
            fail "node_candidates has no $key"
        }
        foreach value [dict get $grid $key] {
            if {![komdelay::sizes::finite $value] || $value <= 0} {
                fail "node_candidates: $key holds '$value', not a positive number"
            }
        }
    }

    # committed sizes and the extracted element
    set element_sizes [komdelay::sizes::read [komdelay::extract::path [dict get $options -element]]]
    set devices [dict get $element_sizes devices]
    set committed_m1 [dict merge {nf 1} [dict get $devices M1L]]
    set committed_capacitor [dict merge {nf 1} [dict get $devices MCQN]]
    set finger [expr {[dict get $committed_capacitor W] / double([dict get $committed_capacitor nf])}]
    set length [dict get $committed_capacitor L]
    set channel [open [komdelay::extract::path $extracted] r]
    set text [read $channel]
    close $channel

    set bias_budgets [dict get [komdelay::bias::inputs [komdelay::extract::path [dict get $options -bias_inputs]]] budgets]
    set current [expr {[dict get $element_sizes iref_ua] * 1e-6}]
    set samples [lmap scale [dict get $bias_budgets current_samples] {expr {$scale * $current}}]
    set locked [komdelay::corners::read [komdelay::extract::path [dict get $options -limits]]]
    set points [komdelay::margins::points $locked]
    set tt_key [komdelay::margins::key [dict get $locked tt] [dict get $locked tt vdd] [dict get $locked tt temp]]
    set bench_path [komdelay::extract::path [file join [dict get $options -benches] delay.sp]]
    set folder [komdelay::extract::path [dict get $options -folder]]
    file delete -force $folder
    file mkdir $folder

    # candidates from the smallest area up
    set candidates {}
    foreach fingers [dict get $grid capacitor_fingers] {
        foreach width [dict get $grid m1_widths] {
            set width [dict get [komdelay::rules::device M1 $width [dict get $committed_m1 L]] W]
            set capacitor [komdelay::rules::device "node capacitor" [expr {$fingers * $finger}] $length $fingers]
            lappend candidates [list [expr {$width * [dict get $committed_m1 L] + [dict get $capacitor W] * $length}] \
                $width $capacitor]
        }
    }
    set candidates [lsort -real -index 0 $candidates]

    set rows {}
    foreach candidate $candidates {
        lassign $candidate area width capacitor
        set name [format "m1_%s_cap_%s" $width [dict get $capacitor W]]
        set candidate_folder [file join $folder $name]
        file mkdir $candidate_folder
        set rewritten [m1 [capacitor $text $committed_capacitor nfet [expr {[dict get $capacitor W] * $length}] \
            [dict get $capacitor nf]] $committed_m1 $width]
        set netlist [komdelay::bias::save $candidate_folder element_extracted.spice $rewritten]
        komdelay::engine::say [format "node candidate M1 W %s, capacitor W %s nf %s" $width [dict get $capacitor W] [dict get $capacitor nf]]

        # Find the candidate's current at tt from the committed current's samples
        # first, and centre its corner table on that current.
        set row [dict create name $name m1 $width capacitor $capacitor netlist $netlist area $area]
        set tt_samples [komdelay::bias::element_table $netlist [dict create $tt_key [dict get $points $tt_key]] $samples \
            [file join $candidate_folder tt] [dict get $options -jobs] $bench_path]
        if {[catch {current_for [dict get $tt_samples $tt_key] [expr {$target_delay * 1e9}]} ictrl]} {
            dict set row failed $ictrl
            lappend rows $row
            continue
        }
        dict set row ictrl $ictrl
        set centred [lmap scale [dict get $bias_budgets current_samples] {expr {$scale * $ictrl}}]
        set element_samples [komdelay::bias::element_table $netlist $points $centred $candidate_folder [dict get $options -jobs] $bench_path]
        dict set row measured [dict create samples $centred element_samples $element_samples source $netlist]
        if {[catch {komdelay::bias::size $ictrl -element [dict get $options -element] -extracted $netlist \
                -measured [dict get $row measured] -folder [file join $candidate_folder bias] -jobs [dict get $options -jobs] \
                -limits [dict get $options -limits]} result options_caught]} {
            if {[lindex [dict get $options_caught -errorcode] 0] ne "KOMDELAY"} {
                return -options $options_caught $result
            }
            dict set row failed $result
            lappend rows $row
            continue
        }
        dict set row least [komdelay::bias::smallest [dict get $result margins]]
        dict set row bias [dict create width [dict get $result width] subtract [dict get $result subtract] \
            share [dict get $result share]]
        lappend rows $row
    }

    set best [pick $rows [dict get $bias_budgets margin_tie]]
    return [dict create rows $rows chosen $best]
}

# Candidate to keep: the smallest area among those within tie of the largest smallest margin
#
# rows are in order of area, so the first one inside the tie wins. A
# candidate that could not be sized carries 'failed' and no margin.
proc ::komdelay::node::pick {rows tie} {
    set sized [lmap row $rows {expr {[dict exists $row least] ? $row : [continue]}}]
    if {[llength $sized] == 0} {
        fail "no node candidate could be sized: [expr {[llength $rows] > 0 ? [dict get [lindex $rows 0] failed] : "none was tried"}]"
    }
    set most [tcl::mathfunc::max {*}[lmap row $sized {lindex [dict get $row least] 0}]]
    foreach row $sized {
        if {[lindex [dict get $row least] 0] >= $most - $tie} {
            return $row
        }
    }
}

# Table of the node candidates, one line each
proc ::komdelay::node::table_lines {rows} {
    set lines [list [format "%-6s %-12s %-9s %-6s %-6s %-6s %-16s %s" "M1 W" "capacitor" "ICTRL uA" "MS W" "sub." share \
        "smallest margin" "where"]]
    foreach row $rows {
        set capacitor [format "W %s nf %s" [dict get $row capacitor W] [dict get $row capacitor nf]]
        if {[dict exists $row failed]} {
            lappend lines [format "%-6s %-12s not sized: %s" [dict get $row m1] $capacitor [dict get $row failed]]
            continue
        }
        lassign [dict get $row least] margin name corner way
        lappend lines [format "%-6s %-12s %-9.3f %-6s %-6s %-6s %-16s %s" [dict get $row m1] $capacitor \
            [expr {[dict get $row ictrl] * 1e6}] [dict get $row bias width] [dict get $row bias subtract] \
            [dict get $row bias share] [format "%+.0f %%" [expr {$margin * 100}]] "$name at $corner, $way"]
    }
    return $lines
}

# Text of the generated node sizes file
proc ::komdelay::node::file_text {result command} {
    set chosen [dict get $result chosen]
    set lines [list "# Generated by '$command', do not edit" "" \
        "# M1's least width and the node capacitor that the co-sizing chose on the extracted element, and" \
        "# each candidate's current at tt and smallest predicted margin over B1 to B3 at every corner" \
        "set m1_width [dict get $chosen m1]" \
        "set capacitor {[dict get $chosen capacitor]}" "" "# candidates"]
    foreach line [table_lines [dict get $result rows]] {
        lappend lines "#   $line"
    }
    return "[join $lines \n]\n"
}

# Read a node sizes file: M1's least width and the node capacitor
proc ::komdelay::node::load {path} {
    if {![file readable $path]} {
        fail "cannot read $path; run 'komdelay-sizer size --extracted' to write it"
    }
    set values [komdelay::sizes::variables $path {m1_width capacitor}]
    foreach name {m1_width capacitor} {
        if {![dict exists $values $name]} {
            fail "$path sets no '$name'"
        }
    }
    if {![komdelay::sizes::finite [dict get $values m1_width]] || [dict get $values m1_width] <= 0} {
        fail "$path: m1_width is not a positive number: '[dict get $values m1_width]'"
    }
    komdelay::sizes::check_size $path capacitor [dict get $values capacitor]
    return $values
}
