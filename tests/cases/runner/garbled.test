package require tcltest 2.5
namespace import ::tcltest::*

test garbled-1 {a case that is never closed} -body {
    expr {1 + 1}
