# Silicon temperature check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $project tests cases silicon]

# Run a procedure and return its error message
proc silicon_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Row of the check with a given st, as run would make it
proc silicon_row {corner st} {
    dict create corner $corner key check:silicon_temperature:$corner st $st limit 1000 miss [expr {$st > 1000}]
}

# limits and signoff's figures

test silicon-limit-locked "B3's maximum is read from the locked limits" -body {
    komdelay::silicon::limit [file join $project signoff komdelay.limits.toml] B3_temperature
} -result 1000

test silicon-limit-last "a row last in the file, its name after its maximum, is read" -body {
    komdelay::silicon::limit [file join $cases limits_last.toml] B3_temperature
} -result 900

test silicon-limit-missing "a row that is not there fails, though a longer name starts with it" -body {
    string map [list $cases CASES] [silicon_error komdelay::silicon::limit [file join $cases limits_other.toml] B3_temperature]
} -result {silicon: no row B3_temperature in CASES/limits_other.toml}

test silicon-limit-no-max "a row without a maximum fails" -body {
    string map [list $cases CASES] [silicon_error komdelay::silicon::limit [file join $cases limits_no_max.toml] B3_temperature]
} -result {silicon: row B3_temperature in CASES/limits_no_max.toml has no max}

test silicon-limit-garbled "a maximum that is not a number fails" -body {
    string map [list $cases CASES] [silicon_error komdelay::silicon::limit [file join $cases limits_garbled.toml] B3_temperature]
} -result {silicon: row B3_temperature in CASES/limits_garbled.toml has a max that is not a number: '1e3x'}

test silicon-flat-read "signoff's B3 figures are read by corner, past a quoted field with a comma" -body {
    komdelay::silicon::flat [file join $cases values.csv] B3_temperature
} -result {tt 1163.7874453 sf 1581.571705}

