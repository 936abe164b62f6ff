#!/usr/bin/env tclsh
# Grade a whole class: every subfolder of DIR (hidden ones skipped) is one
# student's hand-in, a folder of .mag files.  One `arlune grade` per hand-in,
# at most JOBS at once (each is one core: Magic, netgen, ngspice and KLayout
# at thr=1), each in OUT/<lab>/<handin>/: run/ (the grader's run folder, made
# fresh), out.txt (its text output), results.json and handin.txt (the name;
# see below for names with spaces).  Then one CSV OUT/<lab>.csv:
# handin,exit,total,max,<item id>..., a row per hand-in in name (byte) order
# (an item worth 0, a report, has no column);
# a hand-in whose grading failed (exit 2 or 3) has its exit code and empty
# scores.
#   tclsh grader/gradeall.tcl LABDIR DIR [--jobs N] [--items ID,ID] [--out FOLDER]
# Exits 0 when every hand-in was graded, 1 when some were not (the CSV is
# written either way), 2 on bad usage.
package require json
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
proc usage {{why ""}} {
    if {$why ne ""} {puts stderr "gradeall: $why"}
    puts stderr "usage: gradeall.tcl LABDIR DIR \[--jobs N\] \[--items ID,ID\] \[--out FOLDER\]"
    exit 2
}
lassign $argv labdir dir
set opts [dict create --jobs 1 --items "" --out [file join $root build grade-all]]
set rest [lrange $argv 2 end]
if {[llength $argv] < 2 || [llength $rest] % 2} usage
foreach {k v} $rest {
    if {![dict exists $opts $k]} {usage "unknown option $k"}
    dict set opts $k $v
}
set jobs [dict get $opts --jobs]
set items [dict get $opts --items]
if {![string is integer -strict $jobs] || $jobs < 1} {usage "--jobs $jobs: a whole number >= 1"}
if {![file isfile [file join $labdir lab.tcl]]} {usage "$labdir holds no lab.tcl"}
if {![file isdirectory $dir]} {usage "no folder $dir"}
set labdir [file normalize $labdir]
set dir [file normalize $dir]
set lab [file tail $labdir]
set out [file join [file normalize [dict get $opts --out]] $lab]

# Names are joined with "/", never `file join`: Tcl 8.6 would read a
# hand-in named ~x as a home folder.
set handins [lsort [glob -nocomplain -tails -types d -directory $dir *]]
if {![llength $handins]} {usage "no hand-in folders in $dir"}
# the folder mirrors this run: no hand-in left over from an earlier class
file delete -force $out
file mkdir $out

# Each hand-in's folder under OUT: its own name when that is plain, else the
# name with every other character as _ (netgen fails in a run folder whose
# path holds a space), made unique with -2, -3...; handin.txt holds the name.
set folder [dict create]
set taken [lsearch -all -inline -regexp $handins {^[A-Za-z0-9._+-]+$}]
foreach h $handins {
    if {$h in $taken} {dict set folder $h $h; continue}
    set f [set base [regsub -all {[^A-Za-z0-9._+-]} $h _]]
    for {set i 2} {$f in $taken} {incr i} {set f $base-$i}
    lappend taken $f
    dict set folder $h $f
}

set queue $handins
set running 0
set codes [dict create]

proc start {h} {
    global root labdir dir out items running folder
    set d $out/[dict get $folder $h]
    file mkdir $d
    set f [open $d/handin.txt w]
    puts $f $h
    close $f
    # absolute paths only: arlune reads a word starting with -- as an option
    set cmd [list [info nameofexecutable] [file join $root arlune] grade $labdir $dir/$h \
        --json $d/results.json --run $d/run]
    if {$items ne ""} {lappend cmd --items $items}
    set ch [open |[concat $cmd {</dev/null 2>@1}] r]
    set txt [open $d/out.txt wb]
    fconfigure $ch -blocking 0 -translation binary
    fileevent $ch readable [list done $h $ch $txt]
    incr running
}

# Copy the grader's output to out.txt; at its end, record the exit code and
# start the next hand-in.
proc done {h ch txt} {
    global codes running
    puts -nonewline $txt [read $ch]
    if {![eof $ch]} return
    close $txt
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} err o]} {
        set ec [dict get $o -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 3}]
    }
    dict set codes $h $code
    puts "$h: exit $code ([dict get $::folder $h])"
    incr running -1
    more
}

proc more {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue h]
        start $h
    }
    if {!$running} {set ::finished 1}
}

# A score as the grader prints it: 100, 1.50.
proc fmt {v} {
    if {$v == round($v)} {return [expr {int(round($v))}]}
    format %.2f $v
}

more
vwait finished

# Scores from each results.json (never from the text: a reason may quote a
# student's file name, which may look like a line of scores).
set ids {}
set rows {}
foreach h $handins {
    set code [dict get $codes $h]
    set s [dict create]
    set json $out/[dict get $folder $h]/results.json
    if {$code == 0 && [file readable $json]} {
        set f [open $json]
        set r [json::json2dict [read $f]]
        close $f
        set max 0
        foreach t [dict get $r tests] {
            # a report (lab 2's tables, 0 of 0) is no score: no column
            if {[dict get $t max_score] == 0} continue
            set id [lindex [split [dict get $t name] :] 0]
            if {$id ni $ids} {lappend ids $id}
            dict set s $id [dict get $t score]
            set max [expr {$max + [dict get $t max_score]}]
        }
        dict set s total [dict get $r score]
        dict set s max [fmt $max]
    }
    lappend rows $h $code $s
}
set csv [file join [file dirname $out] $lab.csv]
set f [open $csv.tmp w]
puts $f [csv::join [list handin exit total max {*}$ids]]
set failed {}
foreach {h code s} $rows {
    set row [list $h $code]
    foreach k [list total max {*}$ids] {
        # never through expr, which would print 1.50 as 1.5
        lappend row [if {[dict exists $s $k]} {dict get $s $k}]
    }
    puts $f [csv::join $row]
    if {$code != 0} {lappend failed $h}
}
close $f
file rename -force $csv.tmp $csv
puts "gradeall: [llength $handins] hand-ins, $csv"
if {[llength $failed]} {
    puts stderr "gradeall: [llength $failed] not graded (see out.txt in $out/<handin>/): [join $failed {, }]"
    exit 1
}
