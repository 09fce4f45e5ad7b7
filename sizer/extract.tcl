# Device figures

namespace eval ::komdelay::extract {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell komdelay_8n
    variable overdrives {0.2 0.4}
    variable frequency 1e7
    variable defaults {
        -limits signoff/komdelay.limits.toml
        -netlist netlist/komdelay_8n.spice
        -sizes sizes/komdelay_8n.tcl
        -folder {}
        -steps 24
        -jobs 3
        -supplies {1.62 1.98}
    }
    variable names {
        vtn vtp kappa c1 c2 c1_162 c1_198 c2_162 c2_198
        cs_step cs_charge imirror_162 imirror_198 vcs_162 vcs_198 c1_capacitor
    }
}

# Measure every figure at one locked corner
proc ::komdelay::extract::run {corner_name args} {
    variable defaults

    # read the options and inputs
    set options [komdelay::tools::options extract $defaults $args]
    set steps [dict get $options -steps]
    if {![string is integer -strict $steps] || $steps < 4} {
        error "extract: -steps must be an integer of 4 or more, got '$steps'"
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
        error "extract: -jobs must be 1, 2 or 3, got '$jobs'"
    }
    set supplies [dict get $options -supplies]
    foreach supply $supplies {
        if {![string is double -strict $supply] || $supply <= 0} {
            error "extract: -supplies must hold supply voltages, got '$supply'"
        }
    }
    set corners [komdelay::corners::read [path [dict get $options -limits]]]
    if {![dict exists $corners $corner_name]} {
        error "extract: no corner '$corner_name' in [dict get $options -limits]"
    }
    set corner [dict get $corners $corner_name]
    set sizes [komdelay::sizes::read [path [dict get $options -sizes]] [dict get $options -sizes]]
    set instances [instances [path [dict get $options -netlist]] $sizes]
    set iref [expr {[dict get $sizes iref_ua] * 1e-6}]
    set folder [dict get $options -folder]
    if {$folder eq ""} {
        set folder [file join build extract $corner_name]
    }

    # Clear the run folder, which must lie under build/ because it is deleted first.
    set folder [file normalize [path $folder]]
    set build [file normalize [path build]]
    if {[string first $build/ $folder/] != 0 || $folder eq $build} {
        error "extract: the run folder $folder does not lie under $build"
    }
    file delete -force $folder

    # list the supplies to measure, the corner's own last
    set own [format %.2f [dict get $corner vdd]]
    set measured {}
    foreach supply [concat $supplies $own] {
        set supply [format %.2f $supply]
        if {$supply ni $measured} {
            lappend measured $supply
        }
    }

    # run the device decks and the source node step
    set runs {}
    foreach supply $measured {
        lappend runs [list $supply [file join $folder device_$supply] [device_deck $corner $supply $instances]]
    }
    lappend runs [list step [file join $folder step_$own] [step_deck $corner $own $instances $iref]]
    set logs [komdelay::jobs::run $runs -jobs $jobs -who extract]
    set devices [dict create]
    foreach supply $measured {
        set where [file join $folder device_$supply run.log]
        set values [read_log [dict get $logs $supply] {vtn vtn_gate vtp vtp_gate low_a high_a low_v high_v} $where]
        dict with values {}
        if {abs($vtn_gate - $vtn) > 2e-3 || abs($vtp_gate - $vtp) > 2e-3} {
            error "extract: the threshold search did not settle in $where"
        }
        if {$high_a <= $low_a || $high_v <= $low_v} {
            error "extract: M1 current does not grow with overdrive in $where"
        }
        set kappa [expr {2.0 * pow((sqrt($high_a) - sqrt($low_a)) / ($high_v - $low_v), 2)}]
        dict set devices $supply [dict create vtn $vtn vtp $vtp kappa $kappa]
    }
    set step_where [file join $folder step_$own run.log]
    set step [read_log [dict get $logs step] {end_v mirror_c} $step_where]

    # run the window decks
    set runs {}
    foreach supply $measured {
        lappend runs [list $supply [file join $folder window_$supply] \
            [window_deck $corner $supply $instances $iref [dict get $devices $supply vtn] [dict get $devices $supply vtp] $steps]]
    }
    set logs [komdelay::jobs::run $runs -jobs $jobs -who extract]

    # take the windowed capacitances
    set result [dict create corner $corner_name]
    foreach supply $measured {
        set where [file join $folder window_$supply run.log]
        set windows [window_points $supply [dict get $devices $supply vtn] [dict get $devices $supply vtp] $steps]
        set wanted {penable_v nenable_v qb_hold_v q_hold_v source_v mirror_a}
        foreach node {qb q capacitor} {
            for {set k 0} {$k <= $steps} {incr k} {
                lappend wanted [format %s_capacitance_%02d $node $k]
            }
        }
        set values [read_log [dict get $logs $supply] $wanted $where]
        armed_check $values $supply $where
        foreach {name node} {c1 qb c2 q} {
            set capacitances [series $values ${node}_capacitance $steps]
            set points [dict get $windows $node]
            set value [expr {[trapezoid $points $capacitances] / ([lindex $points end] - [lindex $points 0])}]
            if {$value <= 0} {
                error "extract: $name is not positive ($value F) in $where"
            }
            dict set figures $supply $name $value
            dict set figures $supply ${node}_capacitances $capacitances
        }
        set points [dict get $windows qb]
        dict set figures $supply c1_capacitor [expr {[trapezoid $points [series $values capacitor_capacitance $steps]] \
            / ([lindex $points end] - [lindex $points 0])}]
        if {$supply in $supplies} {
            set label [string map {. ""} $supply]
            dict set result c1_$label [dict get $figures $supply c1]
            dict set result c2_$label [dict get $figures $supply c2]
            dict set result imirror_$label [dict get $values mirror_a]
            dict set result vcs_$label [dict get $values source_v]
        }
    }

    # take the corner's own figures
    dict for {key value} [dict get $devices $own] {
        dict set result $key $value
    }
    dict set result c1 [dict get $figures $own c1]
    dict set result c2 [dict get $figures $own c2]
    dict set result c1_capacitor [dict get $figures $own c1_capacitor]

    # find the charge and step that the source node takes from QB
    #
    # From the clock edge to the end of the transient, QB gives the source
    # node's charge and the mirror's, so the first is what the first window
    # holds above the end voltage less what the mirror drew.
    set points [dict get [window_points $own [dict get $devices $own vtn] [dict get $devices $own vtp] $steps] qb]
    set capacitances [dict get $figures $own qb_capacitances]
    set charge [expr {[charge_above $points $capacitances [dict get $step end_v] $step_where] - [dict get $step mirror_c]}]
    if {$charge <= 0} {
        error "extract: the source node gives QB charge instead of taking it ([format %.3g $charge] C); see $step_where"
    }
    dict set result cs_charge $charge
    dict set result cs_step [drop_for_charge $points $capacitances $charge $step_where]
    return $result
}

