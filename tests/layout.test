# Layout input tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project layout lib netlist.tcl]

set cases [file join $::project tests cases layout]
set sizes_cases [file join $::project tests cases sizes]
set folder [file join $::project build tests layout]
file delete -force $folder
file mkdir $folder

# Read the pair netlist of a case with one sizes case, as the layout build does
proc read_pair {sizes {netlist pair}} {
    komlayout::read_inputs pair [file join $::cases $netlist.spice] [file join $::sizes_cases $sizes.tcl]
}

# Run the layout script in tclsh on a copy of the project's sizes file with one change
#
# The script stops on its inputs before any Magic command, so tclsh can run it
# from a folder that holds the project's layout and netlist and the copy.
proc run_layout_script {name pattern replacement} {
    set root [file join $::folder $name]
    file mkdir [file join $root sizes]
    foreach part {layout netlist} {
        file link -symbolic [file join $root $part] [file join $::project $part]
    }
    set text [project_file sizes/komdelay_8n.tcl]
    if {[regsub $pattern $text $replacement text] != 1} {
        error "the change to sizes/komdelay_8n.tcl does not apply"
    }
    set channel [open [file join $root sizes komdelay_8n.tcl] w]
    puts -nonewline $channel $text
    close $channel

    set channel [open |[list sh -c {cd "$1" && exec "$2" layout/komdelay_8n.tcl 2>&1 >/dev/null} - $root [info nameofexecutable]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "the layout script did not run: $message"
        }
    }
    return [list $status [string trim $output]]
}

test layout-read "the pair netlist reads with its ports and sizes" -body {
    set netlist [read_pair roles]
    list [dict get $netlist ports] [dict get $netlist devices XMN w] [dict get $netlist devices XMP g] \
        [dict get $netlist devices XMP kind]
} -result {{A Y VDD VSS} 0.42 A pmos}

test layout-sizes-agree "matching sizes pass" -body {
    dict size [dict get [read_pair roles] devices]
} -result 2

test layout-sizes-wider "a netlist narrower than the sizes fails" -body {
    read_pair wide
} -returnCodes error -match glob -result {sizes: *wide.tcl: device XMN has W=0.5 here but W=0.42 in *pair.spice}

test layout-sizes-narrower "a netlist wider than the sizes fails" -body {
    read_pair narrow
} -returnCodes error -match glob -result {sizes: *narrow.tcl: device XMP has W=0.8 here but W=0.84 in *pair.spice}

test layout-sizes-missing "a device missing from the sizes fails" -body {
    read_pair device_missing
} -returnCodes error -match glob -result {sizes: *device_missing.tcl: device XMP of *pair.spice has no size}

test layout-sizes-extra "a sizes entry with no device fails" -body {
    read_pair device_extra
} -returnCodes error -match glob -result {sizes: *device_extra.tcl: device MQ has a size but is not in *pair.spice}

test layout-sizes-role "a device whose role has no size fails with one line" -body {
    read_pair role_missing
} -returnCodes error -match glob -result {sizes: *role_missing.tcl: device MN has role 'foo', which has no size}

test layout-three-nodes "a device line with a missing node fails" -body {
    read_pair roles three_nodes
} -returnCodes error -match glob -result {netlist: *: device XMN has 3 nodes, not 4}

test layout-multiplied "a device with a multiplier fails" -body {
    read_pair roles multiplied
} -returnCodes error -match glob -result {netlist: *: device XMN has m=2; draw it as separate devices}

test layout-undrawable "a device on a model that the layout cannot draw fails" -body {
    read_pair roles undrawable
} -returnCodes error -match glob -result {layout: *: device XMN uses model 'sky130_fd_pr__nfet_g5v0d10v5', which the layout cannot draw}

test layout-missing-file "a missing netlist fails" -body {
    read_pair roles absent
} -returnCodes error -match glob -result {netlist: cannot read *absent.spice}

test layout-script-role "the layout script prints the one line of a role with no size and stops" -body {
    run_layout_script role {(\s)M1L\s+m1(\s)} {\1M1L foo\2}
} -result {1 {sizes: sizes/komdelay_8n.tcl: device M1L has role 'foo', which has no size}}

test layout-script-missing "the layout script prints the one line of a device with no size and stops" -body {
    run_layout_script missing {(\s)M1L\s+m1\s+} {\1}
} -result {1 {sizes: sizes/komdelay_8n.tcl: device XM1L of netlist/komdelay_8n.spice has no size}}

test layout-script-extra "the layout script prints the one line of a size with no device and stops" -body {
    run_layout_script extra {(\s)M1L\s+m1(\s)} {\1M1L m1 MEXTRA m1\2}
} -result {1 {sizes: sizes/komdelay_8n.tcl: device MEXTRA has a size but is not in netlist/komdelay_8n.spice}}


# Image pairs: different devices placed as mirror images
source [file join $::project layout lib build.tcl]

# Read the image case with the NMOS and PMOS in their own rows
proc image_case {} {
    set netlist [komlayout::read_inputs images [file join $::cases images.spice] [file join $::cases images_sizes.tcl]]
    set rows [komlayout::row_plan {{nmos XTGN XCKNN XWIDE XLOADN} {pmos XTGP XCKNP}} $netlist VDD VSS]
    return [list $netlist $rows]
}

