# Device figure tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $::project build extract_tests]
file delete -force $folder
file mkdir $folder

# Read the sizes and the sized element
set sizes [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl]]
set instances [komdelay::extract::instances [file join $::project netlist komdelay_8n.spice] $sizes]
set element {}
dict for {device instance} $instances {
    lappend element [komdelay::extract::device_line $instances $device $device [join [dict get $instance nodes]]]
}

# Extract at tt once and keep the figures
proc tt_figures {} {
    if {![info exists ::tt_figures]} {
        puts "  extracting at tt"
        flush stdout
        set start [clock milliseconds]
        set ::tt_figures [komdelay::extract::run tt -folder build/extract_tests/tt]
        puts "  extracted at tt in [expr {([clock milliseconds] - $start) / 1000.0}] s"
        foreach name {vtn vtp kappa c1 c2 cs_step cs_charge} {
            puts [format "    %-10s %.4g" $name [dict get $::tt_figures $name]]
        }
    }
    return $::tt_figures
}

# Run a case deck at a corner with parameter and element lines after its title
proc run_case {name corner case lines} {
    set text [project_file tests/cases/extract/$case]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set deck [join [list $title [komdelay::corners::header [dict get $::corners $corner]] {*}$lines $body] \n]
    puts "  running $case at $corner"
    flush stdout
    return [komdelay::ngspice::figures [komdelay::ngspice::run [file join $::folder $name] $deck]]
}

