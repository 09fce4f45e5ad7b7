# Verilog view of komdelay_8n

package require json
package require csv

set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project sizer]
package require komdelay

namespace eval ::views {
    variable edges {rise B1_rise_corners fall B1_fall_corners}
    variable header row,where,value,unit,netlist
}

# Fail with one line
proc ::views::fail {text} {
    throw {KOMDELAY VIEWS} "verilog view: $text"
}

# Path as the project names it
proc ::views::shown {path} {
    set path [file normalize $path]
    set root $::project/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Read one text file or fail
proc ::views::text {path what} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $what [shown $path]; run the sign-off first"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Value under a key path of a parsed report
proc ::views::field {report path keys} {
    if {[catch {dict exists $report {*}$keys} found] || !$found} {
        fail "[shown $path] holds no [join $keys .]"
    }
    return [dict get $report {*}$keys]
}

# Run, items and worst figures of one report
proc ::views::report {path} {
    variable edges
    set text [text $path "signoff's report"]
    if {![json::validate $text] || [catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "[shown $path] is not signoff's JSON report"
    }
    if {[field $report $path name] ne "komdelay"} {
        fail "[shown $path] is the report of '[dict get $report name]', not of komdelay"
    }
    if {"spec" in [field $report $path not_run]} {
        fail "[shown $path] is of a run that left out the spec check (SIGNOFF [field $report $path verdict]), so it holds no delays"
    }
    set result [dict create \
        version [field $report $path version] \
        verdict [field $report $path verdict] \
        gds [string range [field $report $path {inputs build/gds/komdelay_8n.gds}] 0 11]]

    # find the schematic-reference item of each row
    set items [field $report $path {checks spec items}]
    foreach {edge row} $edges {
        set name $row/schematic
        set item ""
        foreach entry $items {
            if {![catch {dict get $entry name} found] && $found eq $name} {
                set item $entry
            }
        }
        if {$item eq ""} {
            fail "[shown $path] holds no item $name"
        }
        if {[dict get $item status] ne "pass"} {
            fail "[shown $path]: item $name did not pass ([dict get $item status])"
        }
        if {![regexp {^(\S+) ns .* at (\S+); (\d+) values from (\S+) to (\S+)$} [dict get $item text] \
                -> worst where count least greatest]} {
            fail "[shown $path]: cannot read the text of item $name: '[dict get $item text]'"
        }
        set figure [field $report $path [list figures spec.$row.schematic]]
        if {![komdelay::sizes::finite $figure] || $figure != $worst} {
            fail "[shown $path]: figure spec.$row.schematic '$figure' is not the item's $worst"
        }
        dict set result $edge [dict create row $row worst $worst where $where count $count \
            least $least greatest $greatest]
    }
    return $result
}

# Every corner's figure of both rows from signoff's values.csv
proc ::views::figures {path run corner_names} {
    variable edges
    variable header
    set lines [split [string trim [text $path "signoff's figures"]] \n]
    if {[lindex $lines 0] ne $header} {
        fail "[shown $path] does not start with signoff's header line"
    }
    set rows [dict create]
    foreach {edge row} $edges {
        dict set rows $row $edge
    }

    # take the schematic-reference rows of both edges
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "[shown $path]: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $rows $row] || $netlist ne "schematic"} {
            continue
        }
        set edge [dict get $rows $row]
        if {$where ni $corner_names} {
            fail "[shown $path] holds $row at '$where', which is not a locked corner"
        }
        if {$unit ne "ns"} {
            fail "[shown $path]: $row at $where is in '$unit', not ns"
        }
        if {![komdelay::sizes::finite $value] || [format %.3f $value] <= 0} {
            fail "[shown $path]: $row at $where is not a positive delay: '$value'"
        }
        if {[dict exists $result $edge $where]} {
            fail "[shown $path] holds $row at $where twice"
        }
        dict set result $edge $where $value
    }

    # every locked corner, and the report's own worst and range
    foreach {edge row} $edges {
        foreach name $corner_names {
            if {![dict exists $result $edge $name]} {
                fail "[shown $path] holds no $row figure at $name"
            }
        }
        set values [dict values [dict get $result $edge]]
        set item [dict get $run $edge]
        set worst [dict get $item worst]
        set where [dict get $item where]
        if {[dict get $item count] != [llength $values] || [dict get $result $edge $where] != $worst \
                || [format %.5g [tcl::mathfunc::min {*}$values]] != [dict get $item least] \
                || [format %.5g [tcl::mathfunc::max {*}$values]] != [dict get $item greatest]} {
            fail "[shown $path] is not of the report's run: its $row figures do not give $worst ns at $where,\
                [dict get $item count] values from [dict get $item least] to [dict get $item greatest]"
        }
    }
    return $result
}

