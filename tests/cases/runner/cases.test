# Runner cases: one pass, two failures and one listed miss

package require tcltest
namespace import ::tcltest::*

test case-pass "passes" -body {expr {1 + 1}} -result 2

test case-error "fails with an error that names its cause" -body {
    error "ngspice: ngspice is not on the path"
} -result {}

test case-result "fails with a wrong result" -body {expr {2 + 2}} -result 5

test case-listed "fails and is listed as a miss" -body {expr {3}} -result 4

cleanupTests
