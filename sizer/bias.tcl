# Bias reference

namespace eval ::komdelay::bias {
    variable budget_keys {sense_widths sense_finger iref_tolerance resistor_grid resistor_rounds wake_tau temperatures subtract_share}
    variable sized_roles {sense reference subtract}
    variable kinds {nfet {sky130_fd_pr/nfet_01v8.sym 4} pfet {sky130_fd_pr/pfet_01v8.sym 4}
        res {sky130_fd_pr/res_xhigh_po.sym 3} cap {sky130_fd_pr/cap_mim_m3_1.sym 2}}

    # pin offsets of each kit symbol, in the symbol's pin order
    variable pins {
        nfet {{20 -30} {-20 0} {20 30} {20 0}}
        pfet {{20 30} {-20 0} {20 -30} {20 0}}
        res {{0 -30} {0 30} {-20 0}}
        cap {{0 -30} {0 30}}
    }

    # length that the kit's resistor body leaves out
    variable head_length 0.0592
}

# Fail with one line
proc ::komdelay::bias::fail {text} {
    throw {KOMDELAY BIAS} "bias: $text"
}

# Read the hand-written inputs of the reference
proc ::komdelay::bias::inputs {path} {
    variable budget_keys
    variable sized_roles
    variable kinds
    set sizes [komdelay::sizes::read $path $path]

    set values [komdelay::sizes::variables $path {cell budgets ports device_nodes role_size device_role}]
    foreach name {cell budgets ports device_nodes} {
        if {![dict exists $values $name]} {
            fail "$path sets no '$name'"
        }
    }

    # check the budgets
    set budgets [dict get $values budgets]
    if {[catch {komdelay::sizes::budgets $budgets $budget_keys $path temperatures} message]} {
        fail $message
    }
    if {[llength [dict get $budgets temperatures]] != 3} {
        fail "$path: temperatures must hold three points, low, nominal and high"
    }

    # check every device's kind and nodes against its role
    set nodes [dict get $values device_nodes]
    dict for {device entry} $nodes {
        set kind [lindex $entry 0]
        if {![dict exists $kinds $kind]} {
            fail "$path: device $device is of an unknown kind '$kind'"
        }
        if {[llength $entry] - 1 != [lindex [dict get $kinds $kind] 1]} {
            fail "$path: device $device has [expr {[llength $entry] - 1}] nodes, not [lindex [dict get $kinds $kind] 1]"
        }
        if {![dict exists $values device_role $device]} {
            fail "$path: device $device has no role"
        }
    }
    dict for {device role} [dict get $values device_role] {
        if {![dict exists $nodes $device]} {
            fail "$path: device $device has a role but no nodes"
        }
    }
    set role_size [expr {[dict exists $values role_size] ? [dict get $values role_size] : {}}]
    if {[catch {komdelay::sizes::starting $role_size $sized_roles $path} message]} {
        fail $message
    }
    dict set values sizes $sizes
    dict set values path $path
    return $values
}

# Sizes dict of the reference's devices from role sizes
proc ::komdelay::bias::devices {inputs role_size label} {
    set devices [dict create]
    dict for {device role} [dict get $inputs device_role] {
        dict set devices $device [dict get $role_size $role]
    }
    return [dict create path $label devices $devices]
}