# Resolve a path against the project folder
proc ::komdelay::extract::path {name} {
    variable root
    return [file join $root $name]
}

# Tell whether a value is a finite number
proc ::komdelay::extract::finite {value} {
    return [komdelay::sizes::finite $value]
}

# Read the element's devices and apply the sizes file to them
#
# Devices are named without their X, as the decks write it back.
proc ::komdelay::extract::instances {netlist sizes} {
    variable cell
    set element [komdelay::netlist::read $netlist $cell]
    set matched [komdelay::sizes::match $sizes $element]
    set result [dict create]
    dict for {instance device} [dict get $element devices] {
        set model [dict get $device model]
        if {![string match -nocase x* $instance] || ![string match sky130_fd_pr__* $model]} {
            error "extract: $netlist: device $instance is not a call of a kit device"
        }
        set name [string range $instance 1 end]

        # size it from the sizes file
        set parameters [dict get $device parameters]
        dict for {key value} [dict get $matched $instance] {
            if {[regsub "(^|\\s)${key}=\[^\\s\]+" $parameters "\\1${key}=$value" parameters] != 1} {
                error "extract: $netlist: $name has no $key to size"
            }
        }
        dict set result $name [dict create nodes [dict get $device nodes] model $model parameters $parameters]
    }

    # check the devices and nodes that the decks use
    foreach {device terminal node} {M1L 1 QB M2L 1 Q M5L 0 QB MMIROUT 0 CS M6L 2 CS MCQBN 1 QB} {
        if {![dict exists $result $device]} {
            error "extract: $netlist has no $device"
        }
        if {[lindex [dict get $result $device nodes] $terminal] ne $node} {
            error "extract: $netlist: $device does not touch $node where the decks expect it"
        }
    }
    return $result
}

# Write one device line on other nodes
proc ::komdelay::extract::device_line {instances device name nodes} {
    set instance [dict get $instances $device]
    return "X$name $nodes [dict get $instance model] [dict get $instance parameters]"
}

# Name one device parameter for the control block
proc ::komdelay::extract::parameter {instances device name parameter} {
    return "@m.x[string tolower $name].m[dict get $instances $device model]\[$parameter\]"
}

