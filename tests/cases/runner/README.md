A patch of tests/01-runner.test (runner.8): `listed-skip.tcl` defines `damage TEXT`, which
the test applies to a copy of a small test file of its own, never to tests/all.tcl or
testlib.tcl.
Every case starts with the line `# A deliberate test bug, planted by a test in a copy.`, then
its `# breaks:` line; tests/01-runner.test checks that first line (`::t::casefirst`,
tests/testlib.tcl).