# Project commit at generation
proc ::views::commit {} {
    if {[catch {exec git -C $::project rev-parse --short HEAD 2>@1} commit]} {
        return "no commit (not a git work tree)"
    }
    return "commit $commit"
}

# Text of the model
proc ::views::verilog {report_path run delays corner_names} {
    set lines [list \
        "// Generated by 'tclsh views/verilog.tcl' from [shown $report_path], do not edit" \
        "// komdelay_8n behavioural model" \
        "//" \
        "// Signoff [dict get $run version] wrote the report (SIGNOFF [dict get $run verdict], GDS sha256\
            [dict get $run gds]...), and the model was generated at [commit]." \
        "// The delays are the figures of the items B1_rise_corners/schematic and B1_fall_corners/schematic," \
        "// which simulate the extracted element with the reference's schematic netlist, because komdelay_bias" \
        "// has no layout yet. They hold with 50 fF on each output and the element fed by komdelay_bias." \
        "// IREF, VDD and VSS have no function in the model." \
        "" \
        "`timescale 1ns / 1ps" \
        "" \
        "module komdelay_8n (CLK, OUT, OUTB, IREF, PD, VDD, VSS);" \
        "    input CLK;" \
        "    output OUT;" \
        "    output OUTB;" \
        "    input IREF;" \
        "    input PD;" \
        "    input VDD;" \
        "    input VSS;" \
        "" \
        "    // locked corner" \
        "    parameter CORNER = \"tt\";" \
        "" \
        "    // delays by corner, ns"]
    foreach name $corner_names {
        foreach edge {rise fall} {
            lappend lines [format "    parameter real TD_%s_%s = %.3f;" [string toupper $edge] [string toupper $name] \
                [dict get $delays $edge $name]]
        }
    }
    lappend lines "" "    // clock rules, ns" \
        "    parameter real MIN_PHASE = 14.0;" \
        "    parameter real PD_SETUP = 20.0;" ""
    foreach edge {rise fall} {
        set name [string toupper $edge]
        lappend lines "    localparam real TD_$name ="
        foreach corner $corner_names {
            lappend lines "        CORNER == \"$corner\" ? TD_${name}_[string toupper $corner] :"
        }
        lappend lines "        -1.0;"
    }
    lappend lines [string trimright $::views::body]
    return [join $lines \n]\n
}