test layout-images-outputs "a pass gate and an inverter make their outputs twin nets" -body {
    lassign [image_case] netlist rows
    set images [komlayout::image_map {XTGN XCKNN XTGP XCKNP} $netlist $rows {} VDD VSS]
    list [dict get $images outputs XTGN] [dict get $images outputs XCKNN] [dict get $images nets CLK_PASS]
} -result {CLK_PASS CLK_N CLK_N}

foreach {name pairs message} {
    odd {XTGN XCKNN XTGP} {image list {XTGN XCKNN XTGP} has an odd number of names}
    unknown {XTGN XNONE} {image list names XNONE, which is not in the netlist}
    itself {XTGN XTGN} {image list pairs XTGN with itself}
    rows {XTGN XCKNP} {images XTGN and XCKNP are placed in different rows}
    width {XTGN XWIDE} {images XTGN and XWIDE differ in W}
    twice {XTGN XCKNN XCKNN XLOADN} {image list names XCKNN, which is already a twin or an image}
} {
    test layout-images-$name "an image list that pairs wrongly fails ($name)" -body {
        lassign [image_case] netlist rows
        komlayout::image_map $pairs $netlist $rows {} VDD VSS
    } -returnCodes error -result $message
}

test layout-images-twin "a device that is already a twin cannot be an image" -body {
    lassign [image_case] netlist rows
    komlayout::image_map {XTGN XCKNN} $netlist $rows [dict create XTGN XLOADN XLOADN XTGN] VDD VSS
} -returnCodes error -result {image list names XTGN, which is already a twin or an image}

# Common-centroid block: devices split into units in the rows of their devices
proc block_case {block} {
    set devices [dict create]
    foreach {name d g w l} {XMIN IREF IREF 5.1 1.5 XMOUT CS IREF 5.1 1.5 XMD VSS IREF 5.1 1.5 XMPD IREF PD 0.42 0.15 XMODD CS PD 0.43 0.15} {
        dict set devices $name [dict create model sky130_fd_pr__nfet_01v8 kind nmos d $d g $g s VSS b VSS w $w l $l nf 1]
    }
    set netlist [dict create ports {IREF CS PD VSS} devices $devices]
    komlayout::expand_block $netlist {{nmos XMIN XMOUT XMD XMPD XMODD}} $block
}

test layout-block-split "each split device becomes its units in its row, at its width over the count" -body {
    lassign [block_case {XMD/1/2 XMIN/1/2 XMOUT/1/2 XMPD XMOUT/2/2 XMIN/2/2 XMD/2/2}] netlist spec names
    list $names $spec [dict get $netlist devices XMIN_U2 w] [dict get $netlist devices XMOUT_U1 d] \
        [dict exists $netlist devices XMIN] [dict get $netlist devices XMPD w]
} -result {{XMD_U1 XMIN_U1 XMOUT_U1 XMPD XMOUT_U2 XMIN_U2 XMD_U2} {{nmos XMIN_U1 XMIN_U2 XMOUT_U1 XMOUT_U2 XMD_U1 XMD_U2 XMPD XMODD}} 2.55 CS 0 0.42}

foreach {name block message} {
    missing-unit {XMIN/1/2 XMOUT/1/2 XMOUT/2/2} {block draws 1 of the 2 units of XMIN}
    repeated-unit {XMIN/1/2 XMIN/1/2} {block entry XMIN/1/2 repeats or lies outside the units of XMIN}
    outside-unit {XMIN/3/2} {block entry XMIN/3/2 repeats or lies outside the units of XMIN}
    other-count {XMIN/1/2 XMIN/2/3} {block entry XMIN/2/3 divides XMIN into another number of units}
    unknown {XMNONE/1/2} {block entry XMNONE/1/2 names no device of the netlist}
    off-grid {XMODD/1/3} {block entry XMODD/1/3 gives a unit width of 0.1433 um, off the 0.005 um grid}
    twice {XMPD XMIN/1/2 XMIN/2/2 XMPD} {block names XMPD twice}
} {
    test layout-block-$name "a block that splits wrongly fails ($name)" -body {
        block_case $block
    } -returnCodes error -result $message
}

# Magic writes a cell in lambda unless it needs the finer grid
source [file join $::project layout lib devices.tcl]
test layout-mag-scale "a cell in lambda reads twice as large as one in half lambda, in internal units" -body {
    list [dict get [komlayout::read_mag [file join $::cases lambda_cell.txt]] ndiff] \
        [dict get [komlayout::read_mag [file join $::cases half_lambda_cell.txt]] ndiff]
} -result {{{-20 -40 20 40}} {{-10 -20 10 20}}}

test layout-mag-odd-scale "a scale off the internal grid fails" -body {
    komlayout::read_mag [file join $::cases odd_scale_cell.txt]
} -returnCodes error -match glob -result {*odd_scale_cell.txt has a scale of 1/3 lambda, off the internal grid}

cleanupTests
