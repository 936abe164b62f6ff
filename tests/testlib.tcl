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

# A fresh run folder under build/tests/ for one test (one folder per worker).
proc ::t::run {name} {
    set d [file join $::t::root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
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

# Grade MAG against LAB (default lab 1), only ITEMS if given, in a run folder
# of its own.  Returns a dict: id -> {score max reason}, plus rc and TOTAL.
proc ::t::grade {mag {items {}} {lab labs/01_stkinv} {name ""}} {
    if {$name eq ""} {set name [file tail [file dirname $mag]]}
    set run [file join $::t::root build tests grade-$name]
    set a [list grade [file join $::t::root $lab] $mag --run $run]
    if {[llength $items]} {lappend a --items [join $items ,]}
    lassign [::t::arlune {*}$a] rc out
    set r [dict create rc $rc out $out]
    foreach l [split $out \n] {
        if {[regexp {^(\S+) (ERROR|[0-9.]+)/([0-9.]+) ?(.*)$} $l -> id s m why]} {
            dict set r $id [list $s $m $why]
        }
    }
    return $r
}

# Lab 1's reference with the Magic edit of tests/cases/lab1/CASE.tcl applied,
# saved under the cell's own name in a fresh folder.  Returns its path.
proc ::t::damage {case {cell sky130_ar_sc_hd__stkinv_1} {labdir labs/01_stkinv} {casedir lab1}} {
    set d [::t::run case-$case]
    file copy [file join $::t::root $labdir ref $cell.mag] $d
    set f [open [file join $::t::root tests cases $casedir $case.tcl]]
    set edit [read $f]
    close $f
    set s [open [file join $d edit.tcl] w]
    puts $s "load $cell\nsnap internal\ndrc off\n$edit\nsave $cell\nputs EDITED\nquit -noprompt"
    close $s
    set out [::t::magic $d [file join $d edit.tcl]]
    if {![string match *EDITED* $out]} {error "case $case did not apply: $out"}
    return [file join $d $cell.mag]
}

# Header fields of a case file: breaks, lose, keep.
proc ::t::casehead {file} {
    set h [dict create breaks "" lose {} keep {}]
    set f [open $file]
    foreach l [split [read $f] \n] {
        if {[regexp {^# (breaks|lose|keep): (.*)$} $l -> k v]} {dict set h $k $v}
    }
    close $f
    return $h
}
