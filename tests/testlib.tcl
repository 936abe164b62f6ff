# Shared helpers for Arlune's tcltest files.
package require tcltest
namespace eval ::t {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
}
lappend ::auto_path [file join $::t::root grader]

# Tests run against the sky130A kit only: any other stops here with `nokit`.
package require arlune
if {[catch {::arlune::kit} err]} {
    puts stderr $err
    exit 1
}

# A fresh run folder under build/tests/ for one test (one folder per worker),
# claimed by this file (::t::folder).
proc ::t::run {name} {
    set d [::t::folder $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# The path of run folder build/tests/NAME, claimed by this test file for this
# run of tests/all.tcl (ARLUNE_TEST_RUN; a file run alone has a run of its
# own): files run side by side, so a folder another file of the same run
# has claimed is an error, not a shared folder.  all.tcl fails anything new
# in build/tests/ that no file claimed.
proc ::t::folder {name} {
    set run [expr {[info exists ::env(ARLUNE_TEST_RUN)] ? $::env(ARLUNE_TEST_RUN) : "solo-[pid]"}]
    set me [file tail $::argv0]
    set top [lindex [file split $name] 0]
    set base [expr {[info exists ::env(ARLUNE_TEST_BUILD)] ? $::env(ARLUNE_TEST_BUILD) : [file join $::t::root build tests]}]
    set cd [file join $base .claims $run]
    file mkdir $cd
    set c [file join $cd $top]
    if {![catch {open $c {WRONLY CREAT EXCL}} fh]} {
        puts $fh $me
        close $fh
    } else {
        # claimed already: by this file, or by another (whose name may not
        # be written yet: read again, a bounded number of times)
        set owner ""
        for {set i 0} {$i < 1000 && $owner eq ""} {incr i} {
            set h [open $c]; set owner [string trim [read $h]]; close $h
            if {$owner eq ""} {after 1}
        }
        if {$owner ne $me} {error "run folder build/tests/$top is claimed by $owner in this run; $me may not use it"}
    }
    file join $base $name
}

# A product of the build that this file reads: build/PATH, made by the
# top-Makefile target TARGET, which the file's `# products:` line names
# (tests/all.tcl builds it once, before the file starts).  A product that is
# missing is an error of the test that reads it, never a skip.
proc ::t::product {path target} {
    set p [file join $::t::root build $path]
    if {![file exists $p]} {
        error "product build/$path is missing: `make $target` builds it (tests/all.tcl does, for a file whose `# products:` line names it)"
    }
    return $p
}

# Lab LAB's references as `make refs` graded them (run_autograder from the
# tree, grader/course.mk): a dict with dir (build/refs/LAB, or DIR), rc, out
# (what run_autograder printed), lines (the grader's lines, its first line
# off), json (results/results.json) and run (the grader's run folder, one
# cell folder each).  Anything of it missing, an exit code that is no
# number, or other than one run folder is an error.
proc ::t::refs {lab {dir ""}} {
    set d [expr {$dir ne "" ? $dir : [file dirname [::t::product refs/$lab/rc refs]]}]
    set rc [string trim [::arlune::slurp [file join $d rc]]]
    if {![string is integer -strict $rc]} {error "$d/rc holds no exit code: '$rc'"}
    set out [string trimright [::arlune::slurp [file join $d out.txt]] \n]
    set runs [glob -nocomplain -types d -directory $d arlune-run.*]
    if {[llength $runs] != 1} {error "$d holds [llength $runs] run folders of the grader, not 1"}
    dict create dir $d rc $rc out $out lines [lrange [split $out \n] 1 end] \
        json [file join $d results results.json] run [lindex $runs 0]
}

# The figures of check CHECK (sim:tt, patterns:ss, ...) of cell SHORT in the
# grader's run folder RUN (metrics/CHECK.txt): metric -> value.  A missing
# file or a line that is not `METRIC name value` is an error.
proc ::t::metrics {run short check} {
    set f [file join $run $short metrics [string map {: _} $check].txt]
    set m [dict create]
    foreach l [split [string trim [::arlune::slurp $f]] \n] {
        if {![regexp {^METRIC (\S+) (\S+)$} $l -> k v] || ![string is double -strict $v]} {error "$f: not a METRIC line: $l"}
        dict set m $k $v
    }
    return $m
}

# The independent bench's figures of CELLS at CORNERS from `make
# bench-figures` (build/char/figures/<cell>/figures.tcl, or DIR/<cell>/...):
# dict cell -> corner -> figures, as ::bench::run returns them.  A cell whose
# file is missing, is no dict (garbled or cut short) or lacks a corner gets
# {error MESSAGE} at every corner, as a bench error would: its checks fail
# naming the file, the other cells' are read.
proc ::t::benchfigures {cells corners {dir ""}} {
    set res {}
    foreach cell $cells {
        set rel char/figures/$cell/figures.tcl
        if {[catch {
            set f [expr {$dir ne "" ? [file join $dir $cell figures.tcl] : [::t::product $rel bench-figures]}]
            set d [::arlune::slurp $f]
            if {[catch {dict size $d}]} {error "$f is no dict (garbled or cut short)"}
            foreach cn $corners {
                if {![dict exists $d $cell $cn] || [dict exists $d $cell $cn error]} {error "$f has no figures of $cell at $cn"}
            }
            dict set res $cell [dict get $d $cell]
        } err]} {
            foreach cn $corners {dict set res $cell $cn [dict create error "bench figures of $cell: $err"]}
        }
    }
    return $res
}

# The bench's extraction of CELL that `make bench-figures` simulated its
# figures on (ext.tcl beside figures.tcl, or in DIR/<cell>/): {spicefile
# ports}, for ::bench::ext, so that a test simulating the cell further does
# so on the same netlist.  Missing, garbled or naming no netlist: an error.
proc ::t::benchnet {cell {dir ""}} {
    set f [expr {$dir ne "" ? [file join $dir $cell ext.tcl] : [::t::product char/figures/$cell/ext.tcl bench-figures]}]
    set e [lindex [::arlune::slurp $f] 0]
    if {[llength $e] != 2 || ![file exists [lindex $e 0]]} {error "$f names no netlist"}
    return $e
}

# A test that stands as a listed miss: a row of UNMET.md names it (`test:
# NAME` in its last column).  Run as tcltest's test; prints `LISTED NAME
# passed|failed|skipped` for tests/all.tcl, which prints the outcome beside
# the row and does not count a failure as failed.
proc ::t::listed {name args} {
    set f0 $::tcltest::numTests(Failed)
    set p0 $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    set oc [expr {$::tcltest::numTests(Failed) > $f0 ? "failed" : ($::tcltest::numTests(Passed) > $p0 ? "passed" : "skipped")}]
    puts "LISTED $name $oc"
}

# Run a Magic batch script in DIR with env vars ARLUNE_*; return its output.
proc ::t::magic {dir script args} {
    ::arlune::magic $dir magic.log [file normalize $script] $args
}

# Lines of OUT that start with WORD, as lists.
proc ::t::lines {out word} {::arlune::lines $out $word}

# Run ./arlune ARGS; returns {exitcode output} (stdout and stderr together).
proc ::t::arlune {args} {
    set rc [catch {exec tclsh [file join $::t::root arlune] {*}$args </dev/null 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    list $code $out
}

# Grade the hand-in HANDIN (a .mag, a folder, or a list of them) against LAB
# (default lab 1), in a run folder of its own.  Only CELL's items are graded
# (default: the cell the file is named after, else the lab's first cell),
# ITEMS of them if given, and the result is keyed by the plain item id.
# Returns a dict: id -> {score max reason}, plus rc, out and TOTAL.  With CELL
# "*" every cell is graded and the keys are the full ids (stkinv_2.lvs).
proc ::t::grade {handin {items {}} {lab labs/01_stkinv} {name ""} {cell ""}} {
    lassign [::t::gradecmd $handin $items $lab $name $cell] cmd pre
    lassign [lindex [::t::parallel [list $cmd] 1] 0] rc out
    ::t::graded $rc $out $pre
}

# ::t::grade in two halves, so that many gradings can run side by side
# (::t::parallel): the command and the prefix of its item ids, then the
# result dict from the command's exit code and output.
proc ::t::gradecmd {handin {items {}} {lab labs/01_stkinv} {name ""} {cell ""}} {
    if {$name eq ""} {set name [file tail [file dirname [lindex $handin 0]]]}
    set run [::t::folder grade-$name]
    set labcells [::arlune::cells::oflab [file tail $lab]]
    if {$cell eq ""} {
        set cell [file rootname [file tail [lindex $handin 0]]]
        if {$cell ni $labcells} {set cell [lindex $labcells 0]}
    }
    set a [list grade [file join $::t::root $lab] {*}$handin --run $run]
    set pre ""
    if {$cell ne "*"} {
        set pre "[::arlune::Short $cell]."
        set items [expr {[llength $items] ? [lmap i $items {string cat $pre $i}] : [list [::arlune::Short $cell]]}]
    }
    if {[llength $items]} {lappend a --items [join $items ,]}
    list [list tclsh [file join $::t::root arlune] {*}$a] $pre
}
proc ::t::graded {rc out pre} {
    set r [dict create rc $rc out $out]
    foreach l [split $out \n] {
        if {[regexp {^(\S+) (ERROR|[0-9.]+)/([0-9.]+) ?(.*)$} $l -> id s m why]} {
            if {$pre ne "" && [string first $pre $id] == 0} {set id [string range $id [string length $pre] end]}
            dict set r $id [list $s $m $why]
        }
    }
    return $r
}

# A lab's reference cell with the Magic edit of tests/cases/CASEDIR/CASE.tcl
# applied, saved under the cell's own name in a fresh folder.  The case's
# `# cell:` line names the cell (default: stkinv_1).  Returns its path.
proc ::t::damage {case {cell ""} {labdir labs/01_stkinv} {casedir lab1}} {
    set file [file join $::t::root tests cases $casedir $case.tcl]
    if {$cell eq ""} {set cell [dict get [::t::casehead $file] cell]}
    # one folder per test file: two files may damage the same case side by side
    set d [::t::run case-[file rootname [file tail $::argv0]]-$casedir-$case]
    file copy [file join $::t::root $labdir ref $cell.mag] $d
    set f [open $file]
    set edit [read $f]
    close $f
    set s [open [file join $d edit.tcl] w]
    puts $s "load $cell\nsnap internal\ndrc off\n$edit\nsave $cell\nputs EDITED\nquit -noprompt"
    close $s
    set out [::t::magic $d [file join $d edit.tcl]]
    if {![string match *EDITED* $out]} {error "case $case did not apply: $out"}
    return [file join $d $cell.mag]
}

# The line every case file under tests/cases/ starts with, by KIND: bug (a
# damaged reference, report, view, netlist, recipe or its just-inside twin)
# and hostile (a student hand-in, tests/cases/hostile/).  A case is a fault
# a test plants in a copy, never a switch of the product: its first line says
# so, as a comment (`# TEXT`; an XML file's `<!-- TEXT -->` after its
# `<?xml ...?>` line), before its `# breaks:` line.
namespace eval ::t {
    variable casefirst [dict create \
        bug {A deliberate test bug, planted by a test in a copy.} \
        hostile {A deliberate hostile hand-in, made by a test in a copy.}]
}

# Case FILE's first line checked against KIND's: an error naming the file,
# the line it has and the one it needs when they differ (a new case file
# that does not say what it is is refused, not read).
proc ::t::casefirst {file {kind bug}} {
    variable casefirst
    set want [dict get $casefirst $kind]
    set f [open $file]
    set l1 [gets $f]
    set l2 [gets $f]
    close $f
    if {[regexp {^<\?xml [^>]*\?>$} $l1]} {
        set have $l2
        set need "<!-- $want -->"
        set where "its line after <?xml ...?>"
    } else {
        set have $l1
        set need "# $want"
        set where "its first line"
    }
    if {$have ne $need} {
        error "case $file: $where is '$have', not '$need' (every case under tests/cases/ says first that it is deliberate and planted in a copy)"
    }
}

# Header fields of a case file (its first line checked, ::t::casefirst):
# breaks, lose, keep, cell.
proc ::t::casehead {file} {
    ::t::casefirst $file
    set h [dict create breaks "" lose {} keep {} cell sky130_ar_sc_hd__stkinv_1]
    set f [open $file]
    foreach l [split [read $f] \n] {
        if {[regexp {^# (breaks|lose|keep|cell): (.*)$} $l -> k v]} {dict set h $k $v}
    }
    close $f
    return $h
}

# Run the commands CMDS (each an exec list) at most N at a time (default:
# the cores this process may use), each its own process; returns
# {exitcode output} per command, in order.  Gradings are single-core runs of
# their own folders: on two cores two at once halve a test file's time.
proc ::t::parallel {cmds {n ""}} {
    if {$n eq ""} {set n [exec nproc]}
    variable pres
    array unset pres
    set next 0
    set running 0
    while {$next < [llength $cmds] || $running} {
        while {$running < $n && $next < [llength $cmds]} {
            set ch [open "|[concat [lindex $cmds $next] [list </dev/null 2>@1]]" r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list ::t::Pread $ch $next]
            incr next
            incr running
        }
        vwait ::t::pdone
        incr running -1
    }
    set r {}
    for {set i 0} {$i < [llength $cmds]} {incr i} {lappend r $pres($i)}
    return $r
}
proc ::t::Pread {ch i} {
    variable pbuf
    append pbuf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    # as exec gives it: without the last newline
    set ::t::pres($i) [list $code [regsub {\n$} $pbuf($ch) ""]]
    unset pbuf($ch)
    set ::t::pdone $i
}

# A folder DIR/stubs in a run folder holding, for each of TOOLS, a script
# that exits 127 as the shell does for a command it cannot find (a tool not
# installed, or broken); returns a PATH with that folder first, for a check
# run with `exec env PATH=...`: the machine itself is not changed.
proc ::t::stubs {dir tools} {
    set s [file join $dir stubs]
    file mkdir $s
    foreach t $tools {
        ::arlune::spit [file join $s $t] "#!/bin/sh\necho \"$t: not installed (a stub of the test)\" >&2\nexit 127\n"
        file attributes [file join $s $t] -permissions 0755
    }
    return "$s:$::env(PATH)"
}
