# Bias reference

namespace eval ::komdelay::bias {
    variable budget_keys {sense_widths sense_finger iref_tolerance resistor_grid resistor_rounds wake_tau subtract_share
        subtract_shares current_samples current_shares margin_floor margin_tie}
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
    if {[catch {komdelay::sizes::budgets $budgets $budget_keys $path} message]} {
        fail $message
    }
    if {[llength [dict get $budgets current_samples]] != 3} {
        fail "$path: current_samples must hold three shares of the element's current"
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
#
# The reference's nodes are set near their running values before the
# first iteration, and Newton gets 500 iterations instead of 100 before
# ngspice steps gmin. Dynamic gmin stepping can overflow the kit's resistor
# expression at some sizes (ss at 1.98 V and 0 C, sf at 1.98 V) and print an
# error, although the later true gmin stepping lands on the same point.
proc ::komdelay::bias::op_deck {corner temperature bias_path element_path} {
    set corner [dict replace $corner temp $temperature]
    return [join [list "* komdelay bias, operating point at $temperature C" [komdelay::corners::header $corner] \
        ".include $bias_path" ".include $element_path" "" \
        "Vdd vdd 0 {vdd}" "Vpd pd 0 0" "Vmeter iref iref_element 0" \
        "Xbias iref pd vdd 0 komdelay_bias" "Xdut 0 out outb iref_element pd vdd 0 komdelay_8n" "" \
        ".nodeset v(xbias.a)=0.52 v(xbias.b)={vdd-0.94} v(xbias.cz)={vdd-0.94} v(xbias.g)={vdd-1.04} v(xbias.k)=0.67 v(xbias.s)=0 v(xbias.sn)={vdd} v(xbias.d)=0.75" \
        .control "set num_threads=1" "option itl1=500" op \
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

# Delay at a current, interpolated from the element's delays at three sample currents
#
# The delay is taken as a quadratic in the logarithms of current and delay
# through the three samples, each a pair of current and delay. A current
# outside the samples fails, because the quadratic is not trusted there.
proc ::komdelay::bias::interpolate {samples current} {
    if {[llength $samples] != 3} {
        fail "three samples are needed to interpolate a delay, not [llength $samples]"
    }
    set xs {}
    set ys {}
    foreach pair [lsort -real -index 0 $samples] {
        lassign $pair sample delay
        foreach value [list $sample $delay] {
            if {![komdelay::sizes::finite $value] || $value <= 0} {
                fail "a delay sample is not a positive number: '$value'"
            }
        }
        lappend xs [expr {log($sample)}]
        lappend ys [expr {log($delay)}]
    }
    if {![komdelay::sizes::finite $current] || $current <= 0} {
        fail "the current to interpolate at is not a positive current: '$current'"
    }
    lassign $xs x0 x1 x2
    if {$x1 - $x0 < 1e-9 || $x2 - $x1 < 1e-9} {
        fail "the sample currents are not distinct: [lmap pair $samples {lindex $pair 0}]"
    }
    set x [expr {log($current)}]
    if {$x < $x0 - 1e-9 || $x > $x2 + 1e-9} {
        fail [format "the current %.4g A lies outside the samples from %.4g A to %.4g A" $current [expr {exp($x0)}] [expr {exp($x2)}]]
    }
    lassign $ys y0 y1 y2
    set y [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [expr {exp($y)}]
}

# IREF of a candidate from the currents of the design that was solved
#
# iref and subtracted are the solved design's IREF and subtracted current at
# a point, with base the subtracted share it was solved for. RREF is taken
# to be solved again so that the mirrored current carries IREF and the new
# subtracted share at tt, and RS so that it carries the new share, each
# current scaling with its resistor's conductance; share then scales both.
proc ::komdelay::bias::rescaled {iref subtracted base subtract share} {
    foreach value [list $iref $subtracted $base $subtract $share] {
        if {![komdelay::sizes::finite $value] || $value < 0} {
            fail "cannot rescale IREF from '$value'"
        }
    }
    if {$base <= 0} {
        fail "the solved design subtracts nothing, so no share can be scaled from it"
    }
    return [expr {$share * (($iref + $subtracted) * (1.0 + $subtract) / (1.0 + $base) - $subtracted * $subtract / $base)}]
}

# Margins of one candidate over the rows that the reference is sized for
#
# flat and silicon hold each corner's figures from margins::predict, with
# the resistor flat and with the kit's coefficients applied. B1 and B2
# count both ways, because signoff judges them on the flat resistor. B3
# counts only with the coefficients applied, which is what silicon does;
# the flat figure is printed beside it and left out, because no width
# meets B3 both ways. Each row gives its smallest margin over the corners
# and ways, with the corner and way where it lies.
proc ::komdelay::bias::weighed {flat silicon} {
    set result [dict create]
    foreach {way figures rows} [list flat $flat {B1 B2} silicon $silicon {B1 B2 B3}] {
        dict for {name corner} $figures {
            foreach row $rows {
                if {![dict exists $corner shares $row]} {
                    fail "no $row margin at $name $way"
                }
                set share [dict get $corner shares $row]
                if {![dict exists $result $row] || $share < [lindex [dict get $result $row] 0]} {
                    dict set result $row [list $share $name $way]
                }
            }
        }
    }
    if {[dict size $result] == 0} {
        fail "no corner to take a margin from"
    }
    return $result
}

# Smallest of one candidate's row margins, with the row, corner and way where it lies
#
# A row listed in left_out is not counted.
proc ::komdelay::bias::smallest {margins {left_out {}}} {
    set least ""
    dict for {row entry} $margins {
        if {$row in $left_out} {
            continue
        }
        if {$least eq "" || [lindex $entry 0] < [lindex $least 0]} {
            set least [list [lindex $entry 0] $row {*}[lrange $entry 1 end]]
        }
    }
    if {$least eq ""} {
        fail "every margin is left out"
    }
    return $least
}

# Rows that no candidate meets, each with the best margin that any reaches
#
# The corner rule cannot mend such a row, so it is left out of the floor
# and of the smallest margin, where it would otherwise rank every candidate
# by a row that stays outside its limit.
proc ::komdelay::bias::unreachable {candidates} {
    set best [dict create]
    foreach margins $candidates {
        dict for {row entry} $margins {
            set share [lindex $entry 0]
            if {![dict exists $best $row] || $share > [dict get $best $row]} {
                dict set best $row $share
            }
        }
    }
    return [dict filter $best script {row share} {expr {$share < 0}}]
}

# Candidate to keep: the largest smallest margin, or the best left-out row above a floor
#
# candidates holds for each candidate, a width or a list of a width and
# shares, its smallest margin over the rows that some candidate meets and
# its worst margin over the rows that none meets (empty where there are
# none). Where some candidates keep those rows at least floor inside their
# limits, the ones among them whose left-out rows miss least, within tie of
# the best, are kept, so that a row nobody meets is not given up for margin
# that no row needs. Among what is kept the largest smallest margin wins,
# and then the first.
proc ::komdelay::bias::choose {candidates {floor 0.0} {tie 0.0}} {
    set entries {}
    foreach {key margin worst} $candidates {
        foreach value [concat [list $margin] $worst] {
            if {![komdelay::sizes::finite $value]} {
                fail "the margin of candidate {$key} is not a number: '$value'"
            }
        }
        lappend entries [list $key $margin $worst]
    }
    if {[llength $entries] == 0} {
        fail "no width of MS to choose from"
    }

    # keep the candidates above the floor whose left-out rows miss least
    set pool [lmap entry $entries {expr {[lindex $entry 1] >= $floor ? $entry : [continue]}}]
    set worsts [lmap entry $pool {expr {[lindex $entry 2] eq "" ? [continue] : [lindex $entry 2]}}]
    if {[llength $pool] > 0 && [llength $worsts] > 0} {
        set limit [expr {[tcl::mathfunc::max {*}$worsts] - $tie}]
        set pool [lmap entry $pool {expr {[lindex $entry 2] >= $limit ? $entry : [continue]}}]
    }
    if {[llength $pool] == 0} {
        set pool $entries
    }

    # take the largest smallest margin, the first of equals
    set best [lindex $pool 0]
    foreach entry [lrange $pool 1 end] {
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
    }
    return [lindex $best 0]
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

# Text of the element's corner table, the delays that the corner rule interpolates
proc ::komdelay::bias::table_text {samples currents source command} {
    set lines [list "# Generated by '$command', do not edit" "" \
        "# Delays in ns of the extracted element at every point of the locked corners' supply and" \
        "# temperature sweeps, fed with each held current in uA" \
        "set source {$source}" \
        "set currents_ua {[lmap current $currents {format %.6g [expr {$current * 1e6}]}]}" "" "set delays \{"]
    dict for {key edges} $samples {
        set text {}
        foreach edge {rise fall} {
            lappend text $edge [lmap pair [dict get $edges $edge] {format %.4f [lindex $pair 1]}]
        }
        lappend lines "    $key {$text}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Read the element's corner table for the given points and currents
#
# A table measured at other currents or missing a point fails, because it
# belongs to other sizes; run size with --extracted again.
proc ::komdelay::bias::read_table {path points currents} {
    if {![file readable $path]} {
        fail "cannot read the element's corner table $path"
    }
    set values [komdelay::sizes::variables $path {source currents_ua delays}]
    foreach name {source currents_ua delays} {
        if {![dict exists $values $name]} {
            fail "$path sets no '$name'"
        }
    }
    set listed [dict get $values currents_ua]
    if {[llength $listed] != [llength $currents]} {
        fail "$path holds [llength $listed] currents, not [llength $currents]; run size with --extracted again"
    }
    foreach value $listed current $currents {
        if {![komdelay::sizes::finite $value] || abs($value * 1e-6 / $current - 1.0) > 1e-4} {
            fail "$path was measured at $listed uA, not at the element's currents; run size with --extracted again"
        }
    }
    set result [dict create]
    dict for {key point} $points {
        if {![dict exists [dict get $values delays] $key]} {
            fail "$path has no delays at $key; run size with --extracted again"
        }
        set edges [dict get $values delays $key]
        foreach edge {rise fall} {
            if {[catch {dict get $edges $edge} delays] || [llength $delays] != [llength $currents]} {
                fail "$path has no $edge delays at $key"
            }
            set pairs {}
            foreach delay $delays current $currents {
                if {![komdelay::sizes::finite $delay] || $delay <= 0} {
                    fail "$path has a delay that is not a positive time at $key: '$delay'"
                }
                lappend pairs [list $current $delay]
            }
            dict set result $key $edge $pairs
        }
    }
    return [dict create samples $result source [dict get $values source]]
}

# Size the reference for the current that the element takes
#
# For each width of MS the resistor is solved at tt for the current, and
# the width is then chosen by the corner rule. Returns the role sizes,
# IREF at tt and the tables that size prints.
#
# The corner rule interpolates the element's delays from a table. With
# -extracted, signoff's extracted netlist of the element, the table is
# measured on it and returned for writing; without, the committed table
# (-table) is read, so that a run without the layout repeats the last one.
proc ::komdelay::bias::size {target args} {
    set options [dict merge [dict create -inputs sizes/komdelay_bias.inputs.tcl -sizes sizes/komdelay_bias.tcl \
        -element sizes/komdelay_8n.tcl -netlist netlist/komdelay_8n.spice -folder build/sizer/bias -jobs 2 \
        -limits signoff/komdelay.limits.toml -benches benches/element -extracted "" \
        -table sizes/komdelay_8n_corners.tcl -measured ""] $args]
    if {![komdelay::sizes::finite $target] || $target <= 0} {
        fail "the target current is not a positive current: '$target'"
    }
    set inputs [inputs [komdelay::extract::path [dict get $options -inputs]]]
    set budgets [dict get $inputs budgets]
    set jobs [dict get $options -jobs]
    set folder [komdelay::extract::path [dict get $options -folder]]
    set locked [komdelay::corners::read [komdelay::extract::path [dict get $options -limits]]]
    set tt [dict get $locked tt]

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

    # element's delays at every point of every corner's sweeps, at three held currents
    set element_sizes [komdelay::sizes::read [komdelay::extract::path [dict get $options -element]]]
    set current [expr {[dict get $element_sizes iref_ua] * 1e-6}]
    set points [komdelay::margins::points $locked]
    set samples [lmap scale [dict get $budgets current_samples] {expr {$scale * $current}}]
    set extracted [dict get $options -extracted]
    if {[dict get $options -measured] ne ""} {
        set measured [dict get $options -measured]
        set samples [dict get $measured samples]
        set element_samples [dict get $measured element_samples]
        set source [dict get $measured source]
    } elseif {$extracted eq ""} {
        set table [read_table [komdelay::extract::path [dict get $options -table]] $points $samples]
        set element_samples [dict get $table samples]
        set source [dict get $table source]
    } else {
        set element_samples [element_table $extracted $points $samples $folder $jobs \
            [komdelay::extract::path [file join [dict get $options -benches] delay.sp]]]
        set source $extracted
    }

    # Solve the resistors for each width of MS at the element's current.
    # Every width starts from the inputs' lengths, and the table's delays are
    # taken as the table file rounds them, so that a run on the committed
    # table and a run that measures it weigh the same numbers.
    set widths [dict get $budgets sense_widths]
    set finger [dict get $budgets sense_finger]
    set texts [dict create]
    set starts [dict create]
    foreach width $widths {
        set fingers [expr {$width / double($finger)}]
        if {abs($fingers - round($fingers)) > 1e-9} {
            fail "the width $width of MS is not a whole number of $finger um fingers"
        }
        dict set texts $width [resize $start MS [dict create W $width nf [expr {int(round($fingers))}]]]
        dict set starts $width [list [dict get $inputs role_size reference L] [dict get $inputs role_size subtract L]]
    }
    set base [dict get $budgets subtract_share]
    set solution [solve $texts $starts $target $base $budgets $tt $element [file join $folder solve] $jobs]

    # IREF at every point both ways
    set runs {}
    foreach width $widths {
        lassign [dict get $solution $width lengths] length subtract_length
        set text [resize [dict get $texts $width] RREF [dict create L $length]]
        set text [resize $text RS [dict create L $subtract_length]]
        set scaled [dict create]
        dict for {key point} $points {
            foreach way {flat silicon} {
                set name w${width}_${way}_$key
                if {$way eq "flat"} {
                    set run_text $text
                } else {
                    set spread [list [dict get $point res] [dict get $point temp]]
                    if {![dict exists $scaled $spread]} {
                        dict set scaled $spread [silicon $text [dict get $point temp] [coefficients $point]]
                    }
                    set run_text [dict get $scaled $spread]
                }
                set path [save [file join $folder $name] bias.spice $run_text]
                lappend runs [list $name [file join $folder $name op] [op_deck $point [dict get $point temp] $path $element]]
            }
        }
    }
    komdelay::engine::say "running the reference at [llength $runs] operating points"
    set logs [komdelay::jobs::run $runs -jobs $jobs -who bias]
    set currents [dict create]
    foreach width $widths {
        foreach way {flat silicon} {
            dict for {key point} $points {
                set name w${width}_${way}_$key
                set values [read_op [dict get $logs $name] [file join $folder $name op run.log]]
                dict set currents $width $way $key [list [expr {[dict get $values iref_ua] * 1e-6}] \
                    [expr {[dict get $values subtract_ua] * 1e-6}]]
            }
        }
    }

    # Predict every width at every subtracted share and every share of the
    # current. The mirrored current and the subtracted one are each taken to
    # scale with their resistor's conductance, because a resistor a few per
    # cent shorter moves Vgs of MS or of MD by a few millivolts at most.
    #
    # A candidate whose current at some point lies outside the element's
    # table cannot be predicted, and is dropped with a note.
    set rows {}
    set dropped {}
    foreach width $widths {
        foreach subtract [dict get $budgets subtract_shares] {
            foreach share [dict get $budgets current_shares] {
                set row [dict create width $width subtract $subtract share $share \
                    iref [expr {$share * [dict get $solution $width values iref_ua]}] tau [dict get $solution $width values sense_tau_ns] \
                    density [expr {[dict get $solution $width values sense_na] / ($width / [dict get $role_size sense L])}]]
                if {[catch {
                    foreach way {flat silicon} {
                        set delays [dict create]
                        dict for {key point} $points {
                            set iref [rescaled {*}[dict get $currents $width $way $key] $base $subtract $share]
                            foreach edge {rise fall} {
                                dict set delays $key $edge [interpolate [dict get $element_samples $key $edge] $iref]
                            }
                        }
                        dict set row $way [komdelay::margins::predict $locked $delays 0.0]
                    }
                } message options]} {
                    if {[dict get $options -errorcode] ne {KOMDELAY BIAS} || ![string match "*lies outside the samples*" $message]} {
                        return -options $options $message
                    }
                    lappend dropped [list $width $subtract $share $message]
                    continue
                }
                dict set row margins [weighed [dict get $row flat] [dict get $row silicon]]
                lappend rows $row
            }
        }
    }
    if {[llength $rows] == 0} {
        fail "no candidate's currents lie inside the element's table"
    }
    set left_out [unreachable [lmap row $rows {dict get $row margins}]]
    set candidates {}
    set table [dict create]
    set by_key [dict create]
    foreach row $rows {
        set least [smallest [dict get $row margins] [dict keys $left_out]]
        dict set row smallest $least
        set worst ""
        foreach key [dict keys $left_out] {
            set margin [lindex [dict get $row margins $key] 0]
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        dict set row left_out_worst $worst
        lappend candidates [list [dict get $row width] [dict get $row subtract] [dict get $row share]] [lindex $least 0] $worst
        dict set by_key [list [dict get $row width] [dict get $row subtract] [dict get $row share]] [dict get $row margins]
        dict lappend table [dict get $row width] $row
    }
    set floor [dict get $budgets margin_floor]
    set tie [dict get $budgets margin_tie]
    set table [lmap {width list} $table {
        lindex $list [choose [concat {*}[lmap row $list index [lsearch -all $list *] {
            list $index [lindex [dict get $row smallest] 0] [dict get $row left_out_worst]
        }]] $floor $tie]
    }]

    # choose the width and share, and solve the resistors for that share
    #
    # The solve starts from the committed lengths where the committed width
    # was chosen again, so that a run on unchanged inputs lands on them.
    lassign [choose $candidates $floor $tie] width subtract share
    set starting [dict get $solution $width lengths]
    if {[dict get $role_size sense W] == $width} {
        set starting [list [dict get $role_size reference L] [dict get $role_size subtract L]]
    }
    komdelay::engine::say [format "solving the resistors of MS W %s for %.3f uA with %s of it subtracted" $width \
        [expr {$share * $target * 1e6}] $subtract]
    set chosen [dict get [solve [dict create $width [dict get $texts $width]] [dict create $width $starting] \
        [expr {$share * $target}] $subtract $budgets $tt $element [file join $folder share] $jobs] $width]
    lassign [dict get $chosen lengths] length subtract_length
    set fingers [expr {int(round($width / double($finger)))}]
    dict set role_size sense [dict create W $width L [dict get $role_size sense L] nf $fingers]
    dict set role_size reference [dict create W [dict get $role_size reference W] L $length]
    dict set role_size subtract [dict create W [dict get $role_size subtract W] L $subtract_length]
    set chosen [dict get $chosen values]
    set bound [expr {[dict get $budgets wake_tau] * 1e9}]
    if {[dict get $chosen sense_tau_ns] > $bound} {
        fail [format "MS of W %s has a time constant of %.1f ns at tt, above the bound of %.1f ns" \
            $width [dict get $chosen sense_tau_ns] $bound]
    }
    return [dict create role_size $role_size inputs $inputs iref [expr {[dict get $chosen iref_ua] * 1e-6}] \
        target $target share $share subtract $subtract width $width table $table chosen $chosen element_samples $element_samples \
        samples $samples source $source left_out $left_out dropped $dropped \
        margins [dict get $by_key [list $width $subtract $share]]]
}

# Delays of an extracted element at every point of the locked corners' sweeps, at each held current
proc ::komdelay::bias::element_table {extracted points samples folder jobs bench_path} {
    set cell_path [komdelay::fit::write_cell [file join $folder element.spice] [komdelay::extract::path $extracted] {Q 0 QB 0}]
    set runs {}
    dict for {key point} $points {
        foreach sample $samples {
            set amps [format %.6gu [expr {$sample * 1e6}]]
            lappend runs [list ${key}_$amps [file join $folder element_${key}_$amps] [join [list \
                "* komdelay bias sizing, element at $key on $amps" \
                [komdelay::corners::header $point] ".include $cell_path" [komdelay::stimulus::bench $bench_path $amps]] \n]]
        }
    }
    komdelay::engine::say "running the extracted element at [dict size $points] points and [llength $samples] currents"
    set figures [komdelay::jobs::run $runs -jobs $jobs -result figures -who bias]
    set element_samples [dict create]
    dict for {key point} $points {
        foreach edge {rise fall} {
            dict set element_samples $key $edge [lmap sample $samples {
                set picked [komdelay::ngspice::pick [dict get $figures ${key}_[format %.6gu [expr {$sample * 1e6}]]] \
                    [list td_${edge}_ns]]
                list $sample [format %.4f [dict get $picked td_${edge}_ns]]
            }]
        }
    }
    return $element_samples
}

# Solve RREF and RS of each width at tt for a current and its subtracted share
#
# texts holds each width's netlist text and starts the lengths of RREF and
# RS that the first run takes. subtract is the share of the current that
# RS carries. Returns for each width the solved lengths and the operating
# point's figures.
proc ::komdelay::bias::solve {texts starts target subtract budgets tt element folder jobs} {
    set subtract_target [expr {$subtract * $target}]
    set tolerance [dict get $budgets iref_tolerance]
    set grid [dict get $budgets resistor_grid]
    set lengths $starts
    set solved [dict create]
    set widths [dict keys $texts]
    for {set round 1} {$round <= [dict get $budgets resistor_rounds] && [dict size $solved] < [llength $widths]} {incr round} {
        set runs {}
        foreach width $widths {
            if {[dict exists $solved $width]} {
                continue
            }
            lassign [dict get $lengths $width] length subtract_length
            set name w${width}_r$round
            set text [resize [dict get $texts $width] RREF [dict create L $length]]
            set text [resize $text RS [dict create L $subtract_length]]
            set path [save [file join $folder $name] bias.spice $text]
            lappend runs [list $width [file join $folder $name op] [op_deck $tt [dict get $tt temp] $path $element]]
        }
        set logs [komdelay::jobs::run $runs -jobs $jobs -who bias]
        foreach run $runs {
            set width [lindex $run 0]
            set values [read_op [dict get $logs $width] [file join [lindex $run 1] run.log]]
            set iref [expr {[dict get $values iref_ua] * 1e-6}]
            set subtract [expr {[dict get $values subtract_ua] * 1e-6}]
            if {abs($iref / $target - 1.0) <= $tolerance && abs($subtract / $subtract_target - 1.0) <= $tolerance} {
                dict set solved $width [dict create lengths [dict get $lengths $width] values $values]
                continue
            }

            # The subtracted current goes as 1/RS, and IREF then moves by its change.
            lassign [dict get $lengths $width] length subtract_length
            dict set lengths $width [list [next_length $length [expr {$iref + $subtract}] [expr {$target + $subtract_target}] $grid] \
                [next_length $subtract_length $subtract $subtract_target $grid]]
        }
    }
    foreach width $widths {
        if {![dict exists $solved $width]} {
            fail [format "the resistor for MS of W %s was not solved within %d runs" $width [dict get $budgets resistor_rounds]]
        }
    }
    return $solved
}

# Write the sizes file of the reference
proc ::komdelay::bias::write {result path command} {
    set inputs [dict get $result inputs]
    set chosen [dict get $result chosen]
    set lines [list "# Generated by '$command' from [file tail [dict get $inputs path]], do not edit" "" \
        "# IREF at tt into the element's mirror, the element's current it was sized for, the shares of" \
        "# that current that the corner rule chose for IREF and for the subtracting branch, and MS at tt" \
        [format "set iref_ua %s" [komdelay::rules::plain [format %.4f [dict get $chosen iref_ua]]]] \
        [format "set target_ua %s" [komdelay::rules::plain [format %.4f [expr {[dict get $result target] * 1e6}]]]] \
        [format "set current_share %s" [komdelay::rules::plain [dict get $result share]]] \
        [format "set subtract_share %s" [komdelay::rules::plain [dict get $result subtract]]] \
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

# Sizes text of the reference with its output branch scaled for another element's current
#
# MPO's fingers and MDO's width are scaled by the ratio of the element's
# current to the one the reference was sized for, with MPO's count rounded,
# and the core is unchanged. A narrow MDO does not hold that ratio exactly
# (case V1 of the design review).
proc ::komdelay::bias::scaled {path current header} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![komdelay::sizes::finite $current] || $current <= 0} {
        fail "the element's current is not a positive current: '$current'"
    }
    set values [komdelay::sizes::variables $path {iref_ua target_ua role_size}]
    foreach name {iref_ua target_ua role_size} {
        if {![dict exists $values $name]} {
            fail "$path sets no '$name'"
        }
    }
    set roles [dict get $values role_size]
    foreach role {output_p subtract_n} {
        if {![dict exists $roles $role nf]} {
            fail "$path gives $role no finger count"
        }
    }
    set count [dict get $roles output_p nf]
    set fingers [expr {max(1, round($count * $current * 1e6 / [dict get $values target_ua]))}]
    set ratio [expr {$fingers / double($count)}]
    set output [dict replace [dict get $roles output_p] W [komdelay::rules::plain [expr {[dict get $roles output_p W] * $ratio}]] nf $fingers]
    set subtract [dict replace [dict get $roles subtract_n] \
        W [komdelay::rules::plain [komdelay::rules::snap [expr {[dict get $roles subtract_n W] * $ratio}] nearest 0.01]]]

    # MD and MDO share a role, so MDO takes a role of its own.
    set lines {}
    set found [dict create output_p 0 subtract_n 0 iref_ua 0 target_ua 0 MDO 0]
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp {^set iref_ua } $line]} {
            set line [format "set iref_ua %s" [komdelay::rules::plain [format %.4f [expr {[dict get $values iref_ua] * $ratio}]]]]
            dict incr found iref_ua
        } elseif {[regexp {^set target_ua } $line]} {
            set line [format "set target_ua %s" [komdelay::rules::plain [format %.4f [expr {$current * 1e6}]]]]
            dict incr found target_ua
        } elseif {[regexp {^(\s+)(output_p|subtract_n)(\s+)\{} $line -> indent role gap]} {
            if {$role eq "output_p"} {
                set line "$indent$role$gap\{[size_text $output]\}"
            } else {
                lappend lines $line
                set line [format "%s%-12s \{%s\}" $indent subtract_out [size_text $subtract]]
            }
            dict incr found $role
        } elseif {[regexp {^(\s+)MDO(\s+)subtract_n$} $line -> indent gap]} {
            set line "${indent}MDO${gap}subtract_out"
            dict incr found MDO
        }
        lappend lines $line
    }
    dict for {name count} $found {
        if {$count != 1} {
            fail "$path holds $count lines of $name, not one"
        }
    }
    return "[join [concat [list $header] $lines] \n]"
}

# Size of a role as the sizes files write it
proc ::komdelay::bias::size_text {size} {
    return [string trimright [join [lmap key {W L nf} {
        expr {[dict exists $size $key] ? [format "%s %-6s" $key [dict get $size $key]] : [continue]}
    }] " "]]
}
