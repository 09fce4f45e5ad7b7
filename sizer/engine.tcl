# Sizing engine

namespace eval ::komdelay::engine {
    variable sized_roles {m1 cap_n mirror}
    variable budget_keys {
        avt_p m1_mismatch regeneration mirror_ratio mirror_accuracy mirror_square_current
        mirror_lengths drain_charge ictrl_least ictrl_most rounds tolerance settling half_period enable_share
    }
}

# Print progress on stderr
proc ::komdelay::engine::say {text} {
    puts stderr "komdelay-sizer: $text"
    flush stderr
}

# Read a delay such as 8n or 8e-9 in seconds
proc ::komdelay::engine::delay_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?$} $text -> number scale]} {
        error "size: the delay '$text' is not a time such as 8n"
    }
    set value [expr {$number * [dict get $scales $scale]}]
    if {$value <= 0} {
        error "size: the delay '$text' is not positive"
    }
    return $value
}

# Read the hand-written inputs of a variant
#
# The file holds the budgets, the starting size of every role and the role
# of every device, and runs in a safe interpreter like a sizes file.
proc ::komdelay::engine::inputs {path} {
    variable budget_keys
    variable sized_roles
    set label [file tail $path]
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set values [komdelay::sizes::variables $path \
        {cell template budgets role_size device_role node_sizes layout_from base_inputs budget_changes iref_ua}]

    # A variant's file names the drawn element's inputs and changes only what differs.
    if {[dict exists $values base_inputs]} {
        set base_path [komdelay::extract::path [dict get $values base_inputs]]
        if {![file readable $base_path]} {
            error "size: $path takes its inputs from [dict get $values base_inputs], which cannot be read"
        }
        set base [komdelay::sizes::variables $base_path {template budgets role_size device_role}]
        foreach name {template budgets role_size device_role} {
            if {![dict exists $values $name] && [dict exists $base $name]} {
                dict set values $name [dict get $base $name]
            }
        }
        if {[dict exists $values budget_changes]} {
            dict for {key value} [dict get $values budget_changes] {
                if {![dict exists $values budgets $key]} {
                    error "size: $path changes the budget $key, which [dict get $values base_inputs] does not set"
                }
                dict set values budgets $key $value
            }
        }
        set sizes [komdelay::sizes::read $base_path [dict get $values base_inputs]]
        if {[dict exists $values iref_ua]} {
            dict set sizes iref_ua [dict get $values iref_ua]
        }
    } else {
        set sizes [komdelay::sizes::read $path $path]
    }

    foreach name {cell template budgets} {
        if {![dict exists $values $name]} {
            error "size: $path sets no '$name'"
        }
    }

    # Without a co-sized node the capacitor is sized to a node capacitance.
    set keys $budget_keys
    if {![dict exists $values node_sizes]} {
        lappend keys node_capacitance
    }
    komdelay::sizes::budgets [dict get $values budgets] $keys "size: $path"
    komdelay::sizes::starting [expr {[dict exists $values role_size] ? [dict get $values role_size] : {}}] \
        $sized_roles "size: $path"
    dict set values sizes $sizes
    dict set values path $path
    return $values
}

# Read the state that a generated sizes file keeps between runs
proc ::komdelay::engine::state {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    set status [catch {$interp eval $text} message]
    set values [dict create]
    foreach name {wiring wiring_source dt_s figures target_delay_ns extracted_offset_ns} {
        if {[$interp eval [list info exists $name]]} {
            dict set values $name [$interp eval [list set $name]]
        }
    }
    interp delete $interp
    if {$status} {
        error "size: $path does not run: $message"
    }
    return $values
}

# Wiring capacitance on Q and QB of an extracted netlist, in F
proc ::komdelay::engine::wiring {netlist} {
    source [komdelay::extract::path checks/twins.tcl]
    set reading [::twins::read_totals $netlist]
    set result [dict create]
    foreach net {Q QB} {
        set key [string tolower $net]
        if {![dict exists $reading totals $key]} {
            error "size: $netlist has no wiring capacitance on $net"
        }
        dict set result $net [expr {[dict get $reading totals $key] * 1e-15}]
    }
    return $result
}

