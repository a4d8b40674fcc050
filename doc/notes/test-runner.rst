Test runner that could not fail
===============================

Cause: tests/all.tcl imported tcltest's commands and only then replaced ``::tcltest::test``
with a wrapper that records each failing test's name. The global ``test`` was already bound to
tcltest's own command, so the wrapper never ran and no failure was recorded by name. The
runner's exit status counted only named failures that were not listed as misses, so it
exited 0 whatever failed. A copy of the tree with one deliberately failing probe printed
"175 passed, 3 failed" and exited 0, and .ci/run, which reads that exit status, would have
passed.

Fix: the wrapper is imported again after it is defined, and a failure that reaches no name
now counts as an unlisted failure, so no failure can pass unseen. tests/test_runner.tcl runs a
copy of the runner on a scratch tree that holds tests/cases/runner_probe.tcl, a deliberately
failing probe: the run exits 1 and names the probe, exits 0 when the probe is listed in
misses.txt, and exits 1 again when another test is listed instead.
