# Missing tool and kit tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set tools_folder [file join $::project build tests tools]
file delete -force $tools_folder
file mkdir $tools_folder

# Make a search path that holds every tool the Makefile asks for but one
proc path_without {missing} {
    set folder [file join $::tools_folder without_$missing]
    if {[file isdirectory $folder]} {
        return $folder
    }
    file mkdir $folder
    foreach name {xschem magic ngspice tclsh signoff rsync python3} {
        if {$name eq $missing} {
            continue
        }
        set target [komdelay::tools::find $name]
        if {$target eq ""} {
            error "$name is not on the path of the test run"
        }
        file link -symbolic [file join $folder $name] $target
    }
    return $folder
}

# Run make on the project with one search path and kit, and return its status and output
proc run_make {path kit args} {
    set make [komdelay::tools::find make]
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PATH=$path PDK_ROOT=$kit \
        $make --no-print-directory -C $::project {*}$args]
    puts "  running make $args with PATH=[file tail $path] PDK_ROOT=$kit"
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [string trim $output]]
}

# Times and sizes of every committed file
proc committed_state {} {
    set state {}
    foreach name [split [exec git -C $::project ls-files] \n] {
        set path [file join $::project $name]
        if {[file exists $path]} {
            lappend state $name [file mtime $path] [file size $path]
        }
    }
    return $state
}

set kit $::env(PDK_ROOT)
set nokit [file join $tools_folder nokit]
set before [committed_state]

foreach {name goal missing} {
    make-no-xschem {} xschem
    make-netlist-no-xschem netlist xschem
    make-layout-no-magic layout magic
    make-test-no-ngspice test ngspice
    make-test-no-tclsh test tclsh
    make-test-no-python3 test python3
    make-plots-no-python3 plots python3
} {
    test $name "make $goal without $missing stops with one line that names it" -body {
        lassign [run_make [path_without $missing] $kit {*}$goal] status output
        list $status [regexp "^Makefile:\[0-9\]+: \\*\\*\\* $missing is not on the path\\.  Stop\\.\$" $output]
    } -result {1 1}
}

foreach goal {{} layout test} {
    test make-[expr {$goal eq "" ? "all" : $goal}]-no-kit "make $goal with no kit under PDK_ROOT stops with one line that names the kit" -body {
        lassign [run_make [path_without none] $nokit {*}$goal] status output
        list $status [regexp {^Makefile:[0-9]+: \*\*\* no sky130A under PDK_ROOT \(.*/nokit\)\.  Stop\.$} $output]
    } -result {1 1}
}

test make-all-present "with every tool and the kit, the checks let make -n through" -body {
    set path [path_without none]
    lmap goal {netlist layout test} {lindex [run_make $path $kit -n $goal] 0}
} -result {0 0 0}

test make-unchanged "no committed file changed in any of the runs above" -body {
    expr {[committed_state] eq $before}
} -result 1

test tools-options "options merge over the defaults, and an odd or unknown one fails" -body {
    list [komdelay::tools::options who {-a 1 -b 2} {-b 3}] \
        [catch {komdelay::tools::options who {-a 1} {-a}} message] $message \
        [catch {komdelay::tools::options who {-a 1} {-c 2}} message] $message
} -result {{-a 1 -b 3} 1 {who: option '-a' has no value} 1 {who: unknown option '-c'}}

cleanupTests