# Property block of one kit device in the schematic
proc ::komdelay::bias::properties {kind device size} {
    switch -- $kind {
        nfet - pfet {
            set size [dict merge {nf 1} $size]
            return [join [list "name=$device" "L=[dict get $size L]" "W=[dict get $size W]" "nf=[dict get $size nf]" mult=1 \
                {ad="'int((nf+1)/2) * W/nf * 0.29'"} {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
                {as="'int((nf+2)/2) * W/nf * 0.29'"} {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
                {nrd="'0.29 / W'" nrs="'0.29 / W'"} "sa=0 sb=0 sd=0" "model=${kind}_01v8" spiceprefix=X] \n]
        }
        res {
            return [join [list "name=$device" "W=[dict get $size W]" "L=[dict get $size L]" model=res_xhigh_po \
                spiceprefix=X mult=1] \n]
        }
        cap {
            return [join [list "name=$device" model=cap_mim_m3_1 "W=[dict get $size W]" "L=[dict get $size L]" MF=1 \
                spiceprefix=X] \n]
        }
    }
}

# Schematic of the reference: every device with a net label on each pin
#
# The reference is drawn from its inputs rather than from a template, so a
# device added to the inputs is drawn without a hand edit.
proc ::komdelay::bias::draw {inputs sizes header} {
    variable kinds
    variable pins
    set lines [list $header "v {xschem version=3.4.7 file_version=1.2" "}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {[dict get $inputs cell]: self-biased threshold-referenced current source with start-up and power-down} 0 -200 0 0 0.5 0.5 {}" \
        "T {Sizes as in sizes/[dict get $inputs cell].tcl} 0 -140 0 0 0.4 0.4 {}"]

    # place the ports
    set label 0
    set y 0
    set port 0
    foreach {name direction} [dict get $inputs ports] {
        incr port
        set symbol [dict get {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym} $direction]
        lappend lines "C {$symbol} 0 $y 0 0 {name=p$port lab=$name}"
        incr y 60
    }

    # place the devices in rows, with a short wire and a label on each pin
    set devices [dict get $sizes devices]
    set column 0
    set row 0
    foreach device [lsort -dictionary [dict keys [dict get $inputs device_nodes]]] {
        set entry [dict get $inputs device_nodes $device]
        set kind [lindex $entry 0]
        set x [expr {300 + 280 * $column}]
        set y [expr {300 * $row}]
        if {![dict exists $devices $device]} {
            fail "device $device has no size in [dict get $sizes path]"
        }
        lappend lines "C {[lindex [dict get $kinds $kind] 0]} $x $y 0 0 {[properties $kind $device [dict get $devices $device]]\n}"
        foreach offset [dict get $pins $kind] net [lrange $entry 1 end] {
            lassign $offset dx dy
            set px [expr {$x + $dx}]
            set py [expr {$y + $dy}]
            set side [expr {$dx < 0 ? -1 : 1}]
            set lx [expr {$px + 40 * $side}]
            set flip [expr {$side > 0 ? 1 : 0}]
            incr label
            lappend lines "N $px $py $lx $py {lab=$net}" \
                "C {devices/lab_pin.sym} $lx $py 0 $flip {name=l$label sig_type=std_logic lab=$net}"
        }
        incr column
        if {$column == 6} {
            set column 0
            incr row
        }
    }
    return "[join $lines \n]\n"
}

# Coefficients of res_xhigh_po's body at a corner's resistor spread, read from the kit
proc ::komdelay::bias::coefficients {corner} {
    set root [file join [komdelay::tools::kit corners] libs.tech combined continuous]
    set file [dict get {nominal parameters_res_nom.spice low parameters_res_low.spice high parameters_res_high.spice} \
        [dict get $corner res]]
    set texts [dict create]
    foreach name [list $file models_resistors.spice] {
        set path [file join $root $name]
        if {[catch {open $path r} channel]} {
            fail "cannot read the kit's $name"
        }
        dict set texts $name [read $channel]
        close $channel
    }
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)\+corner_factor\*([-+]?[0-9.]+)\}} \
            [dict get $texts $file] -> base step]} {
        fail "no sheet resistance of res_xhigh_po in the kit's $file"
    }
    set sheet [expr {$base + $step}]
    set model [dict get $texts models_resistors.spice]
    set start [string first "sky130_fd_pr__res_xhigh_po r0 r1" $model]
    if {$start < 0 || ![regexp -start $start {\.model resbody r tc1\s*=\s*\{([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)-([0-9.]+(?:e[-+]?[0-9]+)?)\*sw_sky130_fd_pr__res_xhigh_po_rs\}\s*tc2\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)} \
            $model -> first slope second]} {
        fail "no temperature coefficients of res_xhigh_po in the kit's models_resistors.spice"
    }
    return [dict create sheet $sheet tc1 [expr {$first - $slope * $sheet}] tc2 $second]
}

