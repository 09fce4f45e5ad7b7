# Bisection sizing cost

# Usage: tclsh studies/bisection.tcl
# Finds the ICTRL that gives the engine's delay at tt by plain bisection on
# the transient delay bench, with the committed sizes and the wiring of the
# sizes file on Q and QB, and prints the run count and wall time. The target
# is the engine's delay less the layout offset, because the engine adds that
# offset to every simulated delay.
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

set tolerance 0.1
set most_runs 30

if {[catch {
    set started [clock milliseconds]
    set sizes_path [file join $project sizes komdelay_8n.tcl]
    set state [komdelay::engine::state $sizes_path]
    set inputs [komdelay::engine::inputs [file join $project sizes komdelay_8n.inputs.tcl]]
    set target [expr {[dict get $state target_delay_ns] - [dict get $state extracted_offset_ns]}]
    set low [expr {[dict get $inputs budgets ictrl_least] * 1e-6}]
    set high [expr {[dict get $inputs budgets ictrl_most] * 1e-6}]

    # write the cell with the wiring
    set folder [file join $project build studies bisection]
    file delete -force $folder
    file mkdir $folder
    set cell_path [komdelay::fit::write_cell [file join $folder cell.spice] \
        [file join $project netlist komdelay_8n.spice] [dict get $state wiring]]
    set corners [komdelay::corners::read [file join $project signoff komdelay.limits.toml]]
    set header [komdelay::corners::header [dict get $corners tt]]

    # halve the current range on a log scale until the delay lands
    puts [format "bisection: target %.4f ns at tt, within %.2f ns, between %.3g and %.3g A" $target $tolerance $low $high]
    set runs 0
    while 1 {
        if {$runs >= $most_runs} {
            error "no current within $tolerance ns of the target after $runs runs"
        }
        set current [expr {sqrt($low * $high)}]
        incr runs
        set deck [join [list "* komdelay bisection, run $runs" $header ".include $cell_path" \
            [komdelay::stimulus::bench [file join $project benches element delay.sp] [format %.6g $current]]] \n]
        set figures [komdelay::jobs::run [list [list run_$runs [file join $folder run_$runs] $deck]] \
            -jobs 1 -result figures -who bisection]
        set picked [komdelay::ngspice::pick [dict get $figures run_$runs] {td_rise_ns td_fall_ns}]
        set delay [expr {0.5 * ([dict get $picked td_rise_ns] + [dict get $picked td_fall_ns])}]
        puts [format "bisection: run %d, ICTRL %.4f uA, delay %.4f ns" $runs [expr {$current * 1e6}] $delay]
        if {abs($delay - $target) <= $tolerance} {
            break
        }
        if {$delay > $target} {
            set low $current
        } else {
            set high $current
        }
    }
    puts [format "bisection: %d ngspice runs, %.1f s, ICTRL %.4f uA, delay %.4f ns with the offset %.4f ns" $runs \
        [expr {([clock milliseconds] - $started) / 1000.0}] [expr {$current * 1e6}] $delay \
        [expr {$delay + [dict get $state extracted_offset_ns]}]]
} message]} {
    puts stderr "bisection: $message"
    exit 1
}
