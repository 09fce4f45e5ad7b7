# Sizes reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::project tests cases sizes]
set folder [file join $::project build tests sizes]
file delete -force $folder
file mkdir $folder

# Read one case sizes file, named as the project names it
proc read_case {name} {
    komdelay::sizes::read [file join $::cases $name.tcl] tests/cases/sizes/$name.tcl
}

# Check one case sizes file against the pair
proc check_case {name} {
    komdelay::sizes::check [read_case $name] [komdelay::netlist::read [file join $::cases pair.spice] pair]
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

# Write a pair sizes file with one width for MN
proc width_case {width} {
    set path [file join $::folder mn_width_$width.tcl]
    set channel [open $path w]
    puts $channel "set iref_ua 10.0"
    puts $channel "array set role_size {inv_n {W $width L 0.15 nf 1} inv_p {W 0.84 L 0.15 nf 1}}"
    puts $channel "array set device_role {MN inv_n MP inv_p}"
    close $channel
    return $path
}

# Run the supply study on a sizes file and return its exit status and output
proc run_study {sizes} {
    set channel [open |[list [info nameofexecutable] [file join $::project studies supply.tcl] -sizes $sizes tt 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "the study did not run: $message"
        }
    }
    return [list $status [string trim $output]]
}

# Reader
test sizes-roles "sizes by role give each device its role's size" -body {
    set sizes [read_case roles]
    list [dict get $sizes iref_ua] [dict get $sizes devices]
} -result {10.0 {MN {W 0.42 L 0.15 nf 1} MP {W 0.84 L 0.15 nf 1}}}

test sizes-loop "a file that builds its own sizes array from the roles reads the same" -body {
    expr {[dict get [read_case loop] devices] eq [dict get [read_case roles] devices]}
} -result 1

test sizes-plain "a file with a sizes array alone still reads" -body {
    dict get [read_case plain] devices
} -result {MN {W 0.42 L 0.15} XMP {W 0.84 L 0.15 nf 1}}

test sizes-project "the project's sizes file reads with every device" -body {
    set sizes [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl]]
    set m1 [dict get $sizes devices M1L]
    list [dict size [dict get $sizes devices]] [dict get $m1 L] [dict get $m1 nf] [string is double -strict [dict get $m1 W]]
} -result {98 0.5 1 1}

test sizes-role-missing "a device whose role has no size fails with one line" -body {
    read_case role_missing
} -returnCodes error -result {sizes: tests/cases/sizes/role_missing.tcl: device MN has role 'foo', which has no size}

test sizes-role-missing-loop "the same line comes where the file's own loop stops on the role" -body {
    read_case role_missing_loop
} -returnCodes error -result {sizes: tests/cases/sizes/role_missing_loop.tcl: device MN has role 'foo', which has no size}

test sizes-role-missing-project "the same line comes from a copy of the project's file" -body {
    set path [changed_copy sizes/komdelay_8n.tcl {(\s)M1L\s+m1(\s)} {\1M1L foo\2} role_foo.tcl]
    komdelay::sizes::read $path sizes/komdelay_8n.tcl
} -returnCodes error -result {sizes: sizes/komdelay_8n.tcl: device M1L has role 'foo', which has no size}

test sizes-half-roles "roles without role_size fail" -body {
    read_case half_roles
} -returnCodes error -result {sizes: tests/cases/sizes/half_roles.tcl sets 'device_role' but no 'role_size'}

test sizes-disagree "a sizes array that differs from the sizes by role fails" -body {
    read_case disagree
} -returnCodes error -result {sizes: tests/cases/sizes/disagree.tcl: device MP is 'W 1.68 L 0.15 nf 1' in the array 'sizes' but 'W 0.84 L 0.15 nf 1' by its role}

test sizes-none "a file with no sizes fails" -body {
    read_case no_sizes
} -returnCodes error -result {sizes: tests/cases/sizes/no_sizes.tcl sets neither an array 'sizes' nor 'role_size' and 'device_role'}

test sizes-no-iref "a file with no reference current fails" -body {
    read_case no_iref
} -returnCodes error -result {sizes: tests/cases/sizes/no_iref.tcl sets no 'iref_ua'}

test sizes-bad-iref "a reference current of zero fails" -body {
    read_case bad_iref
} -returnCodes error -result {sizes: tests/cases/sizes/bad_iref.tcl: iref_ua is not a positive number: '0'}

test sizes-broken "a file that does not run fails" -body {
    read_case broken
} -returnCodes error -result {sizes: tests/cases/sizes/broken.tcl does not run: invalid command name "source"}

test sizes-garbled "a width that is no number fails" -body {
    read_case garbled
} -returnCodes error -result {sizes: tests/cases/sizes/garbled.tcl: role inv_p has a W that is not a positive number: 'four'}

test sizes-zero-width "a width of zero fails" -body {
    read_case zero_width
} -returnCodes error -result {sizes: tests/cases/sizes/zero_width.tcl: role inv_n has a W that is not a positive number: '0'}

test sizes-odd-entry "a size that is not key and value pairs fails" -body {
    read_case odd_entry
} -returnCodes error -result {sizes: tests/cases/sizes/odd_entry.tcl: role inv_n has no key and value pairs: '0.42 0.15 1'}

test sizes-no-width "a size without W fails" -body {
    read_case no_width
} -returnCodes error -result {sizes: tests/cases/sizes/no_width.tcl: role inv_n has no W}

