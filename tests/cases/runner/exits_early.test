# Deliberate test bug for tests/runner.test: the file ends its interpreter
# with exit 0 after one case, before it reports its totals.
package require tcltest 2.5
namespace import ::tcltest::*

test exits-1 {a case before the exit} -body {
    expr {1 + 1}
} -result 2

exit 0
