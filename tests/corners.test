# Corner reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test corners-locked "the locked limits file gives ten corners with their values" -body {
    set corners [komdelay::corners::read [file join $::project signoff komdelay.limits.toml]]
    list [dict size $corners] [dict get $corners ss_cold] [dict get $corners sf res]
} -result {10 {name ss_cold process ss vdd 1.62 temp 0 res high cap high} nominal}

test corners-header "the header of ss_cold names the slow models, the high passives and the supply" -body {
    set corners [komdelay::corners::read [file join $::project signoff komdelay.limits.toml]]
    set header [komdelay::corners::header [dict get $corners ss_cold]]
    list [regexp {parameters_fet_ss\.spice} $header] [regexp {res_high__cap_high\.spice} $header] \
        [regexp {\n\.temp 0\n\.param vdd=1\.62$} $header]
} -result {1 1 1}

test corners-missing-file "a missing limits file fails" -body {
    komdelay::corners::read [file join $::project tests cases corners absent.toml]
} -returnCodes error -match glob -result {corners: cannot read *}

test corners-garbled "a garbled line in a corner fails" -body {
    komdelay::corners::read [file join $::project tests cases corners garbled.toml]
} -returnCodes error -match glob -result {*cannot read 'vdd 1.80'}

test corners-missing-key "a corner without a temperature fails" -body {
    komdelay::corners::read [file join $::project tests cases corners missing_temp.toml]
} -returnCodes error -match glob -result {*a corner has no 'temp'}

test corners-wrong-process "a process name that no kit has fails" -body {
    komdelay::corners::read [file join $::project tests cases corners wrong_process.toml]
} -returnCodes error -match glob -result {*unknown process 'nokit'}

test corners-mixed-passives "passives the kit has no file for fail" -body {
    set corners [komdelay::corners::read [file join $::project tests cases corners mixed_rescap.toml]]
    komdelay::corners::header [dict get $corners odd]
} -returnCodes error -match glob -result {corners: the kit has no rescap/res_typical__cap_high.spice}

cleanupTests