set ::views::body {
    // edge bookkeeping, set before time 0
    reg level = 1'bx;
    reg [32:0] arrival;
    integer launched = 0;
    integer applied = 0;
    integer cancelled = 0;
    real last_edge = -1.0e9;
    reg clk_last = 1'bx;
    reg pd_last = 1'bx;

    assign OUT = level;
    assign OUTB = ~level;

    // Stop on a corner that is not locked, because its delays would be negative.
    initial begin
        if (TD_RISE < 0.0 || TD_FALL < 0.0) begin
            $display("%m: CORNER \"%0s\" is not a locked corner", CORNER);
            $finish;
        end
    end

    // The delays are transport delays, so every edge of a clock whose phases are
    // longer than the delay comes out, and a phase shorter than the delay still
    // comes out as a pulse of about its own width. The element needs phases of
    // MIN_PHASE or more, and after a shorter one its next edge comes early, by
    // 4.4 ns after a 12 ns high phase at ss_hot, which the model only warns of.
    // An edge that overtakes the one before it (a phase shorter than the
    // difference of the two delays) drops that edge, so the glitch is swallowed.

    // launch each edge while powered
    always @(CLK) begin
        if (PD === 1'b0) begin
            launched = launched + 1;
            arrival <= #((CLK === 1'b1) ? TD_RISE : TD_FALL) {CLK, launched[31:0]};
        end
    end

    // apply the newest edge not cancelled
    always @(arrival) begin
        if (arrival[31:0] > applied && arrival[31:0] > cancelled) begin
            applied = arrival[31:0];
            level = arrival[32];
        end
    end

    // An edge in flight when PD rises, or arriving while PD is high, comes out one
    // delay after PD falls, as the element's node discharges only with the mirror on.
    always @(PD) begin
        if (PD === 1'b0) begin
            if (CLK !== level) begin
                launched = launched + 1;
                arrival <= #((CLK === 1'b1) ? TD_RISE : TD_FALL) {CLK, launched[31:0]};
            end
        end else begin
            cancelled = launched;
            if (PD !== 1'b1)
                level = 1'bx;
        end
    end

    // Warn only on edges between known levels, so the start-up from x is quiet.
    always @(CLK) begin
        if ((clk_last === 1'b0 || clk_last === 1'b1) && (CLK === 1'b0 || CLK === 1'b1)) begin
            if (PD === 1'b0 && $realtime - last_edge < MIN_PHASE)
                $display("%m: warning: CLK phase of %0.3f ns at %0.3f ns is shorter than %0.1f ns",
                    $realtime - last_edge, $realtime, MIN_PHASE);
            if (PD === 1'b1)
                $display("%m: warning: CLK edge at %0.3f ns while PD is high", $realtime);
            last_edge = $realtime;
        end
        clk_last = CLK;
    end
    always @(PD) begin
        if (pd_last === 1'b0 && PD === 1'b1 && $realtime - last_edge < PD_SETUP)
            $display("%m: warning: PD rises %0.3f ns after a CLK edge, less than %0.1f ns",
                $realtime - last_edge, PD_SETUP);
        pd_last = PD;
    end
endmodule
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set settings [dict create \
            -report [file join $project build signoff komdelay report.json] \
            -values "" \
            -limits [file join $project signoff komdelay.limits.toml] \
            -output [file join $project views komdelay_8n.v]]
        if {[llength $argv] % 2 != 0} {
            ::views::fail "options come in pairs: '$argv'"
        }
        foreach {key value} $argv {
            if {![dict exists $settings $key]} {
                ::views::fail "unknown option $key"
            }
            dict set settings $key $value
        }
        set report_path [dict get $settings -report]
        set values_path [dict get $settings -values]
        if {$values_path eq ""} {
            set values_path [file join [file dirname $report_path] spec values.csv]
        }

        # read every input before writing
        if {[catch {komdelay::corners::read [dict get $settings -limits]} corners]} {
            ::views::fail [regsub {^corners: } $corners ""]
        }
        set names [dict keys $corners]
        set run [::views::report $report_path]
        set delays [::views::figures $values_path $run $names]
        set text [::views::verilog $report_path $run $delays $names]

        # write through a temporary file
        set output [dict get $settings -output]
        file mkdir [file dirname $output]
        set channel [open $output.new w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $output.new $output
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "KOMDELAY"} {
            puts stderr $message
        } else {
            puts stderr "verilog view: [lindex [split $message \n] 0]"
        }
        exit 1
    }

    # report what was written
    puts "verilog view: [::views::shown $report_path], SIGNOFF [dict get $run verdict], [llength $names] corners"
    foreach edge {rise fall} {
        puts [format "verilog view: %s %.3f ns at tt, %.3f to %.3f ns" $edge [dict get $delays $edge tt] \
            [tcl::mathfunc::min {*}[dict values [dict get $delays $edge]]] \
            [tcl::mathfunc::max {*}[dict values [dict get $delays $edge]]]]
    }
    puts "verilog view: wrote [::views::shown $output]"
}
