# The test runner (tests/all.tcl) on small test files of its own, each case in
# a run folder with its own tests/, build/, UNMET.md and source tree (a git
# repository): files side by side at most -jobs at a time, summaries summed,
# run folders claimed, writes outside them caught, listed misses, products
# that fail (the others still built and read).  A planted file's first line says it is a deliberate test bug.
# And the case files of tests/cases/: each starts with the line that says it is a
# deliberate test bug (or hostile hand-in) planted in a copy, which the header readers
# require (::t::casefirst).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
namespace import ::tcltest::*

namespace eval ::rt {
    variable all [file join $::t::root tests all.tcl]
    variable lib [file join $::t::root tests testlib.tcl]
}

# A case folder: tests/ with FILES {name body ...}, UNMET.md with ROWS (table
# lines), and an empty git repository tree/.  Returns the folder.
proc ::rt::setup {name files {rows {}}} {
    set d [::t::run runner-$name]
    file mkdir [file join $d tests] [file join $d build] [file join $d tree]
    foreach {f body} $files {
        set h [open [file join $d tests $f] w]
        puts $h [string map [list @LIB@ $::rt::lib] $body]
        close $h
    }
    set h [open [file join $d UNMET.md] w]
    puts $h "# Figures not yet met\n\n| figure | target | measured | where | test |\n|---|---|---|---|---|"
    foreach r $rows {puts $h $r}
    close $h
    exec git -C [file join $d tree] init -q
    return $d
}
# all.tcl on case folder D (CI=true): {exit-code output}
proc ::rt::run {d {jobs 2} args} {
    set rc [catch {exec env CI=true tclsh $::rt::all -dir [file join $d tests] -build [file join $d build] \
                       -unmet [file join $d UNMET.md] -tree [file join $d tree] -jobs $jobs {*}$args 2>@1} out]
    # exec adds this line of its own to a non-zero exit
    regsub {\nchild process exited abnormally$} $out "" out
    list [expr {$rc ? 1 : 0}] $out
}
proc ::rt::last {out} {lindex [split [string trim $out] \n] end}

# a test file: BODY between the header and cleanupTests
proc ::rt::tf {body} {
    return "package require tcltest\nnamespace import ::tcltest::*\nsource {@LIB@}\n$body\ncleanupTests"
}

test runner.1 {two files: their summaries summed, each file's output under its name with its time, the last line N passed, N failed} -body {
    set d [::rt::setup 1 [list a.test [::rt::tf "test a.1 {} {expr 1} 1\ntest a.2 {} {expr 2} 2"] \
                               b.test [::rt::tf "test b.1 {} {expr 1} 1\ntest b.2 {} {expr 1} 2"]]]
    lassign [::rt::run $d] rc out
    list $rc [regexp -line {^== a\.test: \d+ s$} $out] [regexp -line {^== b\.test: \d+ s$} $out] \
        [regexp -line {^==== b\.2 FAILED$} $out] [::rt::last $out]
} -result {1 1 1 1 {3 passed, 1 failed}}