# Model lines for a corner at another supply
proc ::komdelay::extract::header {corner supply} {
    return [komdelay::corners::header [dict replace $corner vdd $supply]]
}

# Deck for the thresholds of M1 and M2 and for kappa of M1
#
# Each gate is moved onto its own threshold three times, which settles it,
# because the model's threshold depends on the drain and bulk but not on the
# gate.
proc ::komdelay::extract::device_deck {corner supply instances} {
    variable overdrives
    lassign $overdrives low high
    set m2 [parameter $instances M2L M2L vth]
    set m1 [parameter $instances M1L M1L vth]

    set lines [list "* komdelay extract, thresholds and kappa at $supply V" [header $corner $supply] ""]
    lappend lines "* lone M2, drain at half supply" \
        [device_line $instances M2L M2L "m2_drain m2_gate 0 0"] \
        "vm2_drain m2_drain 0 {vdd/2}" "vm2_gate m2_gate 0 0.6" ""
    lappend lines "* lone M1 for the threshold and two for kappa, drain at half supply" \
        "vsupply supply 0 {vdd}" "vm1_drain m1_drain 0 {vdd/2}" \
        [device_line $instances M1L M1L "m1_drain m1_gate supply supply"] \
        [device_line $instances M1L M1L_LOW "m1_drain m1_low supply supply"] \
        [device_line $instances M1L M1L_HIGH "m1_drain m1_high supply supply"] \
        "vm1_gate m1_gate 0 {vdd-0.9}" "vm1_low m1_low 0 {vdd-1.1}" "vm1_high m1_high 0 {vdd-1.3}" ""

    lappend lines .control "set num_threads=1" op
    for {set round 0} {$round < 3} {incr round} {
        lappend lines \
            "let m2_next = $m2" \
            "let m1_next = v(supply) - abs($m1)" \
            "let low_next = m1_next - $low" \
            "let high_next = m1_next - $high" \
            "alter vm2_gate dc = \$&m2_next" \
            "alter vm1_gate dc = \$&m1_next" \
            "alter vm1_low dc = \$&low_next" \
            "alter vm1_high dc = \$&high_next" \
            op
    }
    lappend lines \
        "let vtn = $m2" \
        "let vtn_gate = v(m2_gate)" \
        "let vtp = abs($m1)" \
        "let vtp_gate = v(supply) - v(m1_gate)" \
        "let low_a = abs([parameter $instances M1L M1L_LOW id])" \
        "let high_a = abs([parameter $instances M1L M1L_HIGH id])" \
        "let low_v = v(supply) - v(m1_low)" \
        "let high_v = v(supply) - v(m1_high)" \
        "print vtn vtn_gate vtp vtp_gate low_a high_a low_v high_v" \
        .endc .end
    return [join $lines \n]
}

# Voltages of each window
proc ::komdelay::extract::window_points {supply vtn vtp steps} {
    set points [dict create qb {} q {}]
    for {set k 0} {$k <= $steps} {incr k} {
        set fraction [expr {double($k) / $steps}]
        dict lappend points qb [format %.6f [expr {$supply - $vtp * (1.0 - $fraction)}]]
        dict lappend points q [format %.6f [expr {$vtn * $fraction}]]
    }
    return $points
}

# Lines of the flattened element with its supplies and the armed state
#
# The element is flattened so that its inner nodes can be held. The latch,
# the precharge gates and the clock switch gates are held by sources, which
# keeps the left thyristor armed with the precharge released. The clock
# input, the clock switch gates and QB are written by the caller.
proc ::komdelay::extract::armed_lines {instances iref clock_lines qb_line} {
    set lines [list "* element, flattened"]
    dict for {device instance} $instances {
        lappend lines [device_line $instances $device $device [join [dict get $instance nodes]]]
    }
    lappend lines "" "* supplies, clock input and reference" \
        "vvdd VDD 0 {vdd}" "vvss VSS 0 0" "vpd PD 0 0" "iref VDD IREF $iref"
    lappend lines "" "* left thyristor armed, precharge released, holds off" {*}$clock_lines \
        "vlatch_q LATCH_Q 0 0" "vlatch_qb LATCH_QB 0 {vdd}" \
        "vqb_charge QB_CHARGE 0 {vdd}" "vq_charge Q_CHARGE 0 {vdd}" \
        $qb_line "vq Q 0 dc 0 ac 0" ""
    return $lines
}

