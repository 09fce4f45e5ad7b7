# ngspice runner tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test figures-read "print lines are read and measure lines with more text are not" -body {
    komdelay::ngspice::figures "td_rise_s           =  8.6e-09 targ=  6.8e-08 trig=  6.0e-08\ntd_rise_ns = 8.601738e+00\nskew_ns = -1.053650e-01\n"
} -result {td_rise_ns 8.601738e+00 skew_ns -1.053650e-01}

test figures-garbled "a figure that is not a number fails" -body {
    komdelay::ngspice::figures "td_rise_ns = 8.6e+0x\n"
} -returnCodes error -result {ngspice: figure td_rise_ns is not a number: '8.6e+0x'}

test figures-missing "a figure that was not printed fails" -body {
    komdelay::ngspice::pick {td_rise_ns 8.6} {td_rise_ns td_fall_ns}
} -returnCodes error -result {ngspice: figure td_fall_ns was not printed}

test run-error "a deck that ngspice cannot read fails" -body {
    komdelay::ngspice::run [file join $::project build tests ngspice_error] "* broken deck\nR1 a 0\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice: run in * reports *}

test run-good "a small deck runs and prints its figure" -body {
    set log [komdelay::ngspice::run [file join $::project build tests ngspice_good] "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end"]
    komdelay::ngspice::pick [komdelay::ngspice::figures $log] half_v
} -result {half_v 1.000000e+00}

test run-no-tool "a run without ngspice on the path fails and names ngspice" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file dirname [komdelay::tools::find sh]]
    set status [catch {komdelay::ngspice::run [file join $::project build tests ngspice_absent] "* divider\nV1 a 0 1\n.end"} message]
    set ::env(PATH) $saved
    list $status $message
} -result {1 {ngspice: ngspice is not on the path}}

test run-no-kit "a run with no kit under PDK_ROOT fails and names the kit" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::project build tests nokit]
    set status [catch {komdelay::ngspice::run [file join $::project build tests ngspice_nokit] "* divider\nV1 a 0 1\n.end"} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match {ngspice: no sky130A under PDK_ROOT (*nokit)} $message]
} -result {1 1}

test find-fresh "a command is looked up again after the search path changes" -body {
    set saved $::env(PATH)
    set found [expr {[komdelay::tools::find ngspice] ne ""}]
    set ::env(PATH) /nonexistent
    set lost [expr {[komdelay::tools::find ngspice] eq ""}]
    set ::env(PATH) $saved
    list $found $lost
} -result {1 1}

test ngspice-numbers "named figures are read, and a missing, garbled or non-positive one fails" -body {
    set log "a = 1.5\nb = -2\nc = 3x"
    list [komdelay::ngspice::numbers "a = 1.5\nb = -2" {a b} here] \
        [catch {komdelay::ngspice::numbers "a = 1.5" {a b} here} message] $message \
        [catch {komdelay::ngspice::numbers $log {a} here} message] $message \
        [catch {komdelay::ngspice::numbers "a = 1.5\nb = -2" {a b} here 1} message] $message
} -result {{a 1.5 b -2} 1 {figure b was not printed in here} 1 {ngspice: figure c is not a number: '3x' in here} 1 {figure b is not a positive number: '-2' in here}}

# Run a deck with a stand-in ngspice from tests/cases/ngspice
proc run_stand_in {folder name} {
    set saved $::env(PATH)
    set ::env(PATH) [join [list [file join $::project tests cases ngspice $folder] [file dirname [komdelay::tools::find sh]]] :]
    set status [catch {komdelay::ngspice::run [file join $::project build tests $name] "* stand-in\n.end"} result]
    set ::env(PATH) $saved
    return [list $status $result]
}

test run-stderr-apart "a note on stderr stays out of the figures" -body {
    lassign [run_stand_in noisy ngspice_noisy] status log
    list $status [komdelay::ngspice::figures $log]
} -result {0 {half_v 1.000000e+00}}

test run-stderr-error "an error printed only on stderr fails the run" -body {
    lassign [run_stand_in failing ngspice_failing] status message
    list $status [string match {ngspice: run in * reports 'Error'; see *run.err} $message]
} -result {1 1}

cleanupTests
