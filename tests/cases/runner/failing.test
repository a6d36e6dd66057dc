package require tcltest 2.5
namespace import ::tcltest::*

test failing-1 {a case that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