test runner.2 {a file that errors out before its summary is one failure; one that exits non-zero after passing tests is one too} -body {
    set d [::rt::setup 2 [list e.test "# deliberate test bug: an unknown command stops the file\n[::rt::tf "nosuchcommand"]" \
                               x.test "# deliberate test bug: exits 1 after its summary\n[::rt::tf "test x.1 {} {expr 1} 1"]\nexit 1"]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*e.test: no tcltest summary*" $out] [string match "*x.test: exited non-zero*" $out] [::rt::last $out]
} -result {1 1 1 {1 passed, 2 failed}}

test runner.3 {at most -jobs files at once, and side by side: three files of 1.5 s each, -jobs 2, overlap at most 2 and at least 2} -body {
    set f {}
    foreach n {j1 j2 j3} {
        lappend f $n.test [::rt::tf "set d \[::t::run $n\]\nset t0 \[clock milliseconds\]\nafter 1500\nset h \[open \$d/span w\]; puts \$h \"\$t0 \[clock milliseconds\]\"; close \$h\ntest $n.1 {} {expr 1} 1"]
    }
    set d [::rt::setup 3 $f]
    lassign [::rt::run $d 2] rc out
    set spans [lmap n {j1 j2 j3} {string trim [::arlune::slurp [file join $d build tests $n span]]}]
    set most 0
    foreach s $spans {
        set t [lindex $s 0]
        set k 0
        foreach o $spans {if {[lindex $o 0] <= $t && $t < [lindex $o 1]} {incr k}}
        set most [expr {max($most, $k)}]
    }
    list $rc $most [::rt::last $out]
} -result {0 2 {3 passed, 0 failed}}

test runner.4 {two files that claim the same run folder: the second is refused (its test fails, naming the first); one file claiming it twice is fine} -body {
    set c1 [::rt::tf "test c1.1 {} {::t::run shared; ::t::run shared; ::t::folder shared/x; expr 1} 1"]
    set c2 [::rt::tf "test c2.1 {} {::t::run shared; expr 1} 1"]
    set d [::rt::setup 4 [list c1.test $c1 c2.test $c2]]
    lassign [::rt::run $d] rc out
    # whichever claims it second is refused
    set m [regexp {build/tests/shared is claimed by (c[12])\.test in this run; (c[12])\.test may not use it} $out -> first second]
    list $rc $m [expr {$m && $first ne $second}] [::rt::last $out]
} -result {1 1 1 {1 passed, 1 failed}}

test runner.5 {writes: a file writing only in its claimed folder and the build/ folder its `# writes:` line names passes; planted writes to build/tests/ unclaimed, to build/ outside build/tests/, and into the source tree fail, one each} -body {
    # and one writing build/said, as its `# writes:` line says
    set ok [::rt::tf "test w.1 {} {set d \[::t::run mine\]; close \[open \$d/x w\]; expr 1} 1\n# writes: said\ntest w.2 {} {file mkdir \[file dirname \$::env(ARLUNE_TEST_BUILD)\]/said; expr 1} 1"]
    set d [::rt::setup 5a [list w.test $ok]]
    lassign [::rt::run $d] rc1 out1
    set r [list $rc1 [::rt::last $out1]]
    foreach {k path want} {
        b {$::env(ARLUNE_TEST_BUILD)/stray} {*build/tests/stray was written by no file's claimed run folder*}
        c {[file dirname $::env(ARLUNE_TEST_BUILD)]/other} {*other was written outside build/tests/ and the products*}
        d {@TREE@/planted} {*planted/x was written in the source tree*}
    } {
        set bad "# deliberate test bug: writes $path, outside any claimed run folder\n"
        append bad [::rt::tf "test w.1 {} {file mkdir \[file dirname $path/x\]; close \[open $path/x w\]; expr 1} 1"]
        set d [::rt::setup 5$k [list w.test $bad]]
        set h [open [file join $d tests w.test]]; set t [read $h]; close $h
        set h [open [file join $d tests w.test] w]; puts $h [string map [list @TREE@ [file join $d tree]] $t]; close $h
        lassign [::rt::run $d] rc out
        lappend r $rc [string match $want $out] [::rt::last $out]
    }
    set r
} -result {0 {2 passed, 0 failed} 1 1 {1 passed, 1 failed} 1 1 {1 passed, 1 failed} 1 1 {1 passed, 1 failed}}

# a file with one listed test (failing unless PASS) and one plain passing test
proc ::rt::listedfile {{pass 0}} {
    ::rt::tf "test l.0 {} {expr 1} 1\n::t::listed l.1 {the figure} -body {expr $pass} -result 1"
}
set ::rt::row "| a figure | 1 | 0 | here | test: l.1 |"

test runner.6 {a listed miss: it runs, fails, is not counted as failed, and its outcome is printed beside its row} -body {
    set d [::rt::setup 6 [list l.test [::rt::listedfile]] [list $::rt::row]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*==== l.1 FAILED*" $out] [string match "*| test: l.1 |  <- l.1: failed*" $out] \
        [string match "*1 listed misses*" $out] [::rt::last $out]
} -result {0 1 1 1 {1 passed, 0 failed}}

test runner.7 {a listed test that passes is reported, so that its row can go} -body {
    set d [::rt::setup 7 [list l.test [::rt::listedfile 1]] [list $::rt::row]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*l.1 (l.test) passes now: its row in UNMET.md can go*" $out] [::rt::last $out]
} -result {0 1 {2 passed, 0 failed}}

test runner.8 {a planted patch that skips the listed test (tests/cases/runner/listed-skip.tcl) fails: a listed test must run} -body {
    namespace eval ::rt::case [list source [file join $::t::root tests cases runner listed-skip.tcl]]
    set d [::rt::setup 8 [list l.test [::rt::case::damage [::rt::listedfile]]] [list $::rt::row]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*l.1 (l.test) was skipped*" $out] [::rt::last $out]
} -result {1 1 {1 passed, 1 failed}}

test runner.9 {the row removed from UNMET.md while its test still fails: CI fails} -body {
    set d [::rt::setup 9 [list l.test [::rt::listedfile]]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*l.1 (l.test) is written as a listed miss but no row of UNMET.md names it*" $out] [::rt::last $out]
} -result {1 1 {1 passed, 1 failed}}

test runner.10 {a row whose test no file holds fails; so does one whose file stops before the test runs} -body {
    set d [::rt::setup 10a [list a.test [::rt::tf "test a.1 {} {expr 1} 1"]] [list $::rt::row]]
    lassign [::rt::run $d] rc1 out1
    set bad "# deliberate test bug: the file stops before its listed test\n[::rt::tf "error stop\n::t::listed l.1 {} -body {expr 0} -result 1"]"
    set d [::rt::setup 10b [list l.test $bad] [list $::rt::row]]
    lassign [::rt::run $d] rc2 out2
    list $rc1 [string match "*names test l.1, which no test file holds*" $out1] [::rt::last $out1] \
        $rc2 [string match "*names test l.1 (l.test), which did not run*" $out2] [::rt::last $out2]
} -result {1 1 {1 passed, 1 failed} 1 1 {0 passed, 2 failed}}

test runner.11 {a product that does not build: the file that reads it fails once and is not run, never skipped; the other file runs} -body {
    set bad "# deliberate test bug: reads a product no make target builds\n# products: arlune-no-such-target\n[::rt::tf "test p.1 {} {expr 1} 1"]"
    set d [::rt::setup 11 [list p.test $bad q.test [::rt::tf "test q.1 {} {expr 1} 1"]]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*p.test: its products (arlune-no-such-target) failed to build: 1 failure*" $out] \
        [regexp -line {^== p\.test$} $out] [::rt::last $out]
} -result {1 1 0 {1 passed, 1 failed}}

test runner.12 {of two products one builds and one does not: the file reading the good one runs, the files reading the bad one fail unrun; each target's time is printed} -body {
    set bad "# deliberate test bug: reads a product no make target builds\n# products: arlune-no-such-target\n[::rt::tf "test p.1 {} {expr 1} 1"]"
    set both "# deliberate test bug: reads a good product and one no make target builds\n# products: views-cells arlune-no-such-target\n[::rt::tf "test w.1 {} {expr 1} 1"]"
    set good "# products: views-cells\n[::rt::tf "test g.1 {} {expr 1} 1"]"
    set d [::rt::setup 12 [list p.test $bad w.test $both g.test $good]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*p.test: its products (arlune-no-such-target) failed to build: 1 failure*" $out] \
        [string match "*w.test: its products (arlune-no-such-target) failed to build: 1 failure*" $out] \
        [regexp -line {^== g\.test: \d+ s$} $out] [regexp -line {^== product times \(s\): views-cells=\d+$} $out] [::rt::last $out]
} -result {1 1 1 1 1 {1 passed, 2 failed}}

test runner.13 {a product the file reads is missing from build/ though its target built: the test that reads it fails, naming the target, never skips} -body {
    set bad "# deliberate test bug: reads a product file its target does not write\n# products: views-cells\n[::rt::tf "test m.1 {} -body {::t::product arlune-no-such-product/x views-cells} -result {}"]"
    set d [::rt::setup 13 [list m.test $bad]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*product build/arlune-no-such-product/x is missing: `make views-cells` builds it*" $out] [::rt::last $out]
} -result {1 1 {0 passed, 1 failed}}

test runner.14 {a grader's figures file (metrics/CHECK.txt) with a garbled line, a value that is no number, or none at all, is an error, not a figure; one intact reads} -body {
    set d [::t::run runner-14]
    file mkdir [file join $d c metrics]
    ::arlune::spit [file join $d c metrics sim_tt.txt] "METRIC leak_tt_a0_A 1e-15\nMETRIC leak_tt_a1_A\n"
    ::arlune::spit [file join $d c metrics sim_ff.txt] "METRIC leak_ff_a0_A 1e-15\nMETRIC leak_ff_a1_A 2e-1S\n"
    ::arlune::spit [file join $d c metrics lvs.txt] "METRIC lvs_pass 1\n"
    list [catch {::t::metrics $d c sim:tt} e1] [string match "*not a METRIC line: METRIC leak_tt_a1_A" $e1] \
        [catch {::t::metrics $d c sim:ff} e2] [string match "*not a METRIC line: METRIC leak_ff_a1_A 2e-1S" $e2] \
        [catch {::t::metrics $d c sim:ss}] [::t::metrics $d c lvs]
} -result {1 1 1 1 1 {lvs_pass 1}}

test runner.15 {a `# order: last` file's products are built in a lane beside the others': one failing there fails that file alone, the other lane's file runs} -body {
    set bad "# deliberate test bug: reads a product no make target builds\n# products: arlune-no-such-target\n# order: last\n[::rt::tf "test p.1 {} {expr 1} 1"]"
    set good "# products: views-cells\n[::rt::tf "test g.1 {} {expr 1} 1"]"
    set d [::rt::setup 15 [list p.test $bad g.test $good]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*make views-cells, and beside them make arlune-no-such-target*" $out] \
        [string match "*p.test: its products (arlune-no-such-target) failed to build: 1 failure*" $out] \
        [regexp -line {^== g\.test: \d+ s$} $out] [::rt::last $out]
} -result {1 1 1 1 {1 passed, 1 failed}}

test runner.16 {with products built, a write beside a product's folder (build/char/stray, where build/char/ci is lib-ci's) fails, and the folder above (build/char) is not itself a finding} -body {
    set bad "# deliberate test bug: writes build/char/stray beside the product folder build/char/ci\n# products: views-cells\n"
    append bad [::rt::tf "test s.1 {} {set b \[file dirname \$::env(ARLUNE_TEST_BUILD)\]; file mkdir \$b/char; close \[open \$b/char/stray w\]; expr 1} 1"]
    set d [::rt::setup 16 [list s.test $bad]]
    lassign [::rt::run $d] rc out
    list $rc [string match "*char/stray was written outside build/tests/ and the products*" $out] \
        [regexp {build/char was written} $out] [::rt::last $out]
} -result {1 1 0 {1 passed, 1 failed}}

# ---- case files (tests/cases/): the first line that says what a case is
set ::rt::bugline "# A deliberate test bug, planted by a test in a copy."
set ::rt::hostline "# A deliberate hostile hand-in, made by a test in a copy."

test runner.17 {a case file without its first line is refused by the header reader (::t::casehead), naming the file, the line it has and the one it needs; so is an XML case without it after <?xml ...?>, and a hostile hand-in that calls itself a test bug} -body {
    set d [::t::run runner-17]
    set plain [file join $d plain.tcl]
    ::arlune::spit $plain "# breaks: a case without its first line\n# lose: height\nproperty FIXED_BBOX \"0 0 368 543\"\n"
    set xml [file join $d plain.xml]
    ::arlune::spit $xml "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<!-- breaks: a report without its first line -->\n<report-database/>\n"
    set host [file join $d host.tcl]
    ::arlune::spit $host "$::rt::bugline\n# breaks: a hand-in that says it is a test bug\nput x.mag {}\n"
    list [catch {::t::casehead $plain} e1] \
        [string match "case $plain: its first line is '# breaks: a case without its first line', not '$::rt::bugline'*" $e1] \
        [catch {::t::casefirst $xml} e2] \
        [string match "case $xml: its line after <?xml ...?> is '<!-- breaks: a report without its first line -->', not '<!-- A deliberate test bug, planted by a test in a copy. -->'*" $e2] \
        [catch {::t::casefirst $host hostile} e3] [string match "*not '$::rt::hostline'*" $e3]
} -result {1 1 1 1 1 1}

test runner.18 {a case file with its first line is read: ::t::casehead gives its breaks, lose, keep and cell; an XML case with it after <?xml ...?> and a hostile hand-in with its own line pass the check} -body {
    set d [::t::run runner-18]
    set good [file join $d good.tcl]
    ::arlune::spit $good "$::rt::bugline\n# breaks: cell height one grid low\n# cell: sky130_ar_sc_hd__stkinv_2\n# lose: height\n# keep: lvs drc.magic\nproperty FIXED_BBOX \"0 0 552 543\"\n"
    set xml [file join $d good.xml]
    ::arlune::spit $xml "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<!-- A deliberate test bug, planted by a test in a copy. -->\n<!-- breaks: one item -->\n<report-database/>\n"
    set host [file join $d host.tcl]
    ::arlune::spit $host "$::rt::hostline\n# breaks: an empty cell\nput x.mag {}\n"
    list [::t::casehead $good] [::t::casefirst $xml] [::t::casefirst $host hostile]
} -result {{breaks {cell height one grid low} lose height keep {lvs drc.magic} cell sky130_ar_sc_hd__stkinv_2} {} {}}

test runner.19 {every case file under tests/cases/ starts with its line (tests/cases/hostile/: a hostile hand-in's), and every folder's README.md says it} -body {
    set bad {}
    set n 0
    foreach dir [lsort [glob -types d -directory [file join $::t::root tests cases] *]] {
        set kind [expr {[file tail $dir] eq "hostile" ? "hostile" : "bug"}]
        foreach f [lsort [glob -types f -directory $dir *]] {
            set rel [file join [file tail $dir] [file tail $f]]
            # the char cases' reader is no case
            if {[file tail $f] eq "README.md" || $rel eq "char/damage.tcl"} continue
            incr n
            if {[catch {::t::casefirst $f $kind} e]} {lappend bad $e}
        }
        set rd [file join $dir README.md]
        set line [string range [expr {$kind eq "hostile" ? $::rt::hostline : $::rt::bugline}] 2 end]
        if {![file exists $rd] || [string first $line [string map {\n " "} [::arlune::slurp $rd]]] < 0} {
            lappend bad "[file tail $dir]/README.md does not say '$line'"
        }
    }
    list [expr {$n > 250}] $bad
} -result {1 {}}

cleanupTests