# Model figures with the wiring added to both nodes
proc ::komdelay::engine::with_wiring {figures wiring} {
    dict set figures c1 [expr {[dict get $figures c1] + [dict get $wiring QB]}]
    dict set figures c2 [expr {[dict get $figures c2] + [dict get $wiring Q]}]
    return $figures
}

# Sizes dict with the role sizes applied to every device
proc ::komdelay::engine::devices {role_size device_role label} {
    set devices [dict create]
    foreach device [lsort -dictionary [dict keys $device_role]] {
        dict set devices $device [dict get $role_size [dict get $device_role $device]]
    }
    return [dict create path $label devices $devices]
}

# Build one round's schematic and netlist and measure it
#
# Returns the tt and ss_cold figures and the fit runs of the round.
proc ::komdelay::engine::measure {inputs role_size iref wiring folder jobs} {
    # Netlist every round as the benches' cell, whatever the variant, because
    # the extraction and fit decks instantiate that name.
    set cell $komdelay::extract::cell
    set sizes [devices $role_size [dict get $inputs device_role] "round sizes"]
    set schematic [file join $folder $cell.sch]
    komdelay::schematic::write $schematic \
        [komdelay::schematic::fill [komdelay::extract::path [dict get $inputs template]] $sizes "* komdelay-sizer round"]
    set netlist [file join $folder $cell.spice]
    komdelay::schematic::netlist $schematic $netlist [file join $folder xschem] "* komdelay-sizer round"

    # write the round's sizes for extract to read
    set sizes_path [file join $folder sizes.tcl]
    komdelay::schematic::write $sizes_path [sizes_text $role_size [dict get $inputs device_role] $iref {} "round"]

    set figures [dict create]
    foreach corner {tt ss_cold} {
        dict set figures $corner [komdelay::extract::run $corner -netlist $netlist -sizes $sizes_path \
            -folder [file join $folder extract_$corner] -jobs $jobs]
    }
    set vtn [dict create ss_cold [format %.4f [dict get $figures ss_cold vtn]]]
    set fit [komdelay::fit::run $netlist $wiring [format %.6gu [expr {$iref * 1e6}]] [file join $folder fit] -jobs $jobs -vtn $vtn \
        -half_period [dict get $inputs budgets half_period]]
    return [dict create figures $figures fit $fit netlist $netlist]
}

