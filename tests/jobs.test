# Parallel run tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join $::project build tests jobs]
file delete -force $folder
file mkdir $folder

# Make one run of a case deck in its own folder under a test's folder
proc case_run {test name deck {volts 1}} {
    set text [string map [list VOLTS $volts] [project_file tests/cases/jobs/$deck.sp]]
    return [list $name [file join $::folder $test $name] $text]
}

# Run with KOMDELAY_JOBS set to a value, or unset for an empty one
proc with_jobs_variable {value script} {
    set saved [array get ::env KOMDELAY_JOBS]
    unset -nocomplain ::env(KOMDELAY_JOBS)
    if {$value ne ""} {
        set ::env(KOMDELAY_JOBS) $value
    }
    set status [catch {uplevel 1 $script} result options]
    unset -nocomplain ::env(KOMDELAY_JOBS)
    array set ::env $saved
    return -options $options $result
}

test jobs-logs "two runs give their logs by name" -body {
    set logs [komdelay::jobs::run [list [case_run logs one divider 1] [case_run logs two divider 2]] -jobs 2 -who "jobs test"]
    list [lsort [dict keys $logs]] [regexp {current_ma = 2\.0} [dict get $logs two]]
} -match glob -output "*" -result {{one two} 1}

test jobs-figures "three runs two at a time give their figures by name" -body {
    set figures [komdelay::jobs::run [list [case_run figures one divider 1] [case_run figures two divider 2] \
        [case_run figures three divider 3]] -jobs 2 -result figures -who "jobs test"]
    lmap name {one two three} {format %.3f [dict get $figures $name current_ma]}
} -match glob -output "*" -result {1.000 2.000 3.000}

test jobs-one-at-a-time "one run at a time starts each after the last has ended" -body {
    komdelay::jobs::run [list [case_run single one divider] [case_run single two divider]] -jobs 1 -who "jobs test"
    return
} -output "  jobs test: running one\n  jobs test: finished one, 1 of 2\n  jobs test: running two\n  jobs test: finished two, 2 of 2\n"

test jobs-two-at-a-time "two runs at a time start together" -body {
    komdelay::jobs::run [list [case_run double one divider] [case_run double two divider]] -jobs 2 -who "jobs test"
    return
} -match glob -output "  jobs test: running one\n  jobs test: running two\n*"

test jobs-first-failure "of two failed runs the first listed gives the error" -body {
    komdelay::jobs::run [list [case_run first_failure one missing_cell] [case_run first_failure two missing_cell]] -jobs 2
} -returnCodes error -match glob -output "*" -result {ngspice: run in */first_failure/one failed*}

test jobs-first-failure-swapped "with the runs swapped the other gives the error" -body {
    komdelay::jobs::run [list [case_run swapped two missing_cell] [case_run swapped one missing_cell]] -jobs 2
} -returnCodes error -match glob -output "*" -result {ngspice: run in */swapped/two failed*}

test jobs-stop "no run starts after one has failed" -body {
    set status [catch {
        komdelay::jobs::run [list [case_run stop one missing_cell] [case_run stop two divider]] -jobs 1
    } message]
    list $status [file exists [file join $folder stop one run.log]] [file exists [file join $folder stop two]]
} -output "  jobs: running one\n  jobs: one failed\n" -result {1 1 0}

test jobs-garbled-figure "a figure that is no number fails, with the log named" -body {
    komdelay::jobs::run [list [case_run garbled one garbled]] -result figures -who "jobs test"
} -returnCodes error -match glob -output "*" -result {jobs test: ngspice: figure garbled is not a number: '1.2x' in */garbled/one/run.log}

test jobs-default "two runs at a time without KOMDELAY_JOBS" -body {
    with_jobs_variable "" {komdelay::jobs::default_count}
} -result 2

test jobs-variable "KOMDELAY_JOBS sets the runs at a time" -body {
    with_jobs_variable 3 {komdelay::jobs::default_count}
} -result 3

test jobs-variable-garbled "a KOMDELAY_JOBS that is no number fails" -body {
    with_jobs_variable two {komdelay::jobs::run {}}
} -returnCodes error -result {jobs: KOMDELAY_JOBS must be a positive integer, got 'two'}

test jobs-variable-zero "a KOMDELAY_JOBS of 0 fails" -body {
    with_jobs_variable 0 {komdelay::jobs::run {}}
} -returnCodes error -result {jobs: KOMDELAY_JOBS must be a positive integer, got '0'}

test jobs-count-zero "a count of 0 fails" -body {
    komdelay::jobs::run {} -jobs 0
} -returnCodes error -result {jobs: the number of runs at a time must be a positive integer, got '0'}

test jobs-same-name "two runs with one name fail" -body {
    komdelay::jobs::run [list [case_run name one divider] [list one [file join $folder name other] deck]]
} -returnCodes error -result {jobs: two runs are named 'one'}

test jobs-same-folder "two runs in one folder fail" -body {
    komdelay::jobs::run [list [case_run folder one divider] [list two [file join $folder folder one] deck]]
} -returnCodes error -match glob -result {jobs: two runs use the folder */folder/one}

test jobs-malformed "a run that is not a name, folder and deck fails" -body {
    komdelay::jobs::run [list [list one [file join $folder malformed]]]
} -returnCodes error -match glob -result {jobs: a run is not {name folder deck}: *}

test jobs-result "a result other than logs or figures fails" -body {
    komdelay::jobs::run {} -result values
} -returnCodes error -result {jobs: -result must be logs or figures, got 'values'}

test jobs-option "an unknown option fails" -body {
    komdelay::jobs::run {} -count 2
} -returnCodes error -result {jobs: unknown option '-count'}

cleanupTests