# Deck for the node capacitances over both windows
#
# Only the rising edge is measured, with C1 on QB and C2 on Q. The element is
# symmetric, so the two nodes swap roles on the falling edge.
#
# QB and Q are held by sources and stepped. BSIM4v5's [qg], [qd], [qs] and
# [qb] leave out the overlap and junction charge, so the charge is summed from
# the held node's admittance at each step instead, as Im(Y)/(2 pi f) = dQ/dV.
# The node swings in a few nanoseconds, so f is 10 MHz. There every
# conducting channel is still far faster than the node, while a node that
# follows QB only through a channel in weak inversion no longer counts (at
# 100 kHz it adds about 7 %).
proc ::komdelay::extract::window_deck {corner supply instances iref vtn vtp steps} {
    variable frequency
    set windows [window_points $supply $vtn $vtp $steps]
    set analysis "ac lin 1 $frequency $frequency"

    set lines [list "* komdelay extract, node windows at $supply V" [header $corner $supply] ""]
    lappend lines {*}[armed_lines $instances $iref \
        {"vclk CLK 0 {vdd}" "vclk_i CLK_I 0 {vdd}" "vclkb_i CLKB_I 0 0"} "vqb QB 0 dc {vdd} ac 0"]

    # lone copy of QB's node capacitor, held with QB
    lappend lines "* node capacitor of QB alone" [device_line $instances MCQBN MCQBN_ALONE "VSS qb_alone VSS VSS"] \
        "vqb_alone qb_alone 0 dc {vdd} ac 0" ""

    # check the armed state
    lappend lines .control "set num_threads=1" op \
        "let penable_v = v(penable)" "let nenable_v = v(nenable)" \
        "let qb_hold_v = v(q_charge_n)" "let q_hold_v = v(qb_charge_n)" \
        "print penable_v nenable_v qb_hold_v q_hold_v"

    # step QB over the first window with Q low
    lappend lines "alter vqb acmag = 1" "alter vqb_alone acmag = 1"
    set k 0
    foreach point [dict get $windows qb] {
        set name [format qb_capacitance_%02d $k]
        set alone [format capacitor_capacitance_%02d $k]
        lappend lines "alter vqb dc = $point" "alter vqb_alone dc = $point" $analysis \
            "let $name = -imag(i(vqb)) / (2 * pi * $frequency)" \
            "let $alone = -imag(i(vqb_alone)) / (2 * pi * $frequency)" "print $name $alone"
        incr k
    }

    # read the source node and the mirror at mid-window
    lappend lines "alter vqb dc = [format %.6f [expr {$supply - $vtp / 2.0}]]" op \
        "let source_v = v(cs)" "let mirror_a = [parameter $instances MMIROUT MMIROUT id]" \
        "print source_v mirror_a"

    # step Q over the second window with M1 at its threshold
    lappend lines "alter vqb acmag = 0" "alter vqb dc = [lindex [dict get $windows qb] 0]" "alter vq acmag = 1"
    set k 0
    foreach point [dict get $windows q] {
        set name [format q_capacitance_%02d $k]
        lappend lines "alter vq dc = $point" $analysis \
            "let $name = -imag(i(vq)) / (2 * pi * $frequency)" "print $name"
        incr k
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Deck for the step that the source node puts on QB
#
# QB starts at the supply and is then left to the element. The clock switch
# closes at 0.5 ns, and by 1.2 ns the source node has settled on the mirror
# current, so QB there and the mirror's charge until then are printed.
#
# The mirror gate is held by 1 nF. Its kick from the source node is a
# separate effect, and through the mirror's drain charge it would otherwise
# leak into the step for as long as it decays.
proc ::komdelay::extract::step_deck {corner supply instances iref} {
    set mirror [parameter $instances MMIROUT MMIROUT id]
    set edge "PWL(0 0 0.5n 0 0.6n {vdd})"
    set lines [list "* komdelay extract, source node step at $supply V" [header $corner $supply] ""]
    lappend lines {*}[armed_lines $instances $iref \
        [list "vclk CLK 0 $edge" "vclk_i CLK_I 0 $edge" "vclkb_i CLKB_I 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)"] \
        ".ic v(qb)=$supply"]
    lappend lines "cmirror_gate IREF 0 1n" ""
    lappend lines .control "set num_threads=1" "save v(qb) $mirror" \
        "tran 2p 1.3n 0 2p" \
        "let mirror_a = $mirror" \
        "meas tran mirror_integral integ mirror_a from=0 to=1.2n" \
        "meas tran qb_end find v(qb) at=1.2n" \
        "let mirror_c = mirror_integral" "let end_v = qb_end" \
        "print mirror_c end_v" .endc .end
    return [join $lines \n]
}

# Check that the held nodes give the armed state
proc ::komdelay::extract::armed_check {values supply where} {
    foreach {name high} {penable_v 1 nenable_v 0 qb_hold_v 0 q_hold_v 0} {
        set value [dict get $values $name]
        if {$high ? $value < 0.95 * $supply : $value > 0.05 * $supply} {
            error "extract: $name is $value V at $supply V, so the left thyristor is not armed; see $where"
        }
    }
}

# Take the numbered values of one series
proc ::komdelay::extract::series {values name steps} {
    set result {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend result [dict get $values [format %s_%02d $name $k]]
    }
    return $result
}

# Integrate values over points by the trapezoid rule
proc ::komdelay::extract::trapezoid {points values} {
    if {[llength $points] != [llength $values] || [llength $points] < 2} {
        error "extract: [llength $points] points against [llength $values] values"
    }
    set total 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        set width [expr {[lindex $points $k] - [lindex $points $k-1]}]
        set total [expr {$total + 0.5 * ([lindex $values $k] + [lindex $values $k-1]) * $width}]
    }
    return $total
}

# Charge that a window holds from a level up to its top
proc ::komdelay::extract::charge_above {points values level where} {
    if {$level < [lindex $points 0] || $level > [lindex $points end]} {
        error "extract: QB ends at $level V, outside the first window; see $where"
    }
    set total 0.0
    for {set k [expr {[llength $points] - 1}]} {$k > 0} {incr k -1} {
        set upper [lindex $points $k]
        set lower [expr {max($level, [lindex $points $k-1])}]
        if {$upper <= $level} {
            break
        }
        set fraction [expr {($lower - [lindex $points $k-1]) / ($upper - [lindex $points $k-1])}]
        set bottom [expr {[lindex $values $k-1] + $fraction * ([lindex $values $k] - [lindex $values $k-1])}]
        set total [expr {$total + 0.5 * ([lindex $values $k] + $bottom) * ($upper - $lower)}]
    }
    return $total
}

# Drop from the top of a window that moves a given charge
proc ::komdelay::extract::drop_for_charge {points values charge where} {
    set top [lindex $points end]
    set total 0.0
    for {set k [expr {[llength $points] - 1}]} {$k > 0} {incr k -1} {
        set upper [lindex $points $k]
        set lower [lindex $points $k-1]
        set segment [expr {0.5 * ([lindex $values $k] + [lindex $values $k-1]) * ($upper - $lower)}]
        if {$segment > 0 && $total + $segment >= $charge} {
            return [expr {$top - $upper + ($charge - $total) / $segment * ($upper - $lower)}]
        }
        set total [expr {$total + $segment}]
    }
    error [format "extract: the source node's charge of %.3g C is more than the first window holds (%.3g C); see %s" \
        $charge $total $where]
}

# Read the named figures of a log, each a finite number
proc ::komdelay::extract::read_log {log names where} {
    if {[catch {komdelay::ngspice::numbers $log $names $where} result]} {
        error "extract: $result"
    }
    return $result
}

# Write the figures to a generated Tcl file
#
# The file is written beside its target and renamed, so a failed write
# leaves no partial file. The caller names the command that it runs in, which
# the first line gives.
proc ::komdelay::extract::write {figures path command} {
    variable names
    if {[string trim $command] eq ""} {
        error "extract: the figures file must name the command that writes it"
    }
    if {![dict exists $figures corner]} {
        error "extract: the figures name no corner"
    }
    set corner [dict get $figures corner]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "extract: figure $name is missing"
        }
        if {![finite [dict get $figures $name]]} {
            error "extract: figure $name is not a finite number: '[dict get $figures $name]'"
        }
    }

    set lines [list "# Generated by '$command' (extract at corner $corner), do not edit" \
        "" "# rising edge, C1 on QB and C2 on Q, SI units" "set corner $corner" "set figures \{"]
    foreach name $names {
        lappend lines [format "    %-12s %.6e" $name [dict get $figures $name]]
    }
    lappend lines "\}"

    return [komdelay::schematic::write $path "[join $lines \n]\n"]
}

# Read back a figures file that write made
proc ::komdelay::extract::read_figures {path} {
    if {![file readable $path]} {
        error "extract: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    set status [catch {
        $interp eval $text
        list [$interp eval {set corner}] [$interp eval {set figures}]
    } result]
    interp delete $interp
    if {$status} {
        error "extract: $path does not load: $result"
    }
    lassign $result corner figures
    return [dict merge [dict create corner $corner] $figures]
}
