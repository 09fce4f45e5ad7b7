# Inverter chain comparison

set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

namespace eval ::chain {
    variable stages 100
    variable nfet_width 0.42
    variable pfet_width 0.84
    variable length 0.15
    variable target 8.0
    variable tolerance 0.05
    variable grid 0.005
    variable least_load 0.42
    variable most_load 2.1
    variable supplies {1.62 1.80 1.98}
    variable temperatures {0 27 85}
}

proc ::chain::fail {text} {
    throw {KOMDELAY CHAIN} "inverter chain: $text"
}

# One kit device with the diffusion figures of the project's schematic netlists
proc ::chain::device {name drain gate source body model width} {
    variable length
    set area [format %.6g [expr {$width * 0.29}]]
    set perimeter [format %.6g [expr {2.0 * ($width + 0.29)}]]
    set squares [format %.6g [expr {0.29 / $width}]]
    return "$name $drain $gate $source $body $model L=$length W=$width nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter\
        nrd=$squares nrs=$squares sa=0 sb=0 sd=0"
}

# Subcircuit of the chain, each stage loaded by an inverter of its own
#
# The load inverter's output is left open, so it adds its gate and Miller
# capacitance to the stage and nothing else.
proc ::chain::subcircuit {stages load} {
    variable nfet_width
    variable pfet_width
    if {![string is integer -strict $stages] || $stages < 2 || $stages % 2 != 0} {
        fail "the stage count must be an even number of at least 2, not '$stages'"
    }
    if {![string is double -strict $load] || $load < $nfet_width} {
        fail "the load inverter's nfet width must be at least $nfet_width um, not '$load'"
    }
    set load_nfet [format %.6g $load]
    set load_pfet [format %.6g [expr {2.0 * $load}]]
    set lines [list "* inverter chain of $stages stages, load inverter nfet W=$load_nfet pfet W=$load_pfet" \
        ".subckt inverter_chain in out vdd vss"]
    set previous in
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set node [expr {$stage == $stages ? "out" : "s$stage"}]
        lappend lines [device XN$stage $node $previous vss vss sky130_fd_pr__nfet_01v8 $nfet_width] \
            [device XP$stage $node $previous vdd vdd sky130_fd_pr__pfet_01v8 $pfet_width] \
            [device XLN$stage l$stage $node vss vss sky130_fd_pr__nfet_01v8 $load_nfet] \
            [device XLP$stage l$stage $node vdd vdd sky130_fd_pr__pfet_01v8 $load_pfet]
        set previous $node
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Deck of one point: the delay bench's clock and load on the chain
proc ::chain::deck {title corner cell_path} {
    return [join [list "* komdelay inverter chain, $title" [komdelay::corners::header $corner] ".include $cell_path" {
* supply
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* 25 MHz clock, first rising edge at 20 ns, second cycle measured
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)

Xchain clk out vdd 0 inverter_chain

* stated output load
Cout out 0 50f

.control
set num_threads=1
tran 10p 100n 0 20p
let half = v(half)[0]
meas tran td_rise_s trig v(clk) val=$&half rise=1 td=50n targ v(out) val=$&half rise=1 td=50n
meas tran td_fall_s trig v(clk) val=$&half fall=1 td=70n targ v(out) val=$&half fall=1 td=70n
let td_rise_ns = td_rise_s * 1e9
let td_fall_ns = td_fall_s * 1e9
print td_rise_ns td_fall_ns
.endc
.end}] \n]
}

# Rising and falling delay of one run, each a positive number
proc ::chain::delays {figures where} {
    set result {}
    foreach name {td_rise_ns td_fall_ns} {
        if {![dict exists $figures $name]} {
            fail "the run at $where printed no $name"
        }
        set value [dict get $figures $name]
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            fail "the run at $where printed $name = '$value', not a positive delay"
        }
        lappend result $value
    }
    return $result
}

proc ::chain::average {delays} {
    return [expr {([lindex $delays 0] + [lindex $delays 1]) / 2.0}]
}

# Whether the mean of both edges is within the tolerance of the target
#
# A slack of 1e-9 ns absorbs the rounding of the mean, so that a mean that
# lies exactly at the tolerance counts as landed.
proc ::chain::landed {delays} {
    variable target
    variable tolerance
    return [expr {abs([average $delays] - $target) <= $tolerance + 1e-9}]
}

