# Standby and wakeup bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set bench_cases [file join $project tests cases benches]

# Read a test case
proc case_file {name} {
    set channel [open [file join $::bench_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a bench text on the reference and the element at one corner and return its log
proc run_bench {name corner text} {
    set folder [file join $::project build tests benches-$name-$corner]
    file delete -force $folder
    set includes {}
    foreach cell {komdelay_bias komdelay_8n} {
        set path [file join $::project netlist $cell.spice]
        if {![file readable $path]} {
            error "no netlist $path"
        }
        lappend includes ".include $path"
    }
    set deck [join [list [komdelay::corners::header [dict get $::corners $corner]] {*}$includes $text] \n]
    puts "  running $name at $corner in [file tail $folder]"
    flush stdout
    return [komdelay::ngspice::run $folder $deck]
}

# Apply text replacements, failing if one of them finds nothing
proc replace_all {text map} {
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "'$from' is not in the text"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Take a "let NAME = N" count from a deck
proc deck_count {text name} {
    if {![regexp "(?n)^let $name = (\[0-9\]+)\$" $text -> value]} {
        error "no 'let $name' in the deck"
    }
    return $value
}

# Recount t_wake from the printed delays of a wakeup log
#
# The output edge of each delay is placed at the clock's half-supply
# crossing, 50 ps after the pulse corner, plus the delay.
proc recount_wake {log cycles averaged} {
    set delays [dict create rise {} fall {}]
    foreach line [split $log \n] {
        if {![regexp {^\s*(rise|fall)_([0-9]+)_ns\s*=\s*(.*?)\s*$} $line -> edge number value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "garbled delay line '$line'"
        }
        set number [scan $number %d]
        if {[dict exists $delays $edge $number]} {
            error "${edge} delay $number is printed twice"
        }
        dict set delays $edge $number $value
    }
    foreach edge {rise fall} {
        for {set number 1} {$number <= $cycles} {incr number} {
            if {![dict exists $delays $edge $number]} {
                error "no ${edge}_[format %02d $number]_ns in the log"
            }
        }
        if {[dict size [dict get $delays $edge]] != $cycles} {
            error "[dict size [dict get $delays $edge]] $edge delays in the log, not $cycles"
        }
    }

    # settled delay of each direction
    set settled [dict create]
    foreach edge {rise fall} {
        set sum 0.0
        for {set number [expr {$cycles - $averaged + 1}]} {$number <= $cycles} {incr number} {
            set sum [expr {$sum + [dict get $delays $edge $number]}]
        }
        dict set settled $edge [expr {$sum / $averaged}]
    }

    # walk the edges in time order
    set wake [expr {20.05 + [dict get $delays rise 1]}]
    set late none
    for {set number 1} {$number <= $cycles} {incr number} {
        foreach edge {rise fall} crossing {20.05 40.05} {
            set delay [dict get $delays $edge $number]
            set target [dict get $settled $edge]
            if {abs($delay - $target) > 0.02 * $target} {
                set wake [expr {$crossing + 40.0 * ($number - 1) + $delay}]
                set late ${edge}_[format %02d $number]
            }
        }
    }
    return [dict create t_wake_ns $wake late $late rise_settled_ns [dict get $settled rise] fall_settled_ns [dict get $settled fall]]
}

# Synthetic wakeup run: the bench's control block on PWL sources
#
# Every rise delay is 8.0 ns and every fall delay 8.2 ns, except the first
# three cycles, which are 30 % long as after a wake-up. changes holds an
# edge, a cycle and a factor for each delay that differs. With drop, the
# output edge of that edge and cycle is left out.
proc synthetic_wakeup {name changes {drop {}}} {
    set bench [project_file benches/wakeup.sp]
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $bench -> control]} {
        error "no control block in benches/wakeup.sp"
    }
    set cycles [deck_count $bench cycles]
    set points [list "0 0"]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        foreach edge {rise fall} crossing {20.05 40.05} usual {8.0 8.2} from {0 1.8} to {1.8 0} {
            set delay [expr {$cycle <= 3 ? 1.3 * $usual : $usual}]
            foreach {change_edge change_cycle factor} $changes {
                if {$change_edge eq $edge && $change_cycle == $cycle} {
                    set delay [expr {$factor * $usual}]
                }
            }
            if {$drop eq [list $edge $cycle]} {
                continue
            }
            set time [expr {$crossing + 40.0 * ($cycle - 1) + $delay}]
            lappend points [format "%.4fn %s %.4fn %s" [expr {$time - 0.05}] $from [expr {$time + 0.05}] $to]
        }
    }
    set deck [string map [list @OUT@ [join $points "\n+ "] @CONTROL@ $control] [case_file wakeup_circuit.sp]]
    set folder [file join $::project build tests benches-synthetic-$name]
    file delete -force $folder
    puts "  running the wakeup control block on synthetic delays ($name)"
    flush stdout
    return [komdelay::ngspice::run $folder $deck]
}

# Read t_wake_ns from a log
proc printed_wake {log} {
    return [dict get [komdelay::ngspice::pick [komdelay::ngspice::figures $log] t_wake_ns] t_wake_ns]
}

# Wakeup calculation on known delays
#
# Without a change the last delay outside 2 % is fall 3, whose output edge
# is at 40.05 + 80 + 1.3 * 8.2 = 130.71 ns.
foreach {name changes expected} {
    settled {} 130.71
    rise_long_2.1 {rise 12 1.021} 468.218
    rise_long_1.9 {rise 12 1.019} 130.71
    rise_short_2.1 {rise 12 0.979} 467.882
    fall_long_2.1 {fall 15 1.021} 608.4222
    fall_long_1.9 {fall 15 1.019} 130.71
    fall_short_2.1 {fall 15 0.979} 608.0778
} {
    test wakeup-synthetic-$name "t_wake on synthetic delays ($name) is $expected ns" -body {
        set log [synthetic_wakeup $name $changes]
        set wake [printed_wake $log]
        set recount [recount_wake $log [deck_count [project_file benches/wakeup.sp] cycles] [deck_count [project_file benches/wakeup.sp] averaged]]
        puts "  t_wake_ns = $wake, recounted [format %.4f [dict get $recount t_wake_ns]] at [dict get $recount late]"
        list [expr {abs($wake - $expected) < 0.002}] [expr {abs([dict get $recount t_wake_ns] - $expected) < 0.002}]
    } -result {1 1}
}

test wakeup-synthetic-last-missing "a run whose last delay is missing fails and prints no t_wake_ns" -body {
    set cycles [deck_count [project_file benches/wakeup.sp] cycles]
    set status [catch {synthetic_wakeup last_missing {} [list fall $cycles]} message]
    set log [file join $project build tests benches-synthetic-last_missing run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    puts "  [lindex [split $message \n] 0]"
    list $status [regexp {t_wake_ns} $text] [regexp {delays are missing} $text]
} -result {1 0 1}

# A long delay just before the averaged cycles sets t_wake, and one in them fails the run
foreach {place offset result} {before 0 0 inside 1 1} {
    test wakeup-synthetic-late-$place "a rise delay 5 % long $place the averaged last cycles [expr {$result ? "fails the run" : "sets t_wake"}]" -body {
        set bench [project_file benches/wakeup.sp]
        set cycle [expr {[deck_count $bench cycles] - [deck_count $bench averaged] + $offset}]
        set status [catch {synthetic_wakeup late_$place [list rise $cycle 1.05]} message]
        if {$status} {
            puts "  [lindex [split $message \n] 0]"
            return $status
        }
        set wake [printed_wake $message]
        set expected [expr {20.05 + 40.0 * ($cycle - 1) + 1.05 * 8.0}]
        puts "  t_wake_ns = $wake at rise $cycle, expected [format %.4f $expected]"
        expr {abs($wake - $expected) < 0.002 ? 0 : "t_wake_ns $wake"}
    } -result $result
}

# Recount on logs written by hand
test wakeup-recount-good "the recount of a short log gives its t_wake by hand (fall 1 at 40.05 + 10.7 ns)" -body {
    set recount [recount_wake [case_file wakeup_good.txt] 3 2]
    list [format %.2f [dict get $recount t_wake_ns]] [dict get $recount late]
} -result {50.75 fall_01}

foreach {name pattern} {missing {no fall_02_ns} garbled {garbled delay line} twice {printed twice}} {
    test wakeup-recount-$name "a $name delay line fails the recount" -body {
        set status [catch {recount_wake [case_file wakeup_$name.txt] 3 2} message]
        list $status [regexp $pattern $message]
    } -result {1 1}
}

# Wakeup bench on the cells
test wakeup-cells-tt "the wakeup bench's t_wake at tt agrees with a recount of its printed delays" -body {
    set bench [project_file benches/wakeup.sp]
    set start [clock milliseconds]
    set log [run_bench wakeup tt $bench]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set wake [printed_wake $log]
    set recount [recount_wake $log [deck_count $bench cycles] [deck_count $bench averaged]]
    puts "  t_wake_ns = $wake in $seconds s, recounted [format %.4f [dict get $recount t_wake_ns]] at [dict get $recount late],\
        settled [format %.4f [dict get $recount rise_settled_ns]] / [format %.4f [dict get $recount fall_settled_ns]] ns"
    list [expr {abs($wake - [dict get $recount t_wake_ns]) < 0.005}] [expr {$wake > 0}]
} -result {1 1}

# Standby bench on the cells
test standby-cells-tt "istandby_na at tt is the larger of the low and high figures, and small" -body {
    set figures [komdelay::ngspice::pick [komdelay::ngspice::figures [run_bench standby tt [project_file benches/standby.sp]]] \
        {istandby_low_na istandby_high_na istandby_na out_low_v out_high_v}]
    dict with figures {}
    puts "  istandby_na = $istandby_na nA (low $istandby_low_na, high $istandby_high_na), OUT before PD $out_low_v / $out_high_v V"
    list [expr {$istandby_na == max($istandby_low_na, $istandby_high_na)}] \
        [expr {$istandby_na > 0 && $istandby_na < 50}] \
        [expr {$out_low_v < 0.18 && $out_high_v > 1.62}]
} -result {1 1 1}

# Larger figure in both orders, with an extra load in one transient
foreach {order resistor} {
    low {Rextra vdd 0 {1e8 + 1e15 * held_high}}
    high {Rextra vdd 0 {1e15 - (1e15 - 1e8) * held_high}}
} {
    test standby-larger-$order "istandby_na follows the $order figure when that one is larger" -body {
        set text [replace_all [project_file benches/standby.sp] [list "Coutb outb 0 50f\n" "Coutb outb 0 50f\n$resistor\n"]]
        set figures [komdelay::ngspice::pick [komdelay::ngspice::figures [run_bench standby_$order tt $text]] \
            {istandby_low_na istandby_high_na istandby_na}]
        dict with figures {}
        puts "  istandby_na = $istandby_na nA (low $istandby_low_na, high $istandby_high_na)"
        set other [expr {$order eq "low" ? "high" : "low"}]
        list [expr {$istandby_na == [set istandby_${order}_na]}] [expr {[set istandby_${order}_na] > [set istandby_${other}_na] + 10}]
    } -result {1 1}
}

test standby-window-later-tt "moving the standby window to 1 to 2 ms after PD changes istandby_na by less than 1 % at tt" -body {
    set text [project_file benches/standby.sp]
    set later [replace_all $text {200.1001u 2000.1001u 100.1001u 1000.1001u}]
    set bench [dict get [komdelay::ngspice::figures [run_bench standby_window tt $text]] istandby_na]
    set moved [dict get [komdelay::ngspice::figures [run_bench standby_window_later tt $later]] istandby_na]
    puts "  istandby_na = $bench nA, with the window at 1 to 2 ms $moved nA"
    expr {abs($moved - $bench) < 0.01 * $bench}
} -result 1

# Windows past the end of the run, where ngspice's avg gives zero or a shorter average
foreach {name window} {
    after_end {set window_from = 300e-6
set window_to = 400e-6}
    past_end {set window_from = 100.1001e-6
set window_to = 200.2e-6}
} {
    test standby-window-$name "a window that ends after the transient fails the run ($name)" -body {
        set text [replace_all [project_file benches/standby.sp] [list "set window_from = 100.1001e-6\nset window_to = 200.1001e-6" $window]]
        set status [catch {run_bench standby_$name tt $text} message]
        puts "  [lindex [split $message \n] 0]"
        set status
    } -result 1
}

foreach name {garbled missing} {
    test standby-figures-$name "a $name standby figure fails the reading" -body {
        catch {komdelay::ngspice::pick [komdelay::ngspice::figures [case_file standby_$name.txt]] \
            {istandby_low_na istandby_high_na istandby_na}}
    } -result 1
}

cleanupTests
