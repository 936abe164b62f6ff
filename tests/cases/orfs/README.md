Damaged inputs of block/orfs/check.tcl for tests/33-orfs.test: `warn_ours.txt` a log read
beside the run's own logs, `masters_kitinv.txt` lines appended to a copy of the run's masters.
The checker reads only warning and error lines of a log and MASTER lines of the masters.
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then
its `# breaks:` line: the test plants it beside or in a copy, never in the run's files.
tests/01-runner.test checks that first line (`::t::casefirst`, tests/testlib.tcl).