# Check that a sweep holds three positive delays of each edge
proc ::chain::check_sweep {delays what} {
    if {[dict size $delays] != 3} {
        fail "the $what sweep holds [dict size $delays] points, not three"
    }
    dict for {point pair} $delays {
        if {[llength $pair] != 2} {
            fail "the $what sweep at $point holds '$pair', not a rising and a falling delay"
        }
        foreach delay $pair {
            if {![komdelay::sizes::finite $delay] || $delay <= 0} {
                fail "the $what sweep at $point holds a delay that is not positive: '$delay'"
            }
        }
    }
}

# S_V from delays by supply, as the supply bench takes it
proc ::chain::supply_sensitivity {delays} {
    check_sweep $delays supply
    return [komdelay::sensitivity::largest $delays]
}

# S_T in ppm/C from delays by temperature, as the temperature bench takes it
proc ::chain::temperature_sensitivity {delays} {
    check_sweep $delays temperature
    return [expr {[komdelay::sensitivity::largest $delays 0] * 1e6}]
}

# Largest value of one figure over the corners, and where it lies
proc ::chain::worst {rows key} {
    set value ""
    set where ""
    dict for {name row} $rows {
        set figure [dict get $row $key]
        if {$figure eq "-"} {
            continue
        }
        if {$value eq "" || $figure > $value} {
            set value $figure
            set where $name
        }
    }
    if {$where eq ""} {
        fail "no corner holds a figure of $key"
    }
    return [list $value $where]
}

# Element's S_V and flat S_T at each named corner from signoff's values.csv
proc ::chain::element {path names} {
    if {[catch {
        set supply [komdelay::silicon::flat $path B2_supply]
        set temperature [komdelay::silicon::flat $path B3_temperature]
    } message]} {
        fail [regsub {^silicon: } $message ""]
    }
    set result [dict create]
    foreach name $names {
        foreach {row figures} [list B2_supply $supply B3_temperature $temperature] {
            if {![dict exists $figures $name]} {
                fail "$path holds no $row at $name"
            }
        }
        dict set result $name [dict create sv [dict get $supply $name] st [dict get $temperature $name]]
    }
    return $result
}

# Element's S_T with the kit's coefficients from a saved check-silicon table
#
# The table's flat column must match values.csv at every corner to its printed
# rounding, because a table from an earlier sign-off would otherwise sit
# beside figures it was not run with.
proc ::chain::silicon {path names element} {
    if {[catch {open $path r} channel]} {
        fail "cannot read the silicon table $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    # find the header
    set start [lsearch -regexp $lines {^corner\s.*\mst kit\s+st flat\s*$}]
    if {$start < 0} {
        fail "$path holds no table with an 'st kit' column"
    }

    # read rows until the first line that is not one
    set result [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^(\S+)\s+[-+0-9.]} $line -> name]} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 14} {
            fail "$path: cannot read the row '$line'"
        }
        set kit [lindex $fields 11]
        set flat [lindex $fields 12]
        if {![komdelay::sizes::finite $kit] || $kit < 0} {
            fail "$path: st kit at $name is not a magnitude: '$kit'"
        }
        if {[dict exists $result $name]} {
            fail "$path holds two rows of $name"
        }
        if {[dict exists $element $name]} {
            set signoff [dict get $element $name st]
            if {![komdelay::sizes::finite $flat] || abs($flat - $signoff) > 0.5} {
                fail "$path gives st flat '$flat' at $name against $signoff in values.csv, so it is from another sign-off"
            }
        }
        dict set result $name $kit
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "$path holds no row of $name"
        }
    }
    return $result
}

