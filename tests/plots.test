# Datasheet plot tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $project build tests plots]
set fixtures [file join $project tests fixtures datasheet]
set plots {vdd temperature ictrl prediction}
file delete -force $folder
file mkdir $folder

# Run the plot script and return its exit status, its output and its last line on stderr
proc plots_run {out args} {
    set python [komdelay::tools::find python3]
    if {$python eq ""} {
        error "python3 is not on the path"
    }
    set errors [file join $::folder stderr.txt]
    set status 0
    set output ""
    if {[catch {exec $python [file join $::project doc plots.py] --out $out {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "none"}]
    }
    set channel [open $errors r]
    set last [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    puts "  plots.py into [file tail $out]: $last"
    flush stdout
    return [list $status $output [string map [list $::folder FOLDER] $last]]
}

# Read a file whole, as bytes
proc bytes_of {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Copy a fixture into the test folder, replacing one piece of text
proc broken_copy {name from to} {
    set target [file join $::folder broken $name]
    file mkdir [file dirname $target]
    set text [bytes_of [file join $::fixtures $name]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "'$from' is not in $name"
    }
    set channel [open $target wb]
    puts -nonewline $channel $changed
    close $channel
    return $target
}

# PNG files written into a folder, by plot
proc written {out} {
    lmap name $::plots {
        set path [file join $out datasheet_$name.png]
        expr {[file exists $path] && [string range [bytes_of $path] 1 3] eq "PNG" && [file size $path] < 61440}
    }
}

puts "datasheet plots: the fixtures"

test plots-fixtures "the fixtures give every plot, each a PNG under 60 kB" -body {
    lassign [plots_run [file join $folder first]] status output last
    list $status [written [file join $folder first]] $last
} -result {0 {1 1 1 1} {plots: wrote FOLDER/first/datasheet_prediction.png}}

test plots-repeat "a second run gives the same bytes" -body {
    lassign [plots_run [file join $folder second]] status
    set same [lmap name $plots {
        expr {[bytes_of [file join $folder first datasheet_$name.png]] eq [bytes_of [file join $folder second datasheet_$name.png]]}
    }]
    list $status $same
} -result {0 {1 1 1 1}}

# By hand from the fixtures: spec/supply/tt.txt holds td_rise_180_ns = 7.7230530000e+00,
# silicon.txt gives 7.660 ns rising at 85 C at fs, and prediction.txt's row
# "tt 16.9uA rise" has ICTRL 17.089 uA, 6.359 ns predicted and 6.343 ns simulated.
test plots-figures-hand "the parsed figures match the fixtures read by hand" -body {
    lassign [plots_run [file join $folder figures] --figures] status output
    set lines [split $output \n]
    list $status [lindex $lines 0] [lsearch -exact $lines supply,tt,rise,1.8,7.723053] \
        [expr {[lsearch -exact $lines silicon,fs,rise,85.0,7.66] > 0}] \
        [expr {[lsearch -exact $lines simulated,tt,rise,17.089,6.343] > 0}] \
        [expr {[lsearch -exact $lines predicted,tt,rise,17.089,6.359] > 0}] [llength $lines]
} -result {0 source,corner,edge,x,ns 2 1 1 1 381}

puts "datasheet plots: inputs that must fail"

test plots-missing "a missing input fails with one line and writes no plot" -body {
    set out [file join $folder missing]
    lassign [plots_run $out --prediction [file join $folder none.txt] --run test] status output last
    list $status $last [file exists $out]
} -result {1 {plots: cannot read FOLDER/none.txt: No such file or directory} 0}

test plots-garbled "a garbled delay fails with one line and writes no plot" -body {
    set out [file join $folder garbled]
    set path [broken_copy prediction.txt "  6.359    6.343    +0.2" "  6.359    6.3x3    +0.2"]
    lassign [plots_run $out --prediction $path --run test] status output last
    list $status $last [file exists $out]
} -result {1 {plots: FOLDER/broken/prediction.txt: tt 16.9uA rise simulation is not a number: '6.3x3'} 0}

test plots-incomplete "a table without one corner fails" -body {
    set path [broken_copy silicon.txt "\nfs " "\nfs_gone "]
    lassign [plots_run [file join $folder incomplete] --silicon $path --run test] status output last
    list $status $last
} -result {1 {plots: FOLDER/broken/silicon.txt: no row at fs}}

test plots-zero "a zero delay fails instead of being plotted" -body {
    foreach name [glob -directory [file join $fixtures spec temperature] *.txt] {
        file mkdir [file join $folder broken spec temperature]
        file copy -force $name [file join $folder broken spec temperature]
    }
    broken_copy spec/supply/tt.txt "td_fall_198_ns = 7.8552160000e+00" "td_fall_198_ns = 0"
    foreach name [glob -directory [file join $fixtures spec supply] *.txt] {
        if {[file tail $name] ne "tt.txt"} {
            file copy -force $name [file join $folder broken spec supply]
        }
    }
    lassign [plots_run [file join $folder zero] --spec [file join $folder broken spec] --run test] status output last
    list $status $last
} -result {1 {plots: FOLDER/broken/spec/supply/tt.txt: td_fall_198_ns is not a positive number: '0'}}

test plots-unnamed-run "inputs other than the fixtures must name their run" -body {
    lassign [plots_run [file join $folder unnamed] --silicon [file join $fixtures silicon.txt]] status output last
    list $status $last
} -result {1 {plots: name the run and commit of other inputs with --run}}

cleanupTests