# Text of a sizes file
proc ::komdelay::engine::sizes_text {role_size device_role iref state header} {
    set lines [list "# $header" ""]
    if {[dict size $state] > 0} {
        lappend lines {*}[dict get $state lines] ""
    }
    lappend lines [format "set iref_ua %s" [komdelay::rules::plain [expr {$iref * 1e6}]]] "" "array set role_size \{"
    foreach role [lsort [dict keys $role_size]] {
        set size [dict merge {nf 1} [dict get $role_size $role]]
        lappend lines [format "    %-10s {W %-6s L %-5s nf %s}" $role [dict get $size W] [dict get $size L] [dict get $size nf]]
    }
    lappend lines "\}" "" "array set device_role \{"
    foreach device [lsort -dictionary [dict keys $device_role]] {
        lappend lines [format "    %-10s %s" $device [dict get $device_role $device]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Size the sized roles for one round
proc ::komdelay::engine::size_round {inputs role_size figures instants wiring dt target folder} {
    set budgets [dict merge [dict get $inputs budgets] [dict create target $target]]
    set tt [with_wiring [dict get $figures tt] $wiring]
    dict set tt dt $dt

    # current for the target
    set least [expr {[dict get $budgets ictrl_least] * 1e-6}]
    set most [expr {[dict get $budgets ictrl_most] * 1e-6}]
    if {[catch {komdelay::model::solve $tt $target $least $most} ictrl]} {
        error "size: [string map {"model: " ""} $ictrl]"
    }

    # M1 and the node capacitors, M1 no narrower than the co-sizing chose
    set m1 [komdelay::rules::m1 $tt $ictrl [dict get $role_size m1] $budgets]
    if {[dict exists $inputs node] && [dict get $m1 size W] < [dict get $inputs node m1_width]} {
        dict set m1 size [komdelay::rules::device M1 [dict get $inputs node m1_width] [dict get $m1 size L]]
        dict set m1 binding co-sizing
    }
    dict set role_size m1 [dict get $m1 size]
    if {[dict exists $inputs node]} {
        set capacitor [dict create size [dict merge {nf 1} [dict get $inputs node capacitor]]]
    } else {
        set capacitor [komdelay::rules::node_capacitor [expr {[dict get $budgets node_capacitance] * 1e-15}] \
            [dict get $wiring QB] [dict get $figures tt c1] [dict get $figures tt c1_capacitor] [dict get $role_size cap_n]]
    }
    dict set role_size cap_n [dict get $capacitor size]

    # mirror at ss_cold, at QB's two instants
    lassign $instants first second
    set sizes_path [file join $folder sizes.tcl]
    set instances [komdelay::extract::instances [file join $folder $komdelay::extract::cell.spice] \
        [komdelay::sizes::read $sizes_path]]
    set corners [komdelay::corners::read [komdelay::extract::path signoff/komdelay.limits.toml]]
    set candidates [komdelay::mirror::measure [dict get $corners ss_cold] $instances $ictrl $first $second \
        [komdelay::rules::mirror_candidates $ictrl $budgets] [file join $folder mirror]]
    set mirror [komdelay::rules::mirror $candidates $ictrl $budgets]
    dict set role_size mirror [dict create W [dict get $mirror W] L [dict get $mirror L] nf [dict get $mirror nf]]

    return [dict create role_size $role_size ictrl $ictrl m1 $m1 capacitor $capacitor mirror $mirror \
        candidates $candidates first $first second $second terms [list [dict get $m1 term1] [dict get $m1 term2]]]
}

# Size a variant to a target delay in rounds of size, schematic and fit
proc ::komdelay::engine::size {target args} {
    set options [dict merge [dict create -inputs sizes/komdelay_8n.inputs.tcl -sizes sizes/komdelay_8n.tcl \
        -extracted "" -folder build/sizer/size -jobs 3 -command "komdelay-sizer size" -node ""] $args]
    set inputs [inputs [komdelay::extract::path [dict get $options -inputs]]]

    # M1's least width and the node capacitor, from this run's co-sizing or the committed one
    if {[dict get $options -node] ne ""} {
        dict set inputs node [dict get $options -node]
    } elseif {[dict exists $inputs node_sizes]} {
        if {[catch {komdelay::node::load [komdelay::extract::path [dict get $inputs node_sizes]]} node]} {
            error "size: [string map {"node: " ""} $node]"
        }
        dict set inputs node $node
    }
    set budgets [dict get $inputs budgets]
    set cell [dict get $inputs cell]
    set sizes_path [komdelay::extract::path [dict get $options -sizes]]
    set previous [state $sizes_path]

    # A variant that is not drawn takes the wiring and the layout's delay of the drawn element.
    if {![dict exists $previous wiring] && [dict exists $inputs layout_from]} {
        set drawn [state [komdelay::extract::path [dict get $inputs layout_from]]]
        foreach name {wiring wiring_source extracted_offset_ns} {
            if {![dict exists $drawn $name]} {
                error "size: [dict get $inputs layout_from] holds no $name to take the layout from"
            }
            dict set previous $name [dict get $drawn $name]
        }
    }
    set jobs [dict get $options -jobs]
    set folder [komdelay::extract::path [dict get $options -folder]]

    # check the target against the committed model before any run
    set least [expr {[dict get $budgets ictrl_least] * 1e-6}]
    set most [expr {[dict get $budgets ictrl_most] * 1e-6}]
    if {[dict exists $previous figures] && [dict exists $previous dt_s]} {
        set model [dict replace [dict get $previous figures] dt [dict get $previous dt_s]]
        if {[catch {komdelay::model::solve $model $target $least $most} message]} {
            error "size: [string map {"model: " ""} $message]"
        }
    }
    file delete -force $folder

    # wiring from a new extraction, or kept from the last
    if {[dict get $options -extracted] ne ""} {
        set wiring [wiring [dict get $options -extracted]]
        set wiring_source [dict get $options -extracted]
    } elseif {[dict exists $previous wiring]} {
        set wiring [dict get $previous wiring]
        set wiring_source [expr {[dict exists $previous wiring_source] ? [dict get $previous wiring_source] : "the last sizes file"}]
    } else {
        error "size: no wiring is known; give --extracted with signoff's extracted netlist"
    }
    foreach net {Q QB} {
        if {![dict exists $wiring $net] || ![komdelay::sizes::finite [dict get $wiring $net]] || [dict get $wiring $net] < 0} {
            error "size: the wiring on $net is not a capacitance"
        }
    }
    say [format "wiring on Q %.2f fF and QB %.2f fF, from %s" [expr {[dict get $wiring Q] * 1e15}] \
        [expr {[dict get $wiring QB] * 1e15}] $wiring_source]
    say [format "target %.3f ns at tt, the middle of the running and idle delays; only tt is fitted, so it is the centre of the tt window" [expr {$target * 1e9}]]

    # delay of the extracted element at the committed sizes
    set extracted_middle ""
    if {[dict get $options -extracted] ne ""} {
        say "measuring the extracted element at the committed sizes"
        set reading [komdelay::sizes::read $sizes_path [dict get $options -sizes]]
        set extracted_fit [komdelay::fit::run [dict get $options -extracted] {Q 0 QB 0} \
            [format %.6gu [dict get $reading iref_ua]] [file join $folder extracted] -jobs $jobs]
        set extracted_middle [komdelay::fit::middle $extracted_fit]
    } elseif {[dict exists $previous extracted_offset_ns]} {
        set offset [dict get $previous extracted_offset_ns]
    } else {
        error "size: the delay that the layout adds is not known; give --extracted with signoff's extracted netlist"
    }

    # start from the committed sizes where they exist
    set role_size [dict get $inputs role_size]
    set iref [expr {[dict get $inputs sizes iref_ua] * 1e-6}]
    if {[file readable $sizes_path]} {
        set committed [komdelay::sizes::read $sizes_path [dict get $options -sizes]]
        set iref [expr {[dict get $committed iref_ua] * 1e-6}]
        dict for {device size} [dict get $committed devices] {
            dict set role_size [dict get $inputs device_role $device] $size
        }
    }

    # measure the start
    say "round 0: measuring the starting sizes"
    set measured [measure $inputs $role_size $iref $wiring [file join $folder round_0] $jobs]
    set tt [with_wiring [dict get $measured figures tt] $wiring]
    set middle [komdelay::fit::middle [dict get $measured fit]]

    # The rest of the layout's wiring, on the release, logic and output nets,
    # adds a delay that Q and QB's wiring alone do not give. It is taken as
    # an offset between the extracted element and the schematic with Q and
    # QB's wiring, at the committed sizes, and rounded as the sizes file
    # keeps it, so that a later run on the kept offset gives the same dt.
    if {$extracted_middle ne ""} {
        set offset [format %.4f [expr {$extracted_middle - $middle}]]
    }
    say [format "the layout adds %.3f ns beyond Q and QB's wiring" $offset]
    set middle [expr {$middle + $offset}]
    set dt [komdelay::fit::regeneration $tt $iref $middle]
    set rounds [list [round_row 0 $iref $role_size $tt $dt "" $middle $measured]]

    # Hold the mirror's two instants from the start, because QB's voltage
    # when Q reaches Vtn moves with the mirror itself and would make the
    # choice swing between rounds.
    set vdd [dict get [dict get [komdelay::corners::read [komdelay::extract::path signoff/komdelay.limits.toml]] ss_cold] vdd]
    set first [expr {$vdd - [dict get $measured figures ss_cold vtp]}]
    set second [dict get $measured fit ss_cold qb_at_vtn_v]
    if {$second <= 0 || $second >= $first} {
        error [format "size: QB is at %.3f V when Q reaches Vtn at ss_cold, not between VSS and %.3f V" $second $first]
    }
    say [format "mirror instants at ss_cold: QB at %.3f V and %.3f V" $first $second]

    set count [dict get $budgets rounds]
    set landed [expr {abs($middle - $target * 1e9) <= [dict get $budgets tolerance]}]
    set sized {}
    for {set round 1} {$round <= $count} {incr round} {
        set round_folder [file join $folder round_$round]
        file mkdir $round_folder
        set previous_folder [file join $folder round_[expr {$round - 1}]]
        set sized [size_round $inputs $role_size [dict get $measured figures] [list $first $second] $wiring $dt $target $previous_folder]

        # stop where the delay has landed and the rules move no size by more than the settling share
        if {$landed && [settled $role_size [dict get $sized role_size] [dict get $budgets settling]]} {
            say [format "round %d: the delay has landed and the rules move no size by more than %.0f %%, so the sizes stand" \
                $round [expr {[dict get $budgets settling] * 100}]]
            break
        }

        set role_size [dict get $sized role_size]
        set iref [dict get $sized ictrl]
        set predicted [komdelay::model::delay [dict replace $tt dt $dt] $iref]
        say [format "round %d: ICTRL %.3f uA, M1 W %s (%s), capacitor W %s, mirror W %s L %s" $round [expr {$iref * 1e6}] \
            [dict get $role_size m1 W] [dict get $sized m1 binding] [dict get $role_size cap_n W] \
            [dict get $role_size mirror W] [dict get $role_size mirror L]]

        set measured [measure $inputs $role_size $iref $wiring $round_folder $jobs]
        set tt [with_wiring [dict get $measured figures tt] $wiring]
        set middle [expr {[komdelay::fit::middle [dict get $measured fit]] + $offset}]
        set dt [komdelay::fit::regeneration $tt $iref $middle]
        lappend rounds [round_row $round $iref $role_size $tt $dt $predicted $middle $measured $sized]
        say [format "round %d: simulated %.3f ns against the target %.3f ns" $round $middle [expr {$target * 1e9}]]
        set landed [expr {abs($middle - $target * 1e9) <= [dict get $budgets tolerance]}]
    }
    if {!$landed} {
        error [format "size: the delay at tt is %.3f ns after %d rounds, not within %.2f ns of %.3f ns" \
            $middle $count [dict get $budgets tolerance] [expr {$target * 1e9}]]
    }

    # check the enable delay's window at every fitted corner
    set windows [dict create]
    foreach corner $komdelay::fit::corners {
        set window [komdelay::rules::enable_window [dict get $measured fit $corner] \
            [dict get $budgets half_period] [dict get $budgets enable_share]]
        dict set windows $corner $window
        dict for {edge figures} $window {
            if {![dict get $figures inside]} {
                error [format "size: t'd of the %s edge at %s is %.2f ns, outside its window of %.2f to %.2f ns" \
                    $edge $corner [dict get $figures tdp] [dict get $figures low] [dict get $figures high]]
            }
        }
    }

    return [dict create rounds $rounds role_size $role_size iref $iref dt $dt figures $tt wiring $wiring offset $offset \
        wiring_source $wiring_source windows $windows inputs $inputs target $target sized $sized \
        fit [dict get $measured fit] command [dict get $options -command]]
}

# Tell whether the sized roles of two size sets differ by no more than a share
proc ::komdelay::engine::settled {now next share} {
    variable sized_roles
    foreach role $sized_roles {
        set old [dict merge {nf 1} [dict get $now $role]]
        set new [dict merge {nf 1} [dict get $next $role]]
        if {[dict get $old nf] != [dict get $new nf]} {
            return 0
        }
        foreach key {W L} {
            if {abs([dict get $new $key] - [dict get $old $key]) > $share * [dict get $old $key]} {
                return 0
            }
        }
    }
    return 1
}

# One row of the round table
proc ::komdelay::engine::round_row {round iref role_size tt dt predicted middle measured {sized {}}} {
    return [dict create round $round ictrl $iref m1 [dict get $role_size m1] capacitor [dict get $role_size cap_n] \
        mirror [dict get $role_size mirror] c1 [dict get $tt c1] c2 [dict get $tt c2] dt $dt \
        predicted $predicted simulated $middle]
}

# Write the sizes file, the stand-in current and the table of a finished run
proc ::komdelay::engine::write {result sizes_path iref_path} {
    set inputs [dict get $result inputs]
    set figures [dict get $result figures]
    set wiring [dict get $result wiring]
    set command [dict get $result command]
    set state [list \
        "# target, regeneration time of the last fit, wiring of the last extraction and the delay" \
        "# that the rest of that layout adds, SI units unless named" \
        [format "set target_delay_ns %s" [komdelay::rules::plain [expr {[dict get $result target] * 1e9}]]] \
        [format "set dt_s %.6e" [dict get $result dt]] \
        [format "set wiring {Q %.6e QB %.6e}" [dict get $wiring Q] [dict get $wiring QB]] \
        [format "set wiring_source {%s}" [dict get $result wiring_source]] \
        [format "set extracted_offset_ns %.4f" [dict get $result offset]] \
        "" "# model figures at tt with the wiring, rising edge" "set figures \{"]
    foreach name {vtn vtp kappa c1 c2 cs_step} {
        lappend state [format "    %-8s %.6e" $name [dict get $figures $name]]
    }
    lappend state "\}" "" "# rounds: ICTRL uA, M1 W, capacitor W, mirror W/L, C1 fF, C2 fF, dt ns, predicted ns, simulated ns"
    foreach row [dict get $result rounds] {
        lappend state [row_text $row "#"]
    }
    set header "Generated by '$command' from [file tail [dict get $inputs path]], do not edit"
    set text [sizes_text [dict get $result role_size] [dict get $inputs device_role] [dict get $result iref] \
        [dict create lines $state] $header]

    # check the text reads back before it replaces the committed file
    set check [file join [file dirname $sizes_path] .sizes_check.tcl]
    komdelay::schematic::write $check $text
    set status [catch {komdelay::sizes::read $check} message]
    file delete $check
    if {$status} {
        error "size: the sizes just made do not read back: $message"
    }
    komdelay::schematic::write $sizes_path $text
    komdelay::schematic::write $iref_path [join [list \
        "* Generated by '$command' from [file tail $sizes_path], do not edit" \
        "* stand-in for the bias reference's IREF" \
        [format ".param iref_stand_in=%su" [komdelay::rules::plain [expr {[dict get $result iref] * 1e6}]]]] \n]\n
}

# One round as a table line
proc ::komdelay::engine::row_text {row {prefix ""}} {
    set predicted [dict get $row predicted]
    if {$predicted eq ""} {
        set predicted -
    } else {
        set predicted [format %.3f [expr {$predicted * 1e9}]]
    }
    return [string trimleft [format "%s %5d %8.3f %6s %6s %6s/%-4s %7.2f %7.2f %7.3f %9s %9.3f" $prefix \
        [dict get $row round] [expr {[dict get $row ictrl] * 1e6}] [dict get $row m1 W] [dict get $row capacitor W] \
        [dict get $row mirror W] [dict get $row mirror L] [expr {[dict get $row c1] * 1e15}] \
        [expr {[dict get $row c2] * 1e15}] [expr {[dict get $row dt] * 1e9}] $predicted [dict get $row simulated]]]
}
