# Crossing study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies crossings.tcl]

set cases [file join $project tests cases crossings]

# Run a procedure and return its error message
proc crossing_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# Run the study's command and return its exit status, its count of lines that start with crossings:, and the last one
proc crossing_command {args} {
    set folder [file join $::project build tests crossings]
    set command [list [info nameofexecutable] [file join $::project studies crossings.tcl] -folder $folder {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -glob [split [string trim $output] \n] crossings:*]
    return [list $status [llength $lines] [lindex $lines end]]
}

puts "crossing study: the points"

test crossings-points-count "135 points, every one a corner that the kit's header takes" -body {
    set points [::crossings::points]
    set keys [lsort -unique [lmap {name point} $points {lsort [dict keys $point]}]]
    list [dict size $points] $keys [dict get $points ff_high_85C_1.98V]
} -result {135 {{cap name process res temp vdd}} {name ff_high_85C_1.98V process ff vdd 1.98 temp 85 res high cap high}}

test crossings-points-header "a point's model lines name its process, passives, temperature and supply" -body {
    set header [komdelay::corners::header [dict get [::crossings::points] sf_low_0C_1.62V]]
    list [regexp {parameters_fet_sf\.spice} $header] [regexp {res_low__cap_low\.spice} $header] \
        [regexp {\n\.temp 0\n} $header] [regexp {\.param vdd=1.62$} $header]
} -result {1 1 1 1}

test crossings-points-locked "every locked corner is one of the points" -body {
    set locked [::crossings::locked $corners [::crossings::points]]
    list [dict size $locked] [dict get $locked tt] [dict get $locked ff_high_rc] [dict get $locked ss_cold] \
        [llength [lsort -unique [dict values $locked]]]
} -result {10 tt_nominal_27C_1.80V ff_high_27C_1.80V ss_high_0C_1.62V 10}

test crossings-points-apart "a locked corner off the points fails" -body {
    list [crossing_error ::crossings::locked [komdelay::corners::read [file join $cases limits_apart.toml]] [::crossings::points]] \
        [crossing_error ::crossings::locked [komdelay::corners::read [file join $cases limits_off_grid.toml]] [::crossings::points]]
} -result {{crossings: locked corner ff_hot_lowv sets res and cap apart, and no crossing does} {crossings: locked corner ff_hot_lowv lies on no crossing}}

puts "crossing study: the limits"

test crossings-window-read "each row's own window is read, a comment after a value left out" -body {
    list [::crossings::window [file join $cases limits.toml] B1_rise_corners] \
        [::crossings::window [file join $cases limits.toml] B1_fall_corners]
} -result {{6.0 10.0} {6.5 9.5}}

test crossings-window-missing "a missing limits file, or one without the row, fails" -body {
    list [crossing_error ::crossings::window [file join $cases nofile.toml] B1_rise_corners] \
        [crossing_error ::crossings::window [file join $cases limits.toml] B1_rise_nowhere]
} -match glob -result {{crossings: cannot read */nofile.toml} {crossings: no row B1_rise_nowhere in */limits.toml}}

test crossings-window-garbled "a limit that is not a number, an unreadable line or a missing min fails" -body {
    list [crossing_error ::crossings::window [file join $cases limits_garbled.toml] B1_rise_corners] \
        [crossing_error ::crossings::window [file join $cases limits_unreadable.toml] B1_rise_corners] \
        [crossing_error ::crossings::window [file join $cases limits_no_min.toml] B1_rise_corners]
} -match glob -result {{crossings: row B1_rise_corners in * has a min that is not a number: 'six'} {crossings: *limits_unreadable.toml:31: cannot read 'max 10.0'} {crossings: row B1_rise_corners in * has no min}}

puts "crossing study: judging the points"

set windows [dict create rise {6.0 10.0} fall {6.0 10.0}]

test crossings-delay-edges "a delay just past either limit misses on its own edge, one just inside passes" -body {
    list [::crossings::delay_misses {rise 5.999 fall 8.0} $windows] [::crossings::delay_misses {rise 8.0 fall 5.999} $windows] \
        [::crossings::delay_misses {rise 10.001 fall 8.0} $windows] [::crossings::delay_misses {rise 8.0 fall 10.001} $windows] \
        [::crossings::delay_misses {rise 6.001 fall 9.999} $windows] [::crossings::delay_misses {rise 9.999 fall 6.001} $windows] \
        [::crossings::delay_misses {rise 10.001 fall 5.999} $windows]
} -result {rise fall rise fall {} {} {rise fall}}

test crossings-delay-window "each edge is held to its own row's window" -body {
    ::crossings::delay_misses {rise 9.7 fall 9.7} [dict create rise {6.0 10.0} fall {6.5 9.5}]
} -result fall

test crossings-delay-garbled "a missing or unreadable delay fails" -body {
    list [crossing_error ::crossings::delay_misses {rise 8.0} $windows] \
        [crossing_error ::crossings::delay_misses {rise 8.0 fall 8.x} $windows]
} -result {{crossings: no fall delay to judge} {crossings: no fall delay to judge}}

# 2 % of 20 uA is 0.4 uA
test crossings-landing-edges "a start that lands just past 2 % either way misses, just inside passes" -body {
    list [::crossings::landing_miss 20.42e-6 20e-6 0] [::crossings::landing_miss 19.58e-6 20e-6 0] \
        [::crossings::landing_miss 20.38e-6 20e-6 0] [::crossings::landing_miss 19.62e-6 20e-6 0]
} -result {{IREF landed +2.10 % from its running current} {IREF landed -2.10 % from its running current} {} {}}

test crossings-landing-injector "an injector just past 1 nA misses, just below passes" -body {
    list [::crossings::landing_miss 20e-6 20e-6 1.01e-9] [::crossings::landing_miss 20e-6 20e-6 -0.99e-9]
} -result {{the start-up injector still carries 1.01e-09 A} {}}

test crossings-landing-garbled "a start-up figure that is not a number, or no running current, fails" -body {
    list [crossing_error ::crossings::landing_miss abc 20e-6 0] [crossing_error ::crossings::landing_miss 20e-6 0 0]
} -result {{crossings: a start-up figure is not a number: 'abc'} {crossings: the running current is not positive: '0'}}

test crossings-extremes-order "the least and greatest are picked with their points in either order" -body {
    list [::crossings::extremes {ff_low_85C_1.62V 6.4 ss_high_0C_1.62V 9.6 tt_nominal_27C_1.80V 7.7}] \
        [::crossings::extremes {tt_nominal_27C_1.80V 7.7 ss_high_0C_1.62V 9.6 ff_low_85C_1.62V 6.4}]
} -result {{6.4 ff_low_85C_1.62V 9.6 ss_high_0C_1.62V} {6.4 ff_low_85C_1.62V 9.6 ss_high_0C_1.62V}}

test crossings-extremes-garbled "no figure, or one that is not a number, fails" -body {
    list [crossing_error ::crossings::extremes {}] [crossing_error ::crossings::extremes {tt_nominal_27C_1.80V 7.7 ff_low_0C_1.98V -}]
} -result {{crossings: no figures to compare} {crossings: the figure at ff_low_0C_1.98V is not a number: '-'}}

puts "crossing study: the supply and temperature sweeps"

test crossings-maximum-read "a row's lone maximum is read, and one that is not a number fails" -body {
    list [::crossings::limits [file join $cases limits.toml] B2_supply max] \
        [::crossings::limits [file join $cases limits.toml] B3_temperature max] \
        [crossing_error ::crossings::limits [file join $cases limits_garbled_max.toml] B3_temperature max]
} -match glob -result {0.3 1000 {crossings: row B3_temperature in * has a max that is not a number: '1e3x'}}

# Every point 8 ns, but tt with nominal passives 7.0, 8.0 and 8.8 ns at 1.62, 1.80
# and 1.98 V at 27 C, and 8.0, 8.0 and 8.17 ns at 0, 27 and 85 C at 1.80 V.
# By hand: S_V = (8.0 - 7.0) / 8.0 / (0.18 / 1.80) = 1.25 on the lower segment;
# S_T = (8.17 - 8.0) / (8.0 * 58) = 366.4 ppm/C on the upper one.
set flat_delays [dict create]
foreach name [dict keys [::crossings::points]] {
    dict set flat_delays $name {rise 8.0 fall 8.0}
}
set hand_delays [dict merge $flat_delays {tt_nominal_27C_1.62V {rise 7.0 fall 8.0} tt_nominal_27C_1.98V {rise 8.0 fall 8.8}
    tt_nominal_85C_1.80V {rise 8.0 fall 8.17}}]

test crossings-sweeps-hand "S_V and S_T of one sweep agree with a hand calculation, on either edge" -body {
    set figures [::crossings::sensitivities $hand_delays]
    list [dict size [dict get $figures sv]] [dict size [dict get $figures st]] \
        [format %.4f [dict get $figures sv tt_nominal_27C]] [format %.1f [dict get $figures st tt_nominal_1.80V]] \
        [format %.4f [dict get $figures sv ss_high_0C]] [format %.1f [dict get $figures st ss_high_1.62V]]
} -result {45 45 1.2500 366.4 0.0000 0.0}

test crossings-sweeps-partial "a sweep without all its points is left out" -body {
    set figures [::crossings::sensitivities [dict remove $hand_delays tt_nominal_85C_1.98V]]
    list [dict size [dict get $figures sv]] [dict size [dict get $figures st]] \
        [dict exists $figures sv tt_nominal_85C] [dict exists $figures st tt_nominal_1.98V]
} -result {44 44 0 0}

test crossings-sweeps-garbled "a delay that is not a positive number fails" -body {
    list [crossing_error ::crossings::sensitivities [dict merge $flat_delays {ff_low_85C_1.62V {rise 8.0 fall -}}]] \
        [crossing_error ::crossings::sensitivities [dict merge $flat_delays {ff_low_85C_1.62V {rise 0 fall 8.0}}]]
} -result {{crossings: the fall delay at ff_low_85C_1.62V is not a positive number: '-'} {crossings: the rise delay at ff_low_85C_1.62V is not a positive number: '0'}}

test crossings-sweeps-limit "a figure just past a lone maximum misses, one just below passes" -body {
    list [::crossings::above {ss_low_0C 0.3001 ss_low_27C 0.2999} 0.3] \
        [::crossings::above {fs_high_1.98V 1000.1 fs_high_1.80V 999.9} 1000] \
        [crossing_error ::crossings::above {fs_high_1.98V nan} 1000]
} -result {ss_low_0C fs_high_1.98V {crossings: the figure of fs_high_1.98V is not a number: 'nan'}}

test crossings-sweeps-locked "each locked corner names the supply and temperature sweeps that signoff runs there" -body {
    set sweeps [::crossings::locked_sweeps $corners]
    list [dict get $sweeps sv ss_low_27C] [dict get $sweeps st ff_low_1.98V] [dict get $sweeps st ss_high_1.62V] \
        [dict get $sweeps sv fs_nominal_27C] [dict exists $sweeps sv ss_low_0C]
} -result {ss_low_rc {ff_hot ff_cold} {ss_cold ss_hot} fs 0}

puts "crossing study: reading the runs"

test crossings-log-read "a delay bench's log gives both delays" -body {
    ::crossings::delays [project_file tests/cases/crossings/delay.txt] delay.log
} -result {rise 7.723053e+00 fall 7.782539e+00}

test crossings-log-garbled "a log without a figure, or with one that is not a number, fails" -body {
    list [crossing_error ::crossings::delays [project_file tests/cases/crossings/delay_no_fall.txt] delay_no_fall.log] \
        [crossing_error ::crossings::delays [project_file tests/cases/crossings/delay_nan.txt] delay_nan.log]
} -match glob -result {{crossings: figure td_fall_ns was not printed in delay_no_fall.log} {crossings: *td_rise_ns*nan*}}

test crossings-command-missing "the study exits 1 with one line on a missing netlist or bench" -body {
    list [crossing_command -element [file join $cases noelement.spice] -bias [file join $cases bias.spice] \
            -bench [file join $cases bench.sp] -limits [file join $cases limits.toml]] \
        [crossing_command -element [file join $cases element.spice] -bias [file join $cases bias.spice] \
            -bench [file join $cases nobench.sp] -limits [file join $cases limits.toml]]
} -match glob -result {{1 1 {crossings: cannot read the element */noelement.spice}} {1 1 {crossings: cannot read the bench */nobench.sp}}}

test crossings-command-garbled "the study exits 1 with one line on a garbled limits file" -body {
    crossing_command -element [file join $cases element.spice] -bias [file join $cases bias.spice] \
        -bench [file join $cases bench.sp] -limits [file join $cases limits_garbled.toml]
} -match glob -result {1 1 {crossings: row B1_rise_corners in * has a min that is not a number: 'six'}}

cleanupTests
