# Variant characterisation tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set bench [project_file tests/cases/char/bench.sp]

# Run a procedure and return its error message
proc char_error {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

puts "char: slowing the clock"

# By hand at a 40 ns half period: 39.9 ns high, 80 ns period, 20 + 4 x 40 = 180 ns,
# second rise 10 ns ahead at 10 + 2 x 40 = 90 ns, second fall at 10 + 3 x 40 = 130 ns,
# supply averaged from 20 + 2 x 40 = 100 ns to 180 ns
test char-slowed-hand "every time of the bench moves with the half period, by hand" -body {
    set text [komdelay::stimulus::slowed $bench 40]
    list [regexp -inline {pulse\([^)]*\)} $text] [regexp -inline {tran 10p \S+} $text] \
        [lsort -unique [regexp -all -inline {td=\S+} $text]] [regexp -inline {from=\S+ to=\S+} $text]
} -result {{{pulse(0 {vdd} 20n 100p 100p 39.9n 80n)}} {{tran 10p 180n}} {td=130n td=90n} {{from=100n to=180n}}}

test char-slowed-same "a 20 ns half period leaves the bench as it is" -body {
    expr {[komdelay::stimulus::slowed $bench 20] eq $bench}
} -result 1

test char-slowed-short "a half period under 20 ns, or one that is no number, fails" -body {
    list [char_error komdelay::stimulus::slowed $bench 19.9] [char_error komdelay::stimulus::slowed $bench long]
} -result {{stimulus: a half period of '19.9' ns is not 20 ns or longer} {stimulus: a half period of 'long' ns is not 20 ns or longer}}

test char-slowed-missing "a bench without its second-cycle measures fails" -body {
    char_error komdelay::stimulus::slowed [string map {td=50n td=55n} $bench] 40
} -result {stimulus: the bench holds no 'td=50n' to slow}

puts "char: naming the variant in the bench"

test char-bench-names "the element and the reference take the variant's names" -body {
    set text [komdelay::char::bench $bench komdelay_16n komdelay_bias_16n 40]
    list [regexp -all -inline -line {^X\S+ .* komdelay\S*$} $text] [string match "*39.9n 80n*" $text]
} -result {{{Xbias iref pd vdd 0 komdelay_bias_16n} {Xdut clk out outb iref pd vdd 0 komdelay_16n}} 1}

test char-bench-twice "a bench with the element twice, or without the reference, fails" -body {
    list [char_error komdelay::char::bench "$bench\nXdut2 clk o2 ob2 iref pd vdd 0 komdelay_8n" komdelay_16n komdelay_bias_16n 40] \
        [char_error komdelay::char::bench [string map {{0 komdelay_bias} {0 other}} $bench] komdelay_16n komdelay_bias_16n 40]
} -result {{char: the bench instantiates komdelay_8n 2 times, not once} {char: the bench instantiates komdelay_bias 0 times, not once}}

test char-run-unsized "a variant that is not sized fails and says how to size it" -body {
    char_error komdelay::char::run komdelay_4n
} -result {char: cannot read sizes/komdelay_4n.tcl; size the variant first with 'komdelay-sizer size --delay 4n'}

puts "char: renaming a netlist"

test char-renamed "the copy's subcircuit takes the benches' name" -body {
    set copy [komdelay::check::renamed tests/cases/char/cell.spice komdelay_16n komdelay_8n build/tests/char/cell.spice]
    regexp -all -inline -line {^\.subckt \S+} [project_file $copy]
} -result {{.subckt komdelay_8n}}

test char-renamed-missing "a netlist without the subcircuit, or none at all, fails" -body {
    list [char_error komdelay::check::renamed tests/cases/char/cell.spice komdelay_4n komdelay_8n build/tests/char/other.spice] \
        [char_error komdelay::check::renamed tests/cases/char/none.spice komdelay_16n komdelay_8n build/tests/char/none.spice]
} -result {{check: tests/cases/char/cell.spice holds 0 .subckt lines of komdelay_4n, not one} {check: cannot read tests/cases/char/none.spice}}

cleanupTests
