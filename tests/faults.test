# Planted fault patch tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set patches [lsort [glob -directory [file join $project tests faults] *.patch]]

test faults-listed "every patch in tests/faults has a fault entry in the configuration" -body {
    set configuration [project_file signoff/komdelay.toml]
    lmap path $patches {
        set name tests/faults/[file tail $path]
        expr {[string first "patch = \"$name\"" $configuration] >= 0 ? [continue] : $name}
    }
} -result {}

foreach path $patches {
    set name [file rootname [file tail $path]]
    test faults-$name-applies "the $name patch says that it is a deliberate test bug and applies to the tree" -body {
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        puts "  dry run of $name"
        set status [catch {exec patch --dry-run -s -p1 -d $project -i $path 2>@1} output]
        list [string match "Deliberate test bug*" $first] $status
    } -result {1 0}
}

cleanupTests
