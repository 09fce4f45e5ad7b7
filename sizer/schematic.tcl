# Sized schematic

namespace eval ::komdelay::schematic {
    variable rcfile xschem/xschemrc
}

# Fill a template schematic with the sizes of its devices
#
# Every kit device of the template holds @L@, @W@ and @nf@ in place of its
# size. A device with no size, a size for no device and a placeholder left
# over each fail.
proc ::komdelay::schematic::fill {template sizes header} {
    if {![file readable $template]} {
        error "schematic: cannot read $template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set devices [dict get $sizes devices]
    set used {}
    set result {}
    set position 0
    set pattern {(?n)^C \{sky130_fd_pr/[^\}]*\} [^\{]*\{name=(\w+)$}
    while {[regexp -start $position -indices $pattern $text match name]} {
        lassign $match start end
        set device [string range $text {*}$name]
        set close [string first "\n\}" $text $end]
        if {$close < 0} {
            error "schematic: $template: device $device has no closing brace"
        }
        set block [string range $text $start $close]
        if {![dict exists $devices $device]} {
            error "schematic: $template: device $device has no size in [dict get $sizes path]"
        }
        if {$device in $used} {
            error "schematic: $template: device $device is drawn twice"
        }
        lappend used $device
        set size [dict merge {nf 1} [dict get $devices $device]]
        foreach key {L W nf} {
            if {[regsub -all -line "^$key=@$key@\$" $block "$key=[dict get $size $key]" block] != 1} {
                error "schematic: $template: device $device has no single $key=@$key@ line"
            }
        }
        append result [string range $text $position [expr {$start - 1}]] $block
        set position [expr {$close + 1}]
    }
    append result [string range $text $position end]

    foreach device [dict keys $devices] {
        if {$device ni $used} {
            error "schematic: [dict get $sizes path]: device $device has a size but is not in $template"
        }
    }
    if {[regexp {@(L|W|nf)@} $result]} {
        error "schematic: $template has a placeholder outside a kit device"
    }
    return "$header\n$result"
}

# Netlist a schematic with xschem in batch mode
#
# xschem writes into a folder of its own, and the netlist is renamed into
# place only when it is whole, with the generator named in its first line.
proc ::komdelay::schematic::netlist {schematic output folder header} {
    variable rcfile
    komdelay::tools::require schematic xschem
    set root [komdelay::extract::path ""]
    set name [file tail $output]
    file delete -force $folder
    file mkdir $folder
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set status [catch {
        exec -ignorestderr xschem -n -s -q -x --rcfile [file join $root $rcfile] \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $folder -N $name $schematic 2>@1
    } message]
    set written [file join $folder $name]
    if {$status != 0 || ![file readable $written]} {
        error "schematic: xschem did not netlist $schematic: [string trim $message]"
    }
    set channel [open $written r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {![string match {\*\* sch_path: *} [lindex $lines 0]]} {
        error "schematic: xschem wrote an unexpected first line in $written"
    }
    if {[regexp -nocase {(?n)^\.subckt\s} $text] == 0 || [regexp -nocase {(?n)^\.ends} $text] == 0} {
        error "schematic: $written holds no subcircuit"
    }
    write $output [join [concat [list $header] [lrange $lines 1 end]] \n]
}

# Write a file whole, through a temporary beside it
proc ::komdelay::schematic::write {path text} {
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}
