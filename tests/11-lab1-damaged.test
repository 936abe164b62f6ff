# Damaged and just-past copies of lab 1's references (tests/cases/lab1/*.tcl
# on stkinv_1, tests/cases/lab1_2/*.tcl on stkinv_2, each naming its cell):
# each item named in a case's `lose:` line must lose points with a reason,
# each in `keep:` must keep full marks.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

# every damaged copy first, then their gradings side by side
set cases {}
set cmds {}
foreach file [lsort [glob [file join $::t::root tests cases lab1* *.tcl]]] {
    set casedir [file tail [file dirname $file]]
    set case [file rootname [file tail $file]]
    set h [::t::casehead $file]
    set mag [::t::damage $case [dict get $h cell] labs/01_stkinv $casedir]
    lassign [::t::gradecmd $mag [concat [dict get $h lose] [dict get $h keep]] labs/01_stkinv \
        $casedir-$case [dict get $h cell]] cmd pre
    lappend cases [list $casedir $case $h $pre]
    lappend cmds $cmd
}
set n 0
foreach c $cases g [::t::parallel $cmds] {
    lassign $c casedir case h pre
    test lab1-dmg.[incr n] "$casedir/$case: [dict get $h breaks]" -body {
        set r [::t::graded {*}$g $pre]
        set wrong {}
        foreach id [dict get $h lose] {
            if {![dict exists $r $id]} {lappend wrong "$id not graded"; continue}
            lassign [dict get $r $id] s m why
            if {$s eq "ERROR" || $s >= $m || [string length $why] < 10} {lappend wrong "$id kept: [dict get $r $id]"}
        }
        foreach id [dict get $h keep] {
            if {![dict exists $r $id]} {lappend wrong "$id not graded"; continue}
            lassign [dict get $r $id] s m why
            if {$s ne $m} {lappend wrong "$id lost: [dict get $r $id]"}
        }
        list [dict get $r rc] $wrong
    } -result {0 {}}
}

cleanupTests
