# Test runner tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the runner on a folder of cases and return its exit status and output
proc run_runner {folder} {
    set status [catch {exec [info nameofexecutable] [file join $::project tests all.tcl] $folder 2>@1} output]
    return [list $status $output]
}

test runner-reasons "each failure's reason is printed, listed misses do not fail, and the exit is non-zero" -body {
    lassign [run_runner [file join $::project tests cases runner]] status output
    list $status \
        [regexp -line {^failed: cases.test case-error: ngspice: ngspice is not on the path$} $output] \
        [regexp -line {^failed: cases.test case-result: result was '4', expected '5'$} $output] \
        [regexp -line {^listed miss: case-listed \(a wrong result kept in to show the listing\)$} $output] \
        [regexp -line {^1 passed, 2 failed$} $output]
} -result {1 1 1 1 1}

test runner-empty "a folder with no test file fails" -body {
    set folder [file join $::project build tests runner_empty]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder misses.txt] w]
    close $channel
    lassign [run_runner $folder] status output
    list $status [regexp -line {^0 passed, 1 failed$} $output]
} -result {1 1}

test runner-no-misses "a folder without a misses file fails" -body {
    set folder [file join $::project build tests runner_no_misses]
    file delete -force $folder
    file mkdir $folder
    lassign [run_runner $folder] status output
    list $status [regexp -line {^cannot read .*misses\.txt$} $output]
} -result {1 1}

cleanupTests
