# A deliberate test bug, planted by a test in a copy.
# breaks: a listed test must run (the runner fails one that is skipped)
# The listed test l.1 made to skip (tcltest's -skip), on a copy of the file
# with one listed test that tests/01-runner.test writes (runner.8).
proc damage {text} {
    string map [list "::t::listed l.1" "::tcltest::configure -skip l.1\n::t::listed l.1"] $text
}