# Bisect a range of grid steps for the target delay, in at most a fixed count of halvings
#
# measure is a command prefix that takes a list of steps and returns a dict
# from each step to its {rise fall} delays. The two ends are run first and must
# bracket the target. The halving stops early once the ends are neighbours,
# because the rounded middle can reach them before the count is used up.
proc ::chain::bisect {low high measure} {
    variable target
    set measured [{*}$measure [list $low $high]]
    set averages [dict create]
    foreach step [list $low $high] {
        dict set averages $step [average [dict get $measured $step]]
    }
    if {[dict get $averages $low] >= $target || [dict get $averages $high] <= $target} {
        fail [format "the load range does not bracket %.1f ns: %.3f ns at step %d, %.3f ns at step %d" \
            $target [dict get $averages $low] $low [dict get $averages $high] $high]
    }

    # halve the range
    set count [expr {int(ceil(log($high - $low) / log(2)))}]
    puts "inverter chain: bisection in at most $count steps"
    for {set round 1} {$round <= $count && $high - $low > 1} {incr round} {
        set middle [expr {($low + $high) / 2}]
        set measured [dict merge $measured [{*}$measure [list $middle]]]
        set average [average [dict get $measured $middle]]
        puts [format "inverter chain: step %d of %d, grid %d, %.4f ns" $round $count $middle $average]
        if {$average > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {$high - $low != 1} {
        fail "the bisection ended with $low and $high, not two neighbouring steps"
    }

    # keep the closer end
    set best [expr {abs([average [dict get $measured $low]] - $target) <= abs([average [dict get $measured $high]] - $target) \
        ? $low : $high}]
    set delays [dict get $measured $best]
    if {![landed $delays]} {
        fail [format "the closest load gives %.4f ns, outside %.1f +- %.2f ns" [average $delays] $target $::chain::tolerance]
    }
    return [list $best $delays]
}

# Run the chain with load widths given in grid steps at tt
proc ::chain::measure {folder corner steps} {
    variable stages
    variable grid
    set runs {}
    foreach step $steps {
        set load [format %.6g [expr {$step * $grid}]]
        set run_folder [file join $folder load_$load]
        file mkdir $run_folder
        set cell_path [komdelay::bias::save $run_folder chain.spice [subcircuit $stages $load]]
        lappend runs [list $step $run_folder [deck "sizing, load $load um at tt" $corner $cell_path]]
    }
    set figures [komdelay::jobs::run $runs -jobs 2 -result figures -who "inverter chain"]
    set result [dict create]
    foreach step $steps {
        dict set result $step [delays [dict get $figures $step] "load [format %.6g [expr {$step * $grid}]] um at tt"]
    }
    return $result
}

# Points of every corner: its own, its supply sweep and its temperature sweep
#
# The chain holds no kit passive, so the corner's passives do not enter the key.
proc ::chain::points {corners} {
    variable supplies
    variable temperatures
    set result [dict create]
    dict for {name corner} $corners {
        set pairs [list [list [dict get $corner vdd] [dict get $corner temp]]]
        foreach vdd $supplies {
            lappend pairs [list $vdd [dict get $corner temp]]
        }
        foreach temperature $temperatures {
            lappend pairs [list [dict get $corner vdd] $temperature]
        }
        foreach pair $pairs {
            lassign $pair vdd temperature
            set key [format "%s_%.2f_%g" [dict get $corner process] $vdd $temperature]
            dict set result $key [dict replace $corner vdd $vdd temp $temperature]
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set started [clock milliseconds]
        if {[catch {komdelay::tools::options "inverter chain" \
                [dict create -values [file join $project build signoff komdelay spec values.csv] -silicon ""] $argv} settings]} {
            ::chain::fail [string map {"inverter chain: " ""} $settings]
        }

        # read the inputs before any run
        set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
        set names [dict keys $corners]
        set element [::chain::element [dict get $settings -values] $names]
        set kit ""
        if {[dict get $settings -silicon] ne ""} {
            set kit [::chain::silicon [dict get $settings -silicon] $names $element]
        }

        # size the load at tt
        set folder [file join $project build studies inverter_chain]
        file delete -force $folder
        file mkdir $folder
        set tt [dict get $corners tt]
        puts [format "inverter chain: %d stages, sizing the load for %.1f ns +- %.2f ns at tt" \
            $::chain::stages $::chain::target $::chain::tolerance]
        lassign [::chain::bisect [expr {round($::chain::least_load / $::chain::grid)}] \
            [expr {round($::chain::most_load / $::chain::grid)}] [list ::chain::measure [file join $folder sizing] $tt]] \
            step sized
        set load [format %.6g [expr {$step * $::chain::grid}]]
        set sizing_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts [format "inverter chain: load inverter nfet W=%s um, %.4f / %.4f ns at tt" $load {*}$sized]

        # run every point of every corner
        set cell_path [komdelay::bias::save $folder inverter_chain.spice [::chain::subcircuit $::chain::stages $load]]
        set points [::chain::points $corners]
        set runs {}
        dict for {key point} $points {
            lappend runs [list $key [file join $folder sweep $key] \
                [::chain::deck "[dict get $point process] at [dict get $point vdd] V and [dict get $point temp] C" $point $cell_path]]
        }
        puts "inverter chain: [llength $runs] points at the locked corners"
        set figures [komdelay::jobs::run $runs -jobs 2 -result figures -who "inverter chain"]
        set delays [dict create]
        dict for {key point} $points {
            dict set delays $key [::chain::delays [dict get $figures $key] $key]
        }

        # figures of each corner
        set rows [dict create]
        dict for {name corner} $corners {
            set process [dict get $corner process]
            set by_supply [dict create]
            foreach vdd $::chain::supplies {
                dict set by_supply $vdd [dict get $delays [format "%s_%.2f_%g" $process $vdd [dict get $corner temp]]]
            }
            set by_temperature [dict create]
            foreach temperature $::chain::temperatures {
                dict set by_temperature $temperature [dict get $delays [format "%s_%.2f_%g" $process [dict get $corner vdd] $temperature]]
            }
            dict set rows $name [dict create \
                delays [dict get $delays [format "%s_%.2f_%g" $process [dict get $corner vdd] [dict get $corner temp]]] \
                sv [::chain::supply_sensitivity $by_supply] st [::chain::temperature_sensitivity $by_temperature] \
                element_sv [dict get $element $name sv] element_st [dict get $element $name st] \
                element_kit [expr {$kit eq "" ? "-" : [dict get $kit $name]}]]
        }

        # check the sized point again
        if {![::chain::landed [dict get $rows tt delays]]} {
            ::chain::fail [format "the sized chain gives %.4f ns at tt in the sweep" [::chain::average [dict get $rows tt delays]]]
        }
    } message options]} {
        # print the error as one line, the package's own as it stands
        if {[lindex [dict get $options -errorcode] 0] eq "KOMDELAY"} {
            puts stderr $message
        } else {
            puts stderr "inverter chain: $message"
        }
        exit 1
    }

    # print the table
    puts ""
    puts [format "%-12s %-17s %8s %10s %10s %10s %10s" corner "chain rise/fall" "chain" "chain S_T" "element" \
        "element" "element"]
    puts [format "%-12s %-17s %8s %10s %10s %10s %10s" "" "ns" "S_V" "ppm/C" "S_V" "S_T flat" "S_T kit"]
    dict for {name row} $rows {
        set kit_text [expr {[dict get $row element_kit] eq "-" ? "-" : [format %.0f [dict get $row element_kit]]}]
        puts [format "%-12s %-17s %8.3f %10.0f %10.3f %10.0f %10s" $name [format "%.3f / %.3f" {*}[dict get $row delays]] \
            [dict get $row sv] [dict get $row st] [dict get $row element_sv] [dict get $row element_st] $kit_text]
    }
    puts ""
    foreach {key label unit} {sv "chain S_V" "" st "chain S_T" " ppm/C" element_sv "element S_V" "" \
            element_st "element S_T flat" " ppm/C" element_kit "element S_T kit" " ppm/C"} {
        if {$key eq "element_kit" && $kit eq ""} {
            puts "inverter chain: $label not given (no -silicon table)"
            continue
        }
        lassign [::chain::worst $rows $key] value where
        puts [format "inverter chain: largest %s %s%s at %s" $label [format [expr {$unit eq "" ? "%.3f" : "%.0f"}] $value] $unit $where]
    }
    puts [format "inverter chain: %d stages, nfet W=%s pfet W=%s, load inverter nfet W=%s pfet W=%s, L=%s um" \
        $::chain::stages $::chain::nfet_width $::chain::pfet_width $load [format %.6g [expr {2.0 * $load}]] $::chain::length]
    puts [format "inverter chain: sizing %.1f s, whole run %.1f s" $sizing_seconds \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}