# Netlist text with every res_xhigh_po body lengthened as the kit's coefficients give at a temperature
#
# ngspice does not apply tc1 and tc2 to the body, whose value is an
# expression, so the body's length is scaled instead.
proc ::komdelay::bias::silicon {text temperature coefficients} {
    variable head_length
    set delta [expr {$temperature - 25.0}]
    set factor [expr {1.0 + [dict get $coefficients tc1] * $delta + [dict get $coefficients tc2] * $delta * $delta}]
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s.*sky130_fd_pr__res_xhigh_po\s} $line]} {
            if {![regexp {(\sL=)([0-9.]+)} $line -> key length]} {
                fail "a res_xhigh_po line has no L: '$line'"
            }
            set scaled [format %.6g [expr {$head_length + ($length - $head_length) * $factor}]]
            regsub {\sL=[0-9.]+} $line " L=$scaled" line
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        fail "the netlist has no res_xhigh_po to scale"
    }
    return [join $lines \n]
}

# Operating-point deck of the reference feeding the element's mirror, at a corner and temperature
proc ::komdelay::bias::op_deck {corner temperature bias_path element_path} {
    set corner [dict replace $corner temp $temperature]
    return [join [list "* komdelay bias, operating point at $temperature C" [komdelay::corners::header $corner] \
        ".include $bias_path" ".include $element_path" "" \
        "Vdd vdd 0 {vdd}" "Vpd pd 0 0" "Vmeter iref iref_element 0" \
        "Xbias iref pd vdd 0 komdelay_bias" "Xdut 0 out outb iref_element pd vdd 0 komdelay_8n" "" \
        .control "set num_threads=1" op \
        "let iref_ua = i(vmeter) * 1e6" \
        "let supply_ua = -i(vdd) * 1e6" \
        "let sense_v = v(xbias.a)" \
        "let sense_tau_ns = @m.xbias.xms.msky130_fd_pr__nfet_01v8\[cgg\] / @m.xbias.xms.msky130_fd_pr__nfet_01v8\[gm\] * 1e9" \
        "let sense_na = @m.xbias.xms.msky130_fd_pr__nfet_01v8\[id\] * 1e9" \
        "let subtract_ua = @m.xbias.xmdo.msky130_fd_pr__nfet_01v8\[id\] * 1e6" \
        "print iref_ua supply_ua sense_v sense_tau_ns sense_na subtract_ua" .endc .end] \n]
}

# Figures of an operating-point run, each a number, IREF positive
proc ::komdelay::bias::read_op {log where} {
    set names {iref_ua supply_ua sense_v sense_tau_ns sense_na subtract_ua}
    if {[catch {komdelay::ngspice::numbers $log $names $where} result]} {
        fail $result
    }
    if {[dict get $result iref_ua] <= 0} {
        fail "the reference carries no current ([dict get $result iref_ua] uA) in $where"
    }
    return $result
}

# Resistor length for the next run, from the current that the last one gave
#
# IREF goes nearly as 1/R, because Vgs of MS in weak inversion moves only
# by n UT ln of the current's change, so the body is scaled by the current's
# ratio and put on the grid.
proc ::komdelay::bias::next_length {length current target grid} {
    variable head_length
    foreach value [list $length $current $target $grid] {
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            fail "cannot scale the resistor from '$value'"
        }
    }
    set body [expr {($length - $head_length) * $current / $target}]
    return [komdelay::rules::plain [expr {$grid * round(($head_length + $body) / $grid)}]]
}

