package require tcltest 2.5
namespace import ::tcltest::*

test skipping-1 {a case under a constraint that is never set} -constraints never -body {
    expr {1 + 1}
} -result 2

cleanupTests
