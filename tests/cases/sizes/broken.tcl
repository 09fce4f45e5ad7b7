# a file that stops on a command the safe interpreter does not have

set iref_ua 10.0
source other_sizes.tcl
