# Sized schematic tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::project tests cases schematic]
set folder [file join $::project build tests schematic]
file delete -force $folder
file mkdir $folder
set template [file join $::project xschem komdelay_8n_template.sch]
set sizes [komdelay::sizes::read [file join $::project sizes komdelay_8n.tcl] sizes/komdelay_8n.tcl]

# xschem keeps its own files under HOME
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
    set ::env(HOME) [file join $folder home]
}

# Write a copy of the template with one change, failing if it does not apply
proc changed_template {pattern replacement target} {
    set text [project_file xschem/komdelay_8n_template.sch]
    if {[regsub $pattern $text $replacement text] != 1} {
        error "the change to the template does not apply"
    }
    set path [file join $::folder $target]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Name the first line where two texts part, or give 1 when they are equal
proc compare {text wanted} {
    if {$text eq $wanted} {
        return 1
    }
    set lines [split $text \n]
    set expected [split $wanted \n]
    for {set index 0} {$index < max([llength $lines], [llength $expected])} {incr index} {
        if {[lindex $lines $index] ne [lindex $expected $index]} {
            return "line [expr {$index + 1}]: '[lindex $lines $index]' against '[lindex $expected $index]'"
        }
    }
    return "the texts differ in their line ends"
}

# Small template
test schematic-fill-pair "a small template gets each device's size, with one finger by default" -body {
    set pair [dict create path pair devices {MN {W 0.84 L 0.15} MP {W 1.68 L 0.15 nf 2}}]
    compare [komdelay::schematic::fill [file join $cases pair.sch] $pair "* pair case with MN at W 0.84 and MP at W 1.68 in two fingers"] \
        [project_file tests/cases/schematic/pair_filled.sch]
} -result 1

test schematic-fill-twice "a device drawn twice fails" -body {
    komdelay::schematic::fill [file join $cases twice.sch] {path pair devices {MN {W 0.84 L 0.15} MP {W 1.68 L 0.15}}} "* twice"
} -returnCodes error -result "schematic: [file join $cases twice.sch]: device MN is drawn twice"

test schematic-fill-loose "a placeholder outside a kit device fails" -body {
    komdelay::schematic::fill [file join $cases loose.sch] {path pair devices {MN {W 0.84 L 0.15} MP {W 1.68 L 0.15}}} "* loose"
} -returnCodes error -result "schematic: [file join $cases loose.sch] has a placeholder outside a kit device"

# Element
test schematic-fill-committed "the committed sizes fill the template into the committed schematic byte for byte" -body {
    set committed [project_file xschem/komdelay_8n.sch]
    set header [lindex [split $committed \n] 0]
    compare [komdelay::schematic::fill $template $sizes $header] $committed
} -result 1

test schematic-fill-device-missing "sizes with one device missing fail, naming it" -body {
    set short $sizes
    dict unset short devices MCQN
    komdelay::schematic::fill $template $short "* missing"
} -returnCodes error -result "schematic: $template: device MCQN has no size in sizes/komdelay_8n.tcl"

test schematic-fill-device-extra "sizes with one device too many fail, naming it" -body {
    set long $sizes
    dict set long devices MEXTRA {W 1 L 0.15 nf 1}
    komdelay::schematic::fill $template $long "* extra"
} -returnCodes error -result "schematic: sizes/komdelay_8n.tcl: device MEXTRA has a size but is not in $template"

test schematic-fill-placeholder "a template with one placeholder removed fails" -body {
    set path [changed_template {(name=M1L\nL=@L@\nW=@W@\n)nf=@nf@\n} {\1} no_placeholder.sch]
    komdelay::schematic::fill $path $sizes "* no placeholder"
} -returnCodes error -result "schematic: [file join $folder no_placeholder.sch]: device M1L has no single nf=@nf@ line"

test schematic-fill-no-template "a missing template fails" -body {
    komdelay::schematic::fill [file join $folder nothing.sch] $sizes "* none"
} -returnCodes error -result "schematic: cannot read [file join $folder nothing.sch]"

# Netlist
test schematic-netlist-committed "netlisting the committed schematic gives the committed netlist after its first line" -body {
    set output [file join $folder komdelay_8n.spice]
    puts "  netlisting xschem/komdelay_8n.sch with xschem"
    flush stdout
    komdelay::schematic::netlist [file join $::project xschem komdelay_8n.sch] $output [file join $folder xschem] \
        "* komdelay schematic test"
    set channel [open $output r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    list [lindex $lines 0] [compare [join [lrange $lines 1 end] \n] \
        [join [lrange [split [project_file netlist/komdelay_8n.spice] \n] 1 end] \n]]
} -result {{* komdelay schematic test} 1}

test schematic-netlist-missing "a schematic that does not exist fails" -body {
    puts "  netlisting a schematic that does not exist"
    flush stdout
    komdelay::schematic::netlist [file join $folder nothing.sch] [file join $folder nothing.spice] \
        [file join $folder xschem_nothing] "* nothing"
} -returnCodes error -match glob -result "schematic: *[file join $folder nothing.sch]*"

cleanupTests