# Write a copy of a project file with one change, failing if it does not apply
proc changed_copy {source pattern replacement target} {
    set text [project_file $source]
    if {[regsub $pattern $text $replacement text] != 1} {
        error "the change to $source does not apply"
    }
    set path [file join $::folder $target]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test extract-thresholds-tt "vtn and vtp at tt are unequal and each between 0.3 and 1.2 V" -body {
    set figures [tt_figures]
    set vtn [dict get $figures vtn]
    set vtp [dict get $figures vtp]
    list [expr {abs($vtp - $vtn) > 0.05}] [expr {$vtn > 0.3 && $vtn < 1.2}] [expr {$vtp > 0.3 && $vtp < 1.2}]
} -result {1 1 1}

# By hand: the square law I = kappa/2 (|Vgs| - |Vtp|)^2 gives
# kappa = 2 ((sqrt(I2) - sqrt(I1)) / (V2 - V1))^2 for two gate voltages, here
# 0.25 and 0.35 V past |Vtp|, which extract does not use.
test extract-kappa-hand "kappa against the square law on a lone M1 at two other overdrives" -body {
    set figures [tt_figures]
    set vtp [dict get $figures vtp]
    set low [expr {$vtp + 0.25}]
    set high [expr {$vtp + 0.35}]
    set currents [run_case kappa tt kappa.sp [list \
        ".param gate_low=$low gate_high=$high" \
        [komdelay::extract::device_line $::instances M1L M1_LOW "drain gate_low supply supply"] \
        [komdelay::extract::device_line $::instances M1L M1_HIGH "drain gate_high supply supply"]]]
    set hand [expr {2.0 * pow((sqrt([dict get $currents high_a]) - sqrt([dict get $currents low_a])) / ($high - $low), 2)}]
    set ratio [expr {[dict get $figures kappa] / $hand}]
    puts [format "    kappa %.4g A/V2 against %.4g A/V2 by hand" [dict get $figures kappa] $hand]
    expr {$ratio > 0.8 && $ratio < 1.25}
} -result 1

# The admittance must be flat from 10 to 100 MHz, where the engine reads it.
test extract-c1-admittance "C1 and its step at mid-window against the QB admittance there" -body {
    set figures [tt_figures]
    set bias [format %.6f [expr {1.8 - [dict get $figures vtp] / 2.0}]]
    set admittance [run_case admittance tt admittance.sp [list \
        ".param qb_bias=$bias iref=[expr {[dict get $::sizes iref_ua] * 1e-6}]" {*}$::element \
        [project_file tests/cases/extract/armed.sp]]]
    set point [dict get $admittance c_10m_f]
    set log [project_file build/extract_tests/tt/window_1.80/run.log]
    set step [dict get [komdelay::extract::read_log $log qb_capacitance_12 window_1.80] qb_capacitance_12]
    puts [format "    C1 %.4g F over the window, %.4g F at %s V, %.4g F from the step" \
        [dict get $figures c1] $point $bias $step]
    set result {}
    lappend result [expr {abs([dict get $admittance c_100m_f] / $point - 1.0) < 0.01}]
    lappend result [expr {abs($step / $point - 1.0) < 0.01}]
    set ratio [expr {[dict get $figures c1] / $point}]
    lappend result [expr {$ratio > 0.75 && $ratio < 1.33}]
} -result {1 1 1}

test extract-c1-ramp "the charge of the first window against a slow transient ramp of QB" -body {
    set figures [tt_figures]
    set low [format %.6f [expr {1.8 - [dict get $figures vtp]}]]
    set ramp [run_case ramp tt ramp.sp [list \
        ".param qb_low=$low iref=[expr {[dict get $::sizes iref_ua] * 1e-6}]" {*}$::element \
        [project_file tests/cases/extract/armed.sp]]]
    set charge [expr {[dict get $figures c1] * [dict get $figures vtp]}]
    puts [format "    %.4g C from the steps against %.4g C from the ramp" $charge [dict get $ramp window_c]]
    expr {abs($charge / [dict get $ramp window_c] - 1.0) < 0.03}
} -result 1

test extract-step-mirror "the source node takes more charge from a mirror twice as wide" -body {
    set figures [tt_figures]
    regexp {\n\s*mirror\s+\{W (\S+)} [project_file sizes/komdelay_8n.tcl] -> width
    set sizes [changed_copy sizes/komdelay_8n.tcl {(\n\s*mirror\s+\{W )\S+} "\\1 [expr {2 * $width}]" sizes_mirror.tcl]
    puts "  extracting at tt with the mirror twice as wide"
    flush stdout
    set wide [komdelay::extract::run tt -sizes $sizes -folder build/extract_tests/mirror]
    puts [format "    %.3g C against %.3g C, a step of %.3g V against %.3g V" [dict get $wide cs_charge] \
        [dict get $figures cs_charge] [dict get $wide cs_step] [dict get $figures cs_step]]
    list [expr {[dict get $wide cs_charge] > 1.2 * [dict get $figures cs_charge]}] \
        [expr {[dict get $wide cs_step] > 1.2 * [dict get $figures cs_step]}]
} -result {1 1}

test extract-corner-missing "a corner that the limits file does not have fails" -body {
    komdelay::extract::run nocorner -folder build/extract_tests/nocorner
} -returnCodes error -result {extract: no corner 'nocorner' in signoff/komdelay.limits.toml}

test extract-process-nokit "a corner whose process no kit has fails" -body {
    komdelay::extract::run tt -limits tests/cases/extract/nokit.toml -folder build/extract_tests/nokit
} -returnCodes error -match glob -result {*unknown process 'nokit'}

test extract-log-garbled "a garbled figure in a log fails, with the log named" -body {
    komdelay::extract::read_log [project_file tests/cases/extract/garbled_log.txt] {vtn vtp} garbled.log
} -returnCodes error -result {extract: ngspice: figure vtp is not a number: '9.76401x6e-01' in garbled.log}

test extract-log-nan "a figure printed as nan fails" -body {
    komdelay::extract::read_log [project_file tests/cases/extract/nan_log.txt] {vtn vtp} nan.log
} -returnCodes error -result {extract: figure vtn is not a finite number: 'nan' in nan.log}

test extract-log-missing "a figure that was not printed fails" -body {
    komdelay::extract::read_log [project_file tests/cases/extract/nan_log.txt] {vtp kappa} nan.log
} -returnCodes error -result {extract: figure kappa was not printed in nan.log}

test extract-run-error "an ngspice run that errors fails and no figures file is written" -body {
    set netlist [changed_copy netlist/komdelay_8n.spice {sky130_fd_pr__nfet_01v8( L=0\.3 W=2)} \
        {sky130_fd_pr__nfet_nokit\1} nokit.spice]
    set path [file join $::folder run_error.tcl]
    set status [catch {
        komdelay::extract::write [komdelay::extract::run tt -netlist $netlist -folder build/extract_tests/run_error] $path tests/extract.test
    } message]
    list $status [string match {ngspice: run in * failed*} $message] [file exists $path]
} -result {1 1 0}

test extract-sizes-missing "a sizes file without M1L fails with one line" -body {
    set sizes [changed_copy sizes/komdelay_8n.tcl {M1L\s+m1\s+} {} sizes_missing.tcl]
    komdelay::extract::run tt -sizes $sizes -folder build/extract_tests/sizes_missing
} -returnCodes error -result "sizes: $folder/sizes_missing.tcl: device XM1L of $project/netlist/komdelay_8n.spice has no size"

test extract-sizes-role "a sizes file where M1L has a role with no size fails with one line" -body {
    set sizes [changed_copy sizes/komdelay_8n.tcl {(\s)M1L\s+m1(\s)} {\1M1L foo\2} sizes_role.tcl]
    komdelay::extract::run tt -sizes $sizes -folder build/extract_tests/sizes_role
} -returnCodes error -result "sizes: $folder/sizes_role.tcl: device M1L has role 'foo', which has no size"

test extract-sizes-extra "a sizes file with a device that the netlist lacks fails with one line" -body {
    set sizes [changed_copy sizes/komdelay_8n.tcl {(\s)M1L\s+m1(\s)} {\1M1L m1 MEXTRA m1\2} sizes_extra.tcl]
    komdelay::extract::run tt -sizes $sizes -folder build/extract_tests/sizes_extra
} -returnCodes error -result "sizes: $folder/sizes_extra.tcl: device MEXTRA has a size but is not in $project/netlist/komdelay_8n.spice"

test extract-instances-missing "the element's devices with a size missing fail with one line" -body {
    set read [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl] sizes/komdelay_8n.tcl]
    komdelay::extract::instances [file join $::project netlist komdelay_8n.spice] \
        [dict replace $read devices [dict remove [dict get $read devices] M1L]]
} -returnCodes error -result "sizes: sizes/komdelay_8n.tcl: device XM1L of $project/netlist/komdelay_8n.spice has no size"

test extract-instances-extra "the element's devices with a size too many fail with one line" -body {
    set read [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl] sizes/komdelay_8n.tcl]
    komdelay::extract::instances [file join $::project netlist komdelay_8n.spice] \
        [dict replace $read devices [dict replace [dict get $read devices] MEXTRA {W 1 L 1}]]
} -returnCodes error -result "sizes: sizes/komdelay_8n.tcl: device MEXTRA has a size but is not in $project/netlist/komdelay_8n.spice"

test extract-instances-primitive "a device that is not a subcircuit call fails" -body {
    set netlist [changed_copy netlist/komdelay_8n.spice {\nXMCKINN } "\nMCKINN " primitive.spice]
    set read [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl] sizes/komdelay_8n.tcl]
    komdelay::extract::instances $netlist $read
} -returnCodes error -result "extract: $folder/primitive.spice: device MCKINN is not a call of a kit device"

