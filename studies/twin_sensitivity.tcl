# Twin net sensitivity study

# Usage: tclsh studies/twin_sensitivity.tcl ?-netlist file? ?-corner name? ?-step fF? ?-to net?
# Adds the step from one net at a time to VSS (or to the net given) in the
# extracted element, runs the delay bench on each copy and on the bare netlist,
# and prints the skew sensitivity of every twin net and the tolerance it gives
# its pair.
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay
source [file join $project checks twins.tcl]

set netlist [file join $project build signoff komdelay netlists komdelay_8n.spice]
set corner_name tt
set step 2.0
set target VSS
while {[string index [lindex $argv 0] 0] eq "-"} {
    set value [lindex $argv 1]
    switch -- [lindex $argv 0] {
        -netlist {set netlist [file normalize $value]}
        -corner {set corner_name $value}
        -step {set step $value}
        -to {set target $value}
        default {puts stderr "twin study: unknown option [lindex $argv 0]"; exit 1}
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 0 || ![string is double -strict $step] || $step <= 0} {
    puts stderr "usage: tclsh studies/twin_sensitivity.tcl ?-netlist file? ?-corner name? ?-step fF? ?-to net?"
    exit 1
}

# Twin pairs of the netlist, those of the check among them
set pairs {
    Q               QB
    LATCH_Q         LATCH_QB
    SET_N           RESET_N
    CLK_PASS        CLK_N
    CLK_I           CLKB_I
    CLK_DLY         CLKB_DLY
    CLK_D           CLKB_D
    Q_CHARGE        QB_CHARGE
    Q_CHARGE_N      QB_CHARGE_N
    Q_CHARGE_MID    QB_CHARGE_MID
    Q_CHARGE_LOW    QB_CHARGE_LOW
    LATCH_Q_MID     LATCH_QB_MID
    NENABLE         PENABLE
    LEFT_P          RIGHT_P
    LEFT_N          RIGHT_N
    LEFT_D          RIGHT_D
    OUT_PRE         OUTB_PRE
    OUT             OUTB
}

# Q and QB may differ by this much, in fF
set reference_tolerance 0.1

# A pair whose tolerance would exceed this is left out of the check, in fF.
set leave_out_above 5

# Two nets are twins in the circuit when their sensitivities are of opposite
# sign and differ in size by at most this share of the larger.
set twin_spread 0.25

# |Vtp| at tt for the hand figure, with ICTRL taken from the bench
set vtp 0.96

# Read the inputs
set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
if {![dict exists $corners $corner_name]} {
    puts stderr "twin study: no corner '$corner_name' in the limits file"
    exit 1
}
set bench_path [file join $project benches element delay.sp]
if {[catch {
    set current [komdelay::stimulus::stand_in_current $bench_path]
    set bench [komdelay::stimulus::bench $bench_path $current]
} message]} {
    puts stderr "twin study: $message"
    exit 1
}
set ictrl_ua [string trimright $current u]
if {[catch {::twins::read_totals $netlist} reading]} {
    puts stderr "twin study: $reading"
    exit 1
}
set totals [dict get $reading totals]
set pairs [lmap net $pairs {expr {[string equal -nocase $net $target] ? [continue] : $net}}]
foreach net $pairs {
    if {![dict exists $totals [string tolower $net]]} {
        puts stderr "twin study: net $net has no wiring capacitor in $netlist"
        exit 1
    }
}
set channel [open $netlist r]
set cell [read $channel]
close $channel

# Write one deck a run: the bare netlist, then the step on each net
set root [file join $project build studies twin_sensitivity]
file delete -force $root
set header [komdelay::corners::header [dict get $corners $corner_name]]
set runs {}
foreach net [linsert $pairs 0 base] {
    set folder [file join $root [string tolower $net]]
    file mkdir $folder
    set copy $cell
    if {$net ne "base"} {
        set line "Ctwin_study [string tolower $net] $target ${step}f"
        if {[regsub -nocase {\n\.ends} $copy "\n$line\n.ends" copy] != 1} {
            puts stderr "twin study: no .ends in $netlist"
            exit 1
        }
    }
    set channel [open [file join $folder cell.spice] w]
    puts $channel $copy
    close $channel
    lappend runs [list $net $folder [join [list $header ".include [file join $folder cell.spice]" $bench] \n]]
}

# Run them, two at a time or as many as KOMDELAY_JOBS gives
if {[catch {komdelay::jobs::run $runs -result figures -who "twin study"} figures]} {
    puts stderr $figures
    exit 1
}
set results [dict create]
foreach net [linsert $pairs 0 base] {
    if {[catch {komdelay::ngspice::pick [dict get $figures $net] {td_rise_ns td_fall_ns skew_ns}} picked]} {
        puts stderr "twin study: $net: $picked"
        exit 1
    }
    dict set results $net $picked
}

# Print each net's steps and skew sensitivity in ps/fF
proc sensitivity {net key} {
    global results step
    expr {([dict get $results $net $key] - [dict get $results base $key]) * 1000.0 / $step}
}
set base [dict get $results base]
puts ""
puts [format "twin study: %s corner, %s fF steps to %s on %s" $corner_name $step $target $netlist]
puts [format "base: rise %.4f ns, fall %.4f ns, skew %.2f ps" \
    [dict get $base td_rise_ns] [dict get $base td_fall_ns] [expr {[dict get $base skew_ns] * 1000.0}]]
puts ""
puts [format "%-14s %12s %12s %12s %10s" net "rise ps/fF" "fall ps/fF" "skew ps/fF" "wiring fF"]
foreach net $pairs {
    puts [format "%-14s %12.2f %12.2f %12.2f %10.3f" $net \
        [sensitivity $net td_rise_ns] [sensitivity $net td_fall_ns] [sensitivity $net skew_ns] \
        [dict get $totals [string tolower $net]]]
}

# Round down to one significant figure
proc plain {value} {
    set power [expr {10.0 ** floor(log10($value))}]
    set figure [expr {floor($value / $power * (1.0 + 1e-9)) * $power}]
    return [format %g $figure]
}

# Derive each pair's tolerance from the larger of its two sensitivities
set reference [expr {max(abs([sensitivity Q skew_ns]), abs([sensitivity QB skew_ns]))}]
set checked [dict create]
if {[string equal -nocase $target VSS]} {
    set table $::twins::tolerances
} elseif {[info exists ::twins::couplings] && [dict exists $::twins::couplings [string toupper $target]]} {
    set table [dict get $::twins::couplings [string toupper $target]]
} else {
    set table {}
}
foreach {first second tolerance} $table {
    dict set checked $first/$second $tolerance
}
puts ""
puts [format "%-28s %10s %10s %10s %10s %12s  %s" pair "first" "second" "raw fF" "tolerance" "today fF" "check"]
foreach {first second} $pairs {
    set first_skew [sensitivity $first skew_ns]
    set second_skew [sensitivity $second skew_ns]
    set larger [expr {max(abs($first_skew), abs($second_skew))}]
    set raw [expr {$larger > 0 ? $reference_tolerance * $reference / $larger : Inf}]
    if {[string equal -nocase $target VSS]} {
        set today [expr {abs([dict get $totals [string tolower $first]] - [dict get $totals [string tolower $second]])}]
    } else {
        set today [expr {abs([::twins::coupling $reading $first $target] - [::twins::coupling $reading $second $target])}]
    }
    set twins [expr {$first_skew * $second_skew < 0 && abs($first_skew + $second_skew) <= $twin_spread * $larger}]
    if {[dict exists $checked $first/$second]} {
        set status "checked at [dict get $checked $first/$second] fF"
        if {$raw < Inf && [dict get $checked $first/$second] > [plain $raw]} {
            append status ", ABOVE THE DERIVED FIGURE"
        }
        if {!$twins} {
            append status ", NOT TWINS"
        }
    } elseif {!$twins} {
        set status "not twins, left out"
    } elseif {$raw > $leave_out_above} {
        set status "left out"
    } else {
        set status "NOT IN THE CHECK"
    }
    puts [format "%-28s %10.2f %10.2f %10.3g %10s %12.3f  %s" $first/$second \
        $first_skew $second_skew $raw [expr {$raw < Inf ? [plain $raw] : "none"}] $today $status]
}

# Compare Q's falling step with the first term of the delay
set hand [expr {$vtp / ($ictrl_ua * 1e-6) * 1e-15 * 1e12}]
set measured [sensitivity Q td_fall_ns]
puts ""
puts [format "hand check: Q's falling step %.2f ps/fF against |Vtp|/ICTRL = %.2f V / %s uA = %.2f ps/fF, %.2f times" \
    $measured $vtp $ictrl_ua $hand [expr {$measured / $hand}]]
