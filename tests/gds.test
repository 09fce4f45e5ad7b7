# GDS date stamp tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project layout lib build.tcl]

set folder [file join $::project build tests gds]
file delete -force $folder
file mkdir $folder

# Write the small cases: a library with one structure, the same cut short, without ENDLIB, and text
proc record {type kind data} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $kind $data]
}
set date [binary format S12 {126 12 21 22 0 0 126 12 21 22 0 0}]
set library [join [list [record 0 2 [binary format S 600]] [record 1 2 $date] [record 2 6 "LIB\0"] \
    [record 3 5 [binary format W2 {0 0}]] [record 5 2 $date] [record 6 6 "TOP\0"] [record 7 0 ""] \
    [record 4 0 ""]] ""]
foreach {name data} [list small.gds $library truncated.gds [string range $library 0 end-10] \
        no_endlib.gds [string range $library 0 end-4] text.gds "not a GDS file\n"] {
    set channel [open [file join $folder case_$name] w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $data
    close $channel
}

# Copy a case into the run folder, stamp it, and return its bytes
proc stamp_copy {name} {
    set path [file join $::folder $name]
    file copy -force [file join $::folder case_$name] $path
    komlayout::fix_gds_dates $path
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    return $data
}

test gds-dates-fixed "both dates of BGNLIB and BGNSTR become 1 January 1970 and nothing else changes" -body {
    set data [stamp_copy small.gds]
    set original [file size [file join $::folder case_small.gds]]
    binary scan $data @10S12 library
    binary scan $data @[expr {6 + 28 + 8 + 20 + 4}]S12 structure
    list [string length $data] $original $library $structure
} -result {106 106 {70 1 1 0 0 0 70 1 1 0 0 0} {70 1 1 0 0 0 70 1 1 0 0 0}}

test gds-dates-repeat "stamping twice gives the same bytes as stamping once" -body {
    set once [stamp_copy small.gds]
    komlayout::fix_gds_dates [file join $::folder small.gds]
    set channel [open [file join $::folder small.gds] r]
    fconfigure $channel -translation binary
    set twice [read $channel]
    close $channel
    expr {$once eq $twice}
} -result 1

test gds-truncated "a file cut inside a record fails" -body {
    stamp_copy truncated.gds
} -returnCodes error -match glob -result {*truncated.gds: no GDS record can be read at byte *}

test gds-no-endlib "a file without ENDLIB fails" -body {
    stamp_copy no_endlib.gds
} -returnCodes error -match glob -result {*no_endlib.gds: no ENDLIB record or no date after * records}

test gds-text "a text file fails" -body {
    stamp_copy text.gds
} -returnCodes error -match glob -result {*text.gds: *}

test gds-missing "a missing file fails" -body {
    komlayout::fix_gds_dates [file join $::folder absent.gds]
} -returnCodes error -match glob -result {couldn't open *absent.gds*}

cleanupTests