test sizes-unknown-key "a size with a key other than W, L and nf fails" -body {
    read_case unknown_key
} -returnCodes error -result {sizes: tests/cases/sizes/unknown_key.tcl: role inv_n has a key 'm', not one of W, L, nf}

test sizes-half-finger "an nf that is not a whole number fails" -body {
    read_case half_finger
} -returnCodes error -result {sizes: tests/cases/sizes/half_finger.tcl: role inv_n has an nf that is not a whole number: '1.5'}

test sizes-missing-file "a missing sizes file fails" -body {
    read_case absent
} -returnCodes error -result {sizes: cannot read tests/cases/sizes/absent.tcl}

# Against a netlist
test sizes-agree "sizes that the pair carries pass, by role and by device" -body {
    list [check_case roles] [check_case plain]
} -result {{} {}}

test sizes-device-missing "a netlist device with no size fails with one line" -body {
    check_case device_missing
} -returnCodes error -match glob -result {sizes: tests/cases/sizes/device_missing.tcl: device XMP of */pair.spice has no size}

test sizes-device-extra "a size with no netlist device fails with one line" -body {
    check_case device_extra
} -returnCodes error -match glob -result {sizes: tests/cases/sizes/device_extra.tcl: device MQ has a size but is not in */pair.spice}

test sizes-wider "sizes wider than the netlist fail" -body {
    check_case wide
} -returnCodes error -match glob -result {sizes: tests/cases/sizes/wide.tcl: device XMN has W=0.5 here but W=0.42 in */pair.spice}

test sizes-narrower "sizes narrower than the netlist fail" -body {
    check_case narrow
} -returnCodes error -match glob -result {sizes: tests/cases/sizes/narrow.tcl: device XMP has W=0.8 here but W=0.84 in */pair.spice}

test sizes-fingers "sizes with other fingers than the netlist fail" -body {
    check_case fingers
} -returnCodes error -match glob -result {sizes: tests/cases/sizes/fingers.tcl: device XMP has nf=2 here but nf=1 in */pair.spice}

# By hand: the widths may differ by 1e-6 um for widths under 1 um.
test sizes-width-within "a width 0.9e-6 um off the netlist's passes" -body {
    komdelay::sizes::check [komdelay::sizes::read [width_case 0.4200009]] \
        [komdelay::netlist::read [file join $::cases pair.spice] pair]
} -result {}

test sizes-width-past "a width 1.1e-6 um off the netlist's fails" -body {
    komdelay::sizes::check [komdelay::sizes::read [width_case 0.4200011]] \
        [komdelay::netlist::read [file join $::cases pair.spice] pair]
} -returnCodes error -match glob -result {sizes: *: device XMN has W=0.420001 here but W=0.42 in *}

# Study caller
test sizes-study-role "the supply study prints the one line of a role with no size and stops" -body {
    set path [changed_copy sizes/komdelay_8n.tcl {(\s)M1L\s+m1(\s)} {\1M1L foo\2} study_role.tcl]
    lassign [run_study $path] status output
    list $status $output
} -result [list 1 "sizes: [file join $folder study_role.tcl]: device M1L has role 'foo', which has no size"]

test sizes-study-missing "the supply study prints the one line of a device with no size and stops" -body {
    set path [changed_copy sizes/komdelay_8n.tcl {(\s)M1L\s+m1\s+} {\1} study_missing.tcl]
    lassign [run_study $path] status output
    list $status $output
} -result [list 1 "sizes: [file join $folder study_missing.tcl]: device XM1L of [file join $project netlist komdelay_8n.spice] has no size"]

test sizes-study-extra "the supply study prints the one line of a size with no device and stops" -body {
    set path [changed_copy sizes/komdelay_8n.tcl {(\s)M1L\s+m1(\s)} {\1M1L m1 MEXTRA m1\2} study_extra.tcl]
    lassign [run_study $path] status output
    list $status $output
} -result [list 1 "sizes: [file join $folder study_extra.tcl]: device MEXTRA has a size but is not in [file join $project netlist komdelay_8n.spice]"]

test sizes-variables "a scalar and an array are taken, an unset name is left out, and a failing file keeps what it set" -body {
    set path [file join $project build tests sizes_variables.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "set cell x\narray set roles {a 1}\nerror stop\nset late 2"
    close $channel
    komdelay::sizes::variables $path {cell roles late missing}
} -result {cell x roles {a 1}}

test sizes-budgets "a missing key, a zero and a garbled list fail, and a signed key may be negative" -body {
    list [catch {komdelay::sizes::budgets {a 1} {a b} L} message] $message \
        [catch {komdelay::sizes::budgets {a 0} {a} L} message] $message \
        [catch {komdelay::sizes::budgets "a \{1" {a} L} message] $message \
        [catch {komdelay::sizes::budgets {t {0 27 85}} {t} L t}]
} -result {1 {L: budget b is missing} 1 {L: budget a is not a positive number: '0'} 1 {L: budgets is not a list of names and values} 0}

test sizes-starting "a sized role without a starting size fails, and one with it passes" -body {
    list [catch {komdelay::sizes::starting {m1 {W 1 L 1}} {m1 mirror} L} message] $message \
        [catch {komdelay::sizes::starting {m1 {W 1 L 1} mirror {W 2 L 1}} {m1 mirror} L}]
} -result {1 {L: the sized role mirror has no starting size} 0}

cleanupTests
