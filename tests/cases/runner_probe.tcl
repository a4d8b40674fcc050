# Deliberate test bug: runner_probe-1 fails on purpose, so that tests/test_runner.tcl can see
# the test runner fail on it. It is copied into a scratch tree and never run from tests/.
test runner_probe-1 {deliberately failing probe} -body {
    expr {1 + 1}
} -result 3

test runner_probe-2 {passing probe} -body {
    expr {1 + 1}
} -result 2