# Delay's temperature coefficient in ppm/C from the delays at the three temperatures
proc ::komdelay::bias::coefficient {temperatures delays} {
    lassign $temperatures low middle high
    lassign $delays cold nominal hot
    foreach value [list $cold $nominal $hot] {
        if {![komdelay::sizes::finite $value] || $value <= 0} {
            fail "a delay for the temperature coefficient is not a positive time: '$value'"
        }
    }
    if {$high <= $low} {
        fail "the temperatures do not rise: $temperatures"
    }
    return [expr {($hot - $cold) / ($nominal * ($high - $low)) * 1e6}]
}

# Delays at the three temperatures with the reference, from the element's delays at a fixed current
#
# The delay goes as ICTRL to the power slope, the model's logarithmic
# slope at the operating current, so each delay is scaled by the ratio of
# IREF at its temperature to IREF at the nominal one.
proc ::komdelay::bias::with_reference {delays currents slope} {
    set nominal [lindex $currents 1]
    set result {}
    foreach delay $delays current $currents {
        lappend result [expr {$delay * pow($current / $nominal, $slope)}]
    }
    return $result
}

# Width whose larger magnitude of the two temperature coefficients is least
#
# candidates holds for each width its coefficient with the resistor flat,
# as ngspice gives it, and with the kit's coefficients applied.
proc ::komdelay::bias::choose {candidates} {
    set best ""
    foreach {width flat silicon} $candidates {
        set worst [expr {max(abs($flat), abs($silicon))}]
        if {$best eq "" || $worst < $best_worst} {
            set best $width
            set best_worst $worst
        }
    }
    if {$best eq ""} {
        fail "no width of MS to choose from"
    }
    return $best
}

# Netlist text with one device's size replaced
proc ::komdelay::bias::resize {text device size} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[string match -nocase "X$device *" $line]} {
            dict for {key value} $size {
                if {[regsub "\\s$key=\[^\\s\]+" $line " $key=$value" line] != 1} {
                    fail "device $device has no $key to size"
                }
            }
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        fail "the netlist holds device $device $found times"
    }
    return [join $lines \n]
}

