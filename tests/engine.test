# Sizing engine command tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizer [file join $project bin komdelay-sizer]

# Run the command and return its exit status, stdout and stderr lines
proc sizer {args} {
    set options [dict create -path $::env(PATH)]
    if {[lindex $args 0] eq "-path"} {
        dict set options -path [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved $::env(PATH)
    set ::env(PATH) [dict get $options -path]
    set status [catch {exec [info nameofexecutable] $::sizer {*}$args 2>@1} output options_out]
    set ::env(PATH) $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options_out -errorcode] end]
        if {![string is integer -strict $code]} {
            set code -1
        }
    }
    regsub {\n?child process exited abnormally$} [string trim $output] "" output
    return [list $code $output]
}

# Read the committed files that a failed run must leave alone
proc committed {} {
    set result {}
    foreach path {sizes/komdelay_8n.tcl xschem/komdelay_8n.sch netlist/komdelay_8n.spice benches/element/komdelay_8n_iref.sp
            sizes/komdelay_bias.tcl xschem/komdelay_bias.sch netlist/komdelay_bias.spice} {
        lappend result [project_file $path]
    }
    return $result
}

# Search path with one folder of symbolic links left out, so a tool goes missing
proc path_without {tool} {
    set folder [file join $::project build tests engine_path_$tool]
    file delete -force $folder
    file mkdir $folder
    foreach name {ngspice xschem tclsh sh} {
        if {$name ne $tool} {
            set found [komdelay::tools::find $name]
            if {$found ne ""} {
                file link -symbolic [file join $folder $name] $found
            }
        }
    }
    return $folder
}

set before [committed]

test engine-kit-nokit "a kit that is not on this machine gives one line and exit 1" -body {
    sizer --kit nokit predict --ictrl 19u
} -match glob -result {1 {komdelay-sizer: no kit 'nokit' under PDK_ROOT (*)}}

test engine-check-study "check names one study, and another name gives one line and exit 1" -body {
    sizer check supply
} -result {1 {komdelay-sizer: check: the study must be 'prediction', 'margins' or 'silicon', not 'supply'}}

test engine-check-corner "a corner that the limits file does not have stops the prediction check with exit 1" -body {
    sizer check prediction --corners "tt nocorner"
} -result {1 {komdelay-sizer: check: no corner 'nocorner' in signoff/komdelay.limits.toml}}

test engine-corner-missing "a corner that the limits file does not have gives one error line and exit 1" -body {
    lassign [sizer extract --corner nocorner] code output
    list $code [lindex [split $output \n] end]
} -result {1 {komdelay-sizer: extract: no corner 'nocorner' in signoff/komdelay.limits.toml}}

test engine-ngspice-missing "ngspice missing from the path gives one line and exit 1" -body {
    sizer -path [path_without ngspice] extract --corner tt
} -result {1 {komdelay-sizer: extract: ngspice is not on the path}}

test engine-xschem-missing "xschem missing from the path gives one line and exit 1" -body {
    sizer -path [path_without xschem] schematic
} -result {1 {komdelay-sizer: schematic: xschem is not on the path}}

test engine-short "a target of 0.2 ns names the largest current that stops it" -body {
    sizer size --delay 0.2n
} -match glob -result {1 {komdelay-sizer: size: 2e-10 s is out of reach: the shortest delay is * s at the largest ICTRL of 6e-05 A}}

test engine-long "a target of 10 us names the smallest current that stops it" -body {
    sizer size --delay 10u
} -match glob -result {1 {komdelay-sizer: size: 1e-05 s is out of reach: the longest delay is * s at the smallest ICTRL of 1e-06 A}}

test engine-delay-garbled "a target that is no time gives one line" -body {
    sizer size --delay eight
} -result {1 {komdelay-sizer: size: the delay 'eight' is not a time such as 8n}}