test extract-instances-model "a device on a model outside the kit fails" -body {
    set netlist [changed_copy netlist/komdelay_8n.spice {(\nXMCKINN \S+ \S+ \S+ \S+ )sky130_fd_pr__} {\1other__} other_model.spice]
    set read [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl] sizes/komdelay_8n.tcl]
    komdelay::extract::instances $netlist $read
} -returnCodes error -result "extract: $folder/other_model.spice: device XMCKINN is not a call of a kit device"

test extract-sizes-garbled "a sizes file with a width that is no number fails" -body {
    set sizes [changed_copy sizes/komdelay_8n.tcl {(\n\s*m1\s+\{W )\S+} {\1four} sizes_garbled.tcl]
    komdelay::extract::run tt -sizes $sizes -folder build/extract_tests/sizes_garbled
} -returnCodes error -match glob -result {sizes: *: role m1 has a W that is not a positive number: 'four'}

test extract-folder-outside "a run folder outside build/ is refused" -body {
    komdelay::extract::run tt -folder /tmp/extract
} -returnCodes error -match glob -result {extract: the run folder /tmp/extract does not lie under */build}

test extract-jobs "more than three runs at a time is refused" -body {
    komdelay::extract::run tt -jobs 4 -folder build/extract_tests/jobs
} -returnCodes error -result {extract: -jobs must be 1, 2 or 3, got '4'}

test extract-supplies-garbled "a supply that is not a voltage is refused" -body {
    komdelay::extract::run tt -supplies {1.62 high} -folder build/extract_tests/supplies
} -returnCodes error -result {extract: -supplies must hold supply voltages, got 'high'}

test extract-write-read "the figures file names its command first and reads back" -body {
    set figures [tt_figures]
    set path [komdelay::extract::write $figures [file join $::folder figures_tt.tcl] {tclsh tests/extract.test}]
    set first [lindex [split [project_file build/extract_tests/figures_tt.tcl] \n] 0]
    set loaded [komdelay::extract::read_figures $path]
    set worst 0.0
    foreach name $komdelay::extract::names {
        set error [expr {abs([dict get $loaded $name] / [dict get $figures $name] - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    list $first [dict get $loaded corner] [expr {$worst < 1e-6}]
} -result {{# Generated by 'tclsh tests/extract.test' (extract at corner tt), do not edit} tt 1}

test extract-write-nan "figures holding nan are not written" -body {
    set path [file join $::folder figures_nan.tcl]
    set status [catch {komdelay::extract::write [dict replace [tt_figures] c2 nan] $path tests/extract.test} message]
    list $status $message [file exists $path]
} -result {1 {extract: figure c2 is not a finite number: 'nan'} 0}

test extract-write-no-command "a figures file that names no command is not written" -body {
    set path [file join $::folder figures_nameless.tcl]
    set status [catch {komdelay::extract::write [dict create corner tt] $path ""} message]
    list $status $message [file exists $path]
} -result {1 {extract: the figures file must name the command that writes it} 0}

# By hand: 40 fF over a 1 V window holds 40 fC, and 4 fC moves the node by 0.1 V.
test extract-step-flat "the source node step on a flat capacitance" -body {
    format %.4f [komdelay::extract::drop_for_charge {0.8 1.05 1.3 1.55 1.8} {40e-15 40e-15 40e-15 40e-15 40e-15} 4e-15 hand]
} -result 0.1000

# By hand: 20 fF at 0.8 V rising to 60 fF at 1.8 V holds 40 fC, of which the
# top 0.25 V holds 0.25 V * (50 + 60) fF / 2 = 13.75 fC.
test extract-step-sloped "the window charge and the step on a sloped capacitance" -body {
    set points {0.8 1.05 1.3 1.55 1.8}
    set values {20e-15 30e-15 40e-15 50e-15 60e-15}
    list [format %.3e [komdelay::extract::trapezoid $points $values]] \
        [format %.4f [komdelay::extract::drop_for_charge $points $values 13.75e-15 hand]]
} -result {4.000e-14 0.2500}

# By hand: 20 fF at 0.8 V rising to 60 fF at 1.8 V is 52 fF at 1.6 V, so the
# window holds 0.2 V * (52 + 60) fF / 2 = 11.2 fC above 1.6 V.
test extract-charge-top "the charge above a level inside the top segment" -body {
    format %.3e [komdelay::extract::charge_above {0.8 1.05 1.3 1.55 1.8} \
        {20e-15 30e-15 40e-15 50e-15 60e-15} 1.6 hand]
} -result 1.120e-14

# By hand: 24 fF at 0.9 V, so the window holds 40 fC less
# 0.1 V * (20 + 24) fF / 2 = 2.2 fC above 0.9 V.
test extract-charge-bottom "the charge above a level inside the bottom segment" -body {
    format %.3e [komdelay::extract::charge_above {0.8 1.05 1.3 1.55 1.8} \
        {20e-15 30e-15 40e-15 50e-15 60e-15} 0.9 hand]
} -result 3.780e-14

test extract-charge-outside "a level below the window fails" -body {
    komdelay::extract::charge_above {0.8 1.3 1.8} {40e-15 40e-15 40e-15} 0.7 hand
} -returnCodes error -result {extract: QB ends at 0.7 V, outside the first window; see hand}

test extract-step-too-large "a charge beyond the first window fails" -body {
    komdelay::extract::drop_for_charge {0.8 1.3 1.8} {40e-15 40e-15 40e-15} 50e-15 hand
} -returnCodes error -match glob -result {extract: the source node's charge of 5e-14 C is more than the first window holds*}

cleanupTests