# Write a netlist text into a run folder and return its path
proc ::komdelay::bias::save {folder name text} {
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Size the reference for the current that the element takes
#
# For each width of MS the resistor is solved at tt for the current, and
# the width is then chosen by the temperature rule. Returns the role sizes,
# IREF at tt and the tables that size prints.
proc ::komdelay::bias::size {target args} {
    set options [dict merge [dict create -inputs sizes/komdelay_bias.inputs.tcl -sizes sizes/komdelay_bias.tcl \
        -element sizes/komdelay_8n.tcl -netlist netlist/komdelay_8n.spice -folder build/sizer/bias -jobs 2 \
        -limits signoff/komdelay.limits.toml -benches benches/element] $args]
    if {![komdelay::sizes::finite $target] || $target <= 0} {
        fail "the target current is not a positive current: '$target'"
    }
    set inputs [inputs [komdelay::extract::path [dict get $options -inputs]]]
    set budgets [dict get $inputs budgets]
    set jobs [dict get $options -jobs]
    set folder [komdelay::extract::path [dict get $options -folder]]
    set locked [komdelay::corners::read [komdelay::extract::path [dict get $options -limits]]]
    set tt [dict get $locked tt]
    lassign [dict get $budgets temperatures] cold nominal hot
    if {$nominal != [dict get $tt temp]} {
        fail "the middle temperature $nominal C is not tt's [dict get $tt temp] C"
    }

    # start from the committed sizes where they exist
    set role_size [dict get $inputs role_size]
    set sizes_path [komdelay::extract::path [dict get $options -sizes]]
    if {[file readable $sizes_path]} {
        set committed [komdelay::sizes::read $sizes_path [dict get $options -sizes]]
        dict for {device size} [dict get $committed devices] {
            if {[dict exists $inputs device_role $device]} {
                dict set role_size [dict get $inputs device_role $device] $size
            }
        }
    }

    # netlist the starting sizes once; later runs change MS and RREF in its text
    file delete -force $folder
    file mkdir $folder
    set sizes [devices $inputs $role_size "start"]
    set cell [dict get $inputs cell]
    set schematic [komdelay::schematic::write [file join $folder start $cell.sch] [draw $inputs $sizes "* komdelay-sizer bias start"]]
    set start_path [file join $folder start $cell.spice]
    komdelay::schematic::netlist $schematic $start_path [file join $folder start xschem] "* komdelay-sizer bias start"
    set channel [open $start_path r]
    set start [read $channel]
    close $channel
    set element [komdelay::extract::path [dict get $options -netlist]]

    # element's delay at the three temperatures with its current held
    set state [komdelay::engine::state [komdelay::extract::path [dict get $options -element]]]
    foreach name {wiring figures dt_s} {
        if {![dict exists $state $name]} {
            fail "[dict get $options -element] holds no $name; size the element first"
        }
    }
    set element_sizes [komdelay::sizes::read [komdelay::extract::path [dict get $options -element]]]
    set current [expr {[dict get $element_sizes iref_ua] * 1e-6}]
    set cell_path [komdelay::fit::write_cell [file join $folder element.spice] $element [dict get $state wiring]]
    set bench [komdelay::stimulus::bench [komdelay::extract::path [file join [dict get $options -benches] delay.sp]] \
        [format %.6gu [expr {$current * 1e6}]]]
    set runs {}
    foreach temperature [list $cold $nominal $hot] {
        lappend runs [list element_$temperature [file join $folder element_$temperature] [join [list \
            "* komdelay bias sizing, element at $temperature C" \
            [komdelay::corners::header [dict replace $tt temp $temperature]] ".include $cell_path" $bench] \n]]
    }
    set figures [komdelay::jobs::run $runs -jobs $jobs -result figures -who bias]
    set element_delays {}
    foreach temperature [list $cold $nominal $hot] {
        set picked [komdelay::ngspice::pick [dict get $figures element_$temperature] {td_rise_ns td_fall_ns}]
        lappend element_delays [expr {0.5 * ([dict get $picked td_rise_ns] + [dict get $picked td_fall_ns])}]
    }
    set model [dict replace [dict get $state figures] dt [dict get $state dt_s]]
    set slope [expr {-([komdelay::model::first_term $model $current] + 2.0 / 3.0 * [komdelay::model::second_term $model $current]) \
        / [komdelay::model::delay $model $current]}]

    # solve the resistors for each width of MS
    set widths [dict get $budgets sense_widths]
    set finger [dict get $budgets sense_finger]
    set lengths [dict create]
    set texts [dict create]
    foreach width $widths {
        set fingers [expr {$width / double($finger)}]
        if {abs($fingers - round($fingers)) > 1e-9} {
            fail "the width $width of MS is not a whole number of $finger um fingers"
        }
        dict set texts $width [resize $start MS [dict create W $width nf [expr {int(round($fingers))}]]]
        dict set lengths $width [dict get $role_size reference L]
        dict set subtract_lengths $width [dict get $role_size subtract L]
    }
    set subtract_target [expr {[dict get $budgets subtract_share] * $target}]
    set solved [dict create]
    for {set round 1} {$round <= [dict get $budgets resistor_rounds] && [dict size $solved] < [llength $widths]} {incr round} {
        set runs {}
        foreach width $widths {
            if {[dict exists $solved $width]} {
                continue
            }
            set name w${width}_r$round
            set text [resize [dict get $texts $width] RREF [dict create L [dict get $lengths $width]]]
            set text [resize $text RS [dict create L [dict get $subtract_lengths $width]]]
            set path [save [file join $folder $name] bias.spice $text]
            lappend runs [list $width [file join $folder $name op] [op_deck $tt $nominal $path $element]]
        }
        set logs [komdelay::jobs::run $runs -jobs $jobs -who bias]
        foreach run $runs {
            set width [lindex $run 0]
            set values [read_op [dict get $logs $width] [file join [lindex $run 1] run.log]]
            set iref [expr {[dict get $values iref_ua] * 1e-6}]
            set subtract [expr {[dict get $values subtract_ua] * 1e-6}]
            set tolerance [dict get $budgets iref_tolerance]
            if {abs($iref / $target - 1.0) <= $tolerance && abs($subtract / $subtract_target - 1.0) <= $tolerance} {
                dict set solved $width $values
                continue
            }

            # The subtracted current goes as 1/RS, and IREF then moves by its change.
            set grid [dict get $budgets resistor_grid]
            dict set subtract_lengths $width [next_length [dict get $subtract_lengths $width] $subtract $subtract_target $grid]
            dict set lengths $width [next_length [dict get $lengths $width] [expr {$iref + $subtract}] \
                [expr {$target + $subtract_target}] $grid]
        }
    }
    foreach width $widths {
        if {![dict exists $solved $width]} {
            fail [format "the resistor for MS of W %s was not solved within %d runs" $width [dict get $budgets resistor_rounds]]
        }
    }

    # IREF at the three temperatures both ways
    set coefficients [coefficients $tt]
    set runs {}
    foreach width $widths {
        set text [resize [dict get $texts $width] RREF [dict create L [dict get $lengths $width]]]
        set text [resize $text RS [dict create L [dict get $subtract_lengths $width]]]
        foreach temperature [list $cold $nominal $hot] {
            foreach way {flat silicon} {
                if {$way eq "flat" && $temperature == $nominal} {
                    continue
                }
                set run_text [expr {$way eq "flat" ? $text : [silicon $text $temperature $coefficients]}]
                set name w${width}_${way}_$temperature
                set path [save [file join $folder $name] bias.spice $run_text]
                lappend runs [list $name [file join $folder $name op] [op_deck $tt $temperature $path $element]]
            }
        }
    }
    set logs [komdelay::jobs::run $runs -jobs $jobs -who bias]
    set candidates {}
    set table {}
    foreach width $widths {
        set row [dict create width $width length [dict get $lengths $width] subtract_length [dict get $subtract_lengths $width] \
            iref [dict get $solved $width iref_ua] tau [dict get $solved $width sense_tau_ns] \
            density [expr {[dict get $solved $width sense_na] / ($width / [dict get $role_size sense L])}]]
        foreach way {flat silicon} {
            set currents {}
            foreach temperature [list $cold $nominal $hot] {
                if {$way eq "flat" && $temperature == $nominal} {
                    lappend currents [dict get $solved $width iref_ua]
                    continue
                }
                set name w${width}_${way}_$temperature
                lappend currents [dict get [read_op [dict get $logs $name] [file join $folder $name op run.log]] iref_ua]
            }
            dict set row ${way}_currents $currents
            dict set row ${way}_current_ppm [coefficient [list $cold $nominal $hot] $currents]
            dict set row $way [coefficient [list $cold $nominal $hot] [with_reference $element_delays $currents $slope]]
        }
        lappend candidates $width [dict get $row flat] [dict get $row silicon]
        lappend table $row
    }

    # choose the width and check its time constant
    set width [choose $candidates]
    set fingers [expr {int(round($width / double($finger)))}]
    dict set role_size sense [dict create W $width L [dict get $role_size sense L] nf $fingers]
    dict set role_size reference [dict create W [dict get $role_size reference W] L [dict get $lengths $width]]
    dict set role_size subtract [dict create W [dict get $role_size subtract W] L [dict get $subtract_lengths $width]]
    set chosen [dict get $solved $width]
    set bound [expr {[dict get $budgets wake_tau] * 1e9}]
    if {[dict get $chosen sense_tau_ns] > $bound} {
        fail [format "MS of W %s has a time constant of %.1f ns at tt, above the bound of %.1f ns" \
            $width [dict get $chosen sense_tau_ns] $bound]
    }
    return [dict create role_size $role_size inputs $inputs iref [expr {[dict get $chosen iref_ua] * 1e-6}] \
        target $target width $width table $table element_delays $element_delays slope $slope \
        coefficients $coefficients chosen $chosen]
}

# Write the sizes file of the reference
proc ::komdelay::bias::write {result path command} {
    set inputs [dict get $result inputs]
    set chosen [dict get $result chosen]
    set lines [list "# Generated by '$command' from [file tail [dict get $inputs path]], do not edit" "" \
        "# IREF at tt into the element's mirror, the element's current it was sized for, and MS at tt" \
        [format "set iref_ua %s" [komdelay::rules::plain [format %.4f [dict get $chosen iref_ua]]]] \
        [format "set target_ua %s" [komdelay::rules::plain [format %.4f [expr {[dict get $result target] * 1e6}]]]] \
        [format "set sense_tau_ns %.2f" [dict get $chosen sense_tau_ns]] \
        [format "set sense_density_na %.3f" [expr {[dict get $chosen sense_na] / ([dict get $result width] / [dict get $result role_size sense L])}]] \
        "" "array set role_size \{"]
    set role_size [dict get $result role_size]
    foreach role [lsort [dict keys $role_size]] {
        set size [dict get $role_size $role]
        set text {}
        foreach key {W L nf} {
            if {[dict exists $size $key]} {
                lappend text [format "%s %-6s" $key [dict get $size $key]]
            }
        }
        lappend lines [format "    %-12s {%s}" $role [string trim [join $text " "]]]
    }
    lappend lines "\}" "" "array set device_role \{"
    foreach device [lsort -dictionary [dict keys [dict get $inputs device_role]]] {
        lappend lines [format "    %-5s %s" $device [dict get $inputs device_role $device]]
    }
    lappend lines "\}"
    set text "[join $lines \n]\n"
    set check [komdelay::schematic::write $path.check $text]
    set status [catch {komdelay::sizes::read $check} message]
    file delete $check
    if {$status} {
        fail "the sizes just made do not read back: $message"
    }
    komdelay::schematic::write $path $text
}

# Deck that starts the reference from the zero state, every node at VSS, with PD low
#
# The run goes on long after the release settles, so the current at its end
# is the running current, and the injector's current there shows whether
# start-up has let go.
proc ::komdelay::bias::startup_deck {corner bias_path element_path stop} {
    set injector @m.xbias.xmsu.msky130_fd_pr__pfet_01v8\[id\]
    return [join [list "* komdelay bias, start from the zero state" [komdelay::corners::header $corner] \
        ".include $bias_path" ".include $element_path" "" \
        "Vdd vdd 0 {vdd}" "Vpd pd 0 0" "Vmeter iref iref_element 0" \
        "Xbias iref pd vdd 0 komdelay_bias" "Xdut 0 out outb iref_element pd vdd 0 komdelay_8n" "" \
        .control "set num_threads=1" "option method=gear" "save all $injector" \
        "tran 1n $stop 0 5n uic" \
        "meas tran iref_end_a find i(vmeter) at=$stop" \
        "meas tran injector_end_a find $injector at=$stop" \
        "let iref_end_ua = iref_end_a * 1e6" "let injector_end_na = abs(injector_end_a) * 1e9" \
        "print iref_end_ua injector_end_na" .endc .end] \n]
}

# Verdict on a start from the zero state: empty when it started, else the reason
#
# The current at the end must reach share of the running current, and the
# injector must carry less than injector_most A there.
proc ::komdelay::bias::started {iref_end iref_running injector_end {share 0.9} {injector_most 1e-9}} {
    foreach value [list $iref_end $iref_running $injector_end] {
        if {![komdelay::sizes::finite $value]} {
            fail "a start-up figure is not a number: '$value'"
        }
    }
    if {$iref_running <= 0} {
        fail "the running current is not positive: '$iref_running'"
    }
    if {$iref_end < $share * $iref_running} {
        return [format "IREF reached only %.3g A of %.3g A, so the reference did not leave the zero state" $iref_end $iref_running]
    }
    if {abs($injector_end) >= $injector_most} {
        return [format "the start-up injector still carries %.3g A once the reference runs" [expr {abs($injector_end)}]]
    }
    return ""
}