test engine-option-unknown "an unknown option gives one line" -body {
    sizer size --target 8n
} -match glob -result {1 {komdelay-sizer: size: Illegal option "--target"*}}

test engine-sizes-missing-entry "a sizes file with a width missing gives one line" -body {
    sizer schematic --sizes tests/cases/engine/missing_entry.tcl
} -result {1 {komdelay-sizer: sizes: tests/cases/engine/missing_entry.tcl: role m1 has no W}}

test engine-sizes-not-numeric "a sizes file with a width that is no number gives one line" -body {
    sizer schematic --sizes tests/cases/engine/not_numeric.tcl
} -result {1 {komdelay-sizer: sizes: tests/cases/engine/not_numeric.tcl: role m1 has a W that is not a positive number: 'four'}}

test engine-predict-no-state "predict on a sizes file without the engine's figures gives one line" -body {
    sizer predict --ictrl 19u --sizes tests/cases/engine/missing_entry.tcl
} -result {1 {komdelay-sizer: predict: tests/cases/engine/missing_entry.tcl holds no figures; run komdelay-sizer size first}}

# By hand from the committed state: first term c1 * vtp / I, second term
# cbrt(6 c1^2 c2 vtn / (kappa I^2)), plus dt, all read back from the file's text.
test engine-predict-hand "predict against a hand calculation from the committed figures" -body {
    set state [komdelay::engine::state [file join $::project sizes komdelay_8n.tcl]]
    set figures [dict get $state figures]
    dict with figures {}
    set current 21e-6
    set hand [expr {($c1 * $vtp / $current + pow(6.0 * $c1 * $c1 * $c2 * $vtn / ($kappa * $current * $current), 1.0 / 3.0)
        + [dict get $state dt_s]) * 1e9}]
    lassign [sizer predict --ictrl 21u] code line
    regexp {delay ([0-9.]+) ns$} $line -> printed
    list $code [expr {abs($printed - $hand) < 0.0015}]
} -result {0 1}

test engine-variant-extracted "a variant that is not drawn takes no extracted netlist" -body {
    sizer size --delay 4n --extracted netlist/komdelay_8n.spice
} -result {1 {komdelay-sizer: size: komdelay_4n is not drawn, so --extracted, --only and --keep-node are for komdelay_8n alone}}

test engine-variant-layout-from "a variant whose drawn element holds no wiring fails before any run" -body {
    set text [string map {"set layout_from sizes/komdelay_8n.tcl" "set layout_from sizes/komdelay_8n_node.tcl"} \
        [project_file sizes/komdelay_4n.inputs.tcl]]
    set path [file join $::project build tests engine_variant inputs.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    list [catch {komdelay::engine::size 4e-9 -inputs [string range $path [string length $::project/] end] \
        -sizes build/tests/engine_variant/none.tcl -folder build/tests/engine_variant/run} message] $message
} -result {1 {size: sizes/komdelay_8n_node.tcl holds no wiring to take the layout from}}

test engine-files-kept "the failed runs above left the committed files as they were" -body {
    expr {[committed] eq $::before}
} -result 1

# One round that cannot land stops by its count and prints the delay beside the target
test engine-rounds-count "the rounds stop by count and name the last delay and the target" -body {
    set inputs [project_file sizes/komdelay_8n.inputs.tcl]
    set changed [string map {"    rounds                4" "    rounds                1" "    tolerance             0.1" "    tolerance             0.001"} $inputs]
    if {$changed eq $inputs} {
        error "the inputs hold no rounds or tolerance line to change"
    }
    set path [file join $::project build tests engine_rounds inputs.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $changed
    close $channel
    set status [catch {komdelay::engine::size 8.5e-9 -inputs [string range $path [string length $::project/] end] \
        -folder build/tests/engine_rounds/run} message]
    list $status $message [expr {[committed] eq $::before}]
} -match glob -result {1 {size: the delay at tt is * ns after 1 rounds, not within 0.00 ns of 8.500 ns} 1}

cleanupTests
