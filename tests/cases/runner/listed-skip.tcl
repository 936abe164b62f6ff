# deliberate test bug: the listed test l.1 made to skip (tcltest's -skip), on
# a copy of tests/01-runner.test's file with one listed test
# breaks: a listed test must run (the runner fails one that is skipped)
proc damage {text} {
    string map [list "::t::listed l.1" "::tcltest::configure -skip l.1\n::t::listed l.1"] $text
}
