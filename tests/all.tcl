#!/usr/bin/env tclsh
# Run every tests/*.test in its own tclsh, in name order (cell gates first,
# block after), and sum tcltest's own Total/Passed/Skipped/Failed lines.
# A file that errors out, or prints no summary, counts as one failure.  In
# CI (CI=true) a skipped test is a failed test.  The last line is
# `N passed, N failed`.
#   tclsh tests/all.tcl ?PATTERN ...?    (glob on the file name, default *)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pats [expr {[llength $argv] ? $argv : "*"}]
set ci [expr {[info exists env(CI)] && $env(CI) eq "true"}]

# An unknown kit stops the whole run, before any test.
lappend auto_path [file join $root grader]
package require arlune
if {[catch {::arlune::kit} err]} {
    puts $err
    puts "0 passed, 1 failed"
    exit 1
}

set files {}
foreach f [lsort [glob -directory $here *.test]] {
    foreach p $pats {
        if {[string match $p [file tail $f]]} {lappend files $f; break}
    }
}
set passed 0; set failed 0; set skipped 0
foreach f $files {
    puts "== [file tail $f]"
    flush stdout
    set t0 [clock milliseconds]
    set ch [open |[list [info nameofexecutable] $f 2>@1] r]
    set sum ""
    while {[gets $ch line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s x]} {
            set sum [list $t $p $s $x]
        }
    }
    set rc [catch {close $ch}]
    # how long each file took, for planning CI's time (never a test)
    puts [format "== %s: %.0f s" [file tail $f] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$sum eq ""} {
        puts "== [file tail $f]: no tcltest summary (the file errored out): 1 failure"
        incr failed
        continue
    }
    lassign $sum t p s x
    incr passed $p
    incr failed $x
    if {$ci} {incr failed $s} else {incr skipped $s}
    if {$rc && $x == 0} {
        puts "== [file tail $f]: exited non-zero: 1 failure"
        incr failed
    }
}
set unmet [file join $root UNMET.md]
if {[file exists $unmet]} {
    puts "== UNMET.md (figures not yet met)"
    set u [open $unmet]
    puts [read -nonewline $u]
    close $u
}
if {$skipped} {puts "$skipped skipped"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
