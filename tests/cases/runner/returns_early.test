# Deliberate test bug for tests/runner.test: a copy of sample.test that
# reports its totals after the first case and returns, so that two of its
# three cases never run.
package require tcltest 2.5
namespace import ::tcltest::*

test sample-1 {a sum} -body {
    expr {1 + 1}
} -result 2

cleanupTests
return

test sample-2 {a length} -body {
    string length abc
} -result 3

test sample-3 {a sort} -body {
    lsort {b a}
} -result {a b}
