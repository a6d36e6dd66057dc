# Deliberate test bug for tests/runner.test: the file prints totals with one
# failure but names no failed test, as tcltest would never do.
puts "unnamed_failure.test:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