foreach {name file reason} {
    garbled values_garbled.csv {CASES/values_garbled.csv: B3_temperature at tt is not a number: '11x63'}
    short values_short.csv {CASES/values_short.csv: cannot read 'B3_temperature,tt,1163.8'}
    no-row values_no_row.csv {CASES/values_no_row.csv holds no figure of B3_temperature}
    no-header values_no_header.csv {CASES/values_no_header.csv does not start with signoff's header line}
    twice values_twice.csv {CASES/values_twice.csv holds B3_temperature at tt twice}
    missing absent.csv {cannot read signoff's figures CASES/absent.csv; run the sign-off first}
} {
    test silicon-flat-$name "signoff's figures that are $name fail" -body {
        string map [list $cases CASES] [silicon_error komdelay::silicon::flat [file join $cases $file] B3_temperature]
    } -result "silicon: $reason"
}

# arithmetic

# By hand: rise (8.0 - 8.2) / (8.0 x 27) = -925.9 and (7.6 - 8.0) / (8.0 x 58) = -862.1 ppm/C,
# fall (8.1 - 8.3) / (8.1 x 27) = -914.5 and (7.7 - 8.1) / (8.1 x 58) = -851.4 ppm/C
test silicon-figures-hand "the signed segments and st agree with a hand calculation" -body {
    set delays {0 {rise 8.2 fall 8.3} 27 {rise 8.0 fall 8.1} 85 {rise 7.6 fall 7.7}}
    set figures [komdelay::silicon::corner_figures {0 27 85} $delays]
    list [format %.1f [dict get $figures st]] [lmap value [concat {*}[dict values [dict get $figures segments]]] {format %.1f $value}]
} -result {925.9 {-925.9 -862.1 -914.5 -851.4}}

test silicon-figures-orders "the larger segment wins on either edge and in either half, whatever its sign" -body {
    set results {}
    foreach delays {
        {0 {rise 8.0 fall 8.1} 27 {rise 8.0 fall 8.1} 85 {rise 8.5 fall 8.1}}
        {0 {rise 8.0 fall 8.5} 27 {rise 8.0 fall 8.1} 85 {rise 8.0 fall 8.1}}
        {0 {rise 8.0 fall 8.1} 27 {rise 8.0 fall 8.1} 85 {rise 8.0 fall 7.7}}
    } {
        lappend results [format %.1f [dict get [komdelay::silicon::corner_figures {0 27 85} $delays] st]]
    }
    set results
} -result {1077.6 1829.0 851.4}

test silicon-figures-missing "a corner without a delay at 85 C fails" -body {
    silicon_error komdelay::silicon::corner_figures {0 27 85} {0 {rise 8.2 fall 8.3} 27 {rise 8.0 fall 8.1}}
} -result {silicon: no rise delay at 85 C}

test silicon-judge-edges "st just past the limit is a miss and fails unlisted; just inside passes" -body {
    set rows [list [silicon_row tt 999] [silicon_row fs 1001]]
    set verdict [komdelay::check::judge $rows {} 1]
    list [lmap row [dict get $verdict unlisted] {dict get $row corner}] [komdelay::check::status $verdict]
} -result {fs 1}

test silicon-judge-listed "a listed miss passes, and a listed corner that meets the limit is stale" -body {
    set rows [list [silicon_row tt 999] [silicon_row fs 1001]]
    set listed {check:silicon_temperature:fs {above} check:silicon_temperature:tt {above}}
    set verdict [komdelay::check::judge $rows $listed 1]
    list [llength [dict get $verdict unlisted]] [llength [dict get $verdict listed]] [dict get $verdict stale] \
        [komdelay::check::status $verdict]
} -result {0 1 check:silicon_temperature:tt 1}

test silicon-listed-prefix "the pending list gives only the rows under the check's own prefix" -body {
    set path [file join $project build tests silicon_pending]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "check:prediction:tt:6.64uA above 15 %\ncheck:silicon_temperature:fs st 1451\nkomdelay:spec:B3_temperature* unmet"
    close $channel
    komdelay::check::listed $path check:silicon_temperature
} -result {check:silicon_temperature:fs {st 1451}}

test silicon-run-corner "a corner that is not locked fails before any run" -body {
    silicon_error komdelay::silicon::run -corners nokit_corner -flat ""
} -match glob -result {silicon: no corner 'nokit_corner' in *}

test silicon-run-no-netlist "a missing element netlist fails" -body {
    silicon_error komdelay::silicon::run -corners tt -flat "" -element build/absent/komdelay_8n.spice
} -result {silicon: cannot read build/absent/komdelay_8n.spice}

# the kit's resistor in ngspice

# By hand at the nominal sheet resistance: 1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 -2.47e-3 and tc2 2.7e-6
test silicon-resistor-hand "the flat body stays within 0.2 % and the scaled one follows the kit's coefficients within 0.5 %" -body {
    set corner [dict get $corners tt]
    set coefficients [komdelay::bias::coefficients $corner]
    set line "XR a 0 0 sky130_fd_pr__res_xhigh_po W=0.69 L=100 mult=1 m=1"
    set results {}
    foreach temperature {0 27 85} {
        foreach way {flat scaled} {
            set text [expr {$way eq "flat" ? $line : [komdelay::bias::silicon $line $temperature $coefficients]}]
            set deck [join [list "* res_xhigh_po alone at $temperature C" \
                [komdelay::corners::header [dict replace $corner temp $temperature]] \
                "Vr a 0 1" $text .control "set num_threads=1" op "let r_kohm = 1 / abs(i(vr)) / 1e3" "print r_kohm" .endc .end] \n]
            set folder [file join $project build tests silicon_resistor_${way}_$temperature]
            file delete -force $folder
            puts "  running the resistor $way at $temperature C"
            flush stdout
            dict set resistance $way $temperature \
                [dict get [komdelay::ngspice::figures [komdelay::ngspice::run $folder $deck]] r_kohm]
        }
        set delta [expr {$temperature - 25.0}]
        set hand [expr {1.0 + [dict get $coefficients tc1] * $delta + [dict get $coefficients tc2] * $delta * $delta}]
        set ratio [expr {[dict get $resistance scaled $temperature] / [dict get $resistance flat $temperature]}]
        puts [format "    %d C: flat %.2f kohm, scaled %.2f kohm, ratio %.4f against %.4f by hand" $temperature \
            [dict get $resistance flat $temperature] [dict get $resistance scaled $temperature] $ratio $hand]
        lappend results [expr {abs($ratio / $hand - 1.0) < 0.005}]
    }
    foreach temperature {0 85} {
        lappend results [expr {abs([dict get $resistance flat $temperature] / [dict get $resistance flat 27] - 1.0) < 0.002}]
    }
    set results
} -result {1 1 1 1 1}

# one point against the prediction

set netlist [extracted_netlist]
set result [komdelay::silicon::run -corners tt -flat "" -element $netlist -folder build/tests/silicon_check]
set row [lindex [dict get $result rows] 0]

test silicon-against-margins-tt "at tt the check's st and delays agree with check margins --silicon within 30 ppm/C and 0.02 ns" -body {
    set folder [file join $project build tests silicon_margins]
    file delete -force $folder
    file mkdir $folder
    set cell [komdelay::fit::write_cell [file join $folder element.spice] [file join $project $netlist] {Q 0 QB 0}]
    set corner [dict create tt [dict get $corners tt]]
    set runs [komdelay::margins::run $corner $cell [file join $project benches element delay.sp] \
        [file join $project netlist komdelay_bias.spice] [file join $project netlist komdelay_8n.spice] $folder 2 1]
    set predicted [dict get [komdelay::margins::predict $corner [dict get $runs element] 0.0 0] tt]
    lassign [dict get $predicted delays] rise fall
    puts [format "    check: st %.0f ppm/C, %.3f / %.3f ns at 27 C; margins: st %.0f ppm/C, %.3f / %.3f ns" \
        [dict get $row st] [dict get $row delays 27 rise] [dict get $row delays 27 fall] [dict get $predicted st] $rise $fall]
    list [expr {abs([dict get $row st] - [dict get $predicted st]) < 30}] \
        [expr {abs([dict get $row delays 27 rise] - $rise) < 0.02}] [expr {abs([dict get $row delays 27 fall] - $fall) < 0.02}]
} -result {1 1 1}

# The kit's coefficients scale the resistor by -0.5 % at 27 C, and the wake-up time steps by one clock phase of 20 ns.
test silicon-wake-tt "at tt the wake-up time agrees with signoff's flat B6 figure of the datasheet's run within one clock phase" -body {
    set flat [dict get [komdelay::silicon::flat [file join $project tests fixtures datasheet spec values.csv] B6_wakeup] tt]
    puts [format "    check: %.1f ns with the kit's coefficients; signoff: %.1f ns flat" [dict get $row wake] $flat]
    list [dict get $row own] [expr {abs([dict get $row wake] - $flat) <= 20.5}]
} -result {27 1}

test silicon-write-run "the run's figures file gives each temperature's delays and the wake-up time at the corner's own point" -body {
    set lines [split [string trim [project_file build/tests/silicon_check/values.csv]] \n]
    list [llength $lines] [lindex $lines 0] [lmap line [lrange $lines 1 end] {join [lrange [split $line ,] 0 2] ,}] \
        [expr {[lindex [split [lindex $lines end] ,] 3] == [dict get $row wake]}]
} -result {8 corner,temperature,figure,value,unit {tt,0,td_rise tt,0,td_fall tt,27,td_rise tt,27,td_fall tt,85,td_rise tt,85,td_fall tt,27,t_wake} 1}

test silicon-write-order "two corners are written in the order of the rows, each with its own temperature" -body {
    set path [file join $project build tests silicon_write.csv]
    set rows [list \
        [dict create corner ss_hot own 85 wake 548.1 delays {0 {rise 8.5 fall 8.6} 85 {rise 8.2 fall 8.3}}] \
        [dict create corner ff_cold own 0 wake 247.0 delays {0 {rise 7.1 fall 7.2} 85 {rise 7.0 fall 7.05}}]]
    komdelay::silicon::write $path $rows {0 85}
    list [string trim [project_file build/tests/silicon_write.csv]] [file exists $path.new]
} -result [list [join {corner,temperature,figure,value,unit ss_hot,0,td_rise,8.5,ns ss_hot,0,td_fall,8.6,ns\
    ss_hot,85,td_rise,8.2,ns ss_hot,85,td_fall,8.3,ns ss_hot,85,t_wake,548.1,ns ff_cold,0,td_rise,7.1,ns\
    ff_cold,0,td_fall,7.2,ns ff_cold,85,td_rise,7.0,ns ff_cold,85,td_fall,7.05,ns ff_cold,0,t_wake,247.0,ns} \n] 0]

cleanupTests
