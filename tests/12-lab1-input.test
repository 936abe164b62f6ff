# Bad input gets a clear lost-point reason, never a crash, and never changes
# the student's file or folder; a grader fault is the grader's, not the student's.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

set lab [file join $::t::root labs/01_stkinv]
set ref [file join $::t::root labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag]
set cell sky130_ar_sc_hd__stkinv_1

# A student folder holding FILE with TEXT.
proc student {name text {file sky130_ar_sc_hd__stkinv_1.mag}} {
    set d [::t::run input-$name]
    set f [open [file join $d $file] wb]
    puts -nonewline $f $text
    close $f
    file join $d $file
}
# Folder listing with sizes and contents, to show nothing changed.
proc snapshot {dir} {
    lmap f [lsort [glob -nocomplain -directory $dir *]] {
        set h [open $f rb]; set t [read $h]; close $h
        list [file tail $f] [file mtime $f] $t
    }
}
proc refText {} {
    set f [open $::ref]; set t [read $f]; close $f
    return $t
}
# Grade; every item must be present with score 0 and the reason pattern.
proc allLost {mag pattern} {
    set r [::t::grade $mag]
    set bad {}
    dict for {id v} $r {
        if {$id in {rc out name TOTAL}} continue
        lassign $v s m why
        if {$s ne "0" || ![string match $pattern $why]} {lappend bad "$id $v"}
    }
    list [dict get $r rc] [dict size $r] $bad
}

test lab1-input.1 {an empty file loses every item with "is empty"} -body {
    allLost [student empty ""] "*is empty*"
} -result {0 19 {}}

test lab1-input.2 {a file that is not Magic layout loses every item with a reason} -body {
    allLost [student garbage "GDSII\x00\x01 not a layout"] "*could not be read*"
} -result {0 19 {}}

test lab1-input.3 {a truncated .mag (a rect cut short) names the bad line} -body {
    set t [refText]
    set t [string range $t 0 [expr {[string first "rect 136 47 172 131" $t] + 12}]]
    allLost [student truncated $t] "*line *bad rect*"
} -result {0 19 {}}

test lab1-input.4 {a .mag for another tech loses every item saying so} -body {
    allLost [student othertech [string map {"tech sky130A" "tech nokit"} [refText]]] "*not sky130A*"
} -result {0 19 {}}

test lab1-input.5 {a missing file loses every item with "no file"} -body {
    allLost [file join [::t::run input-missing] $cell.mag] "*no file*"
} -result {0 19 {}}

test lab1-input.6 {a missing pin Y: pins lose it by name, simulation says why, no crash} -body {
    set t [refText]
    regsub -all {flabel locali [0-9 ]+FreeSans 200 0 0 0 Y\nport 6 nsew signal output\n} $t {} t
    set r [::t::grade [student nopin $t] {pins function.tt lvs}]
    list [dict get $r rc] [expr {[lindex [dict get $r pins] 0] < 4}] \
        [string match "*no port label: Y*" [dict get $r pins]] \
        [lindex [dict get $r function.tt] 0] [string match "*no port Y*" [dict get $r function.tt]]
} -result {0 1 1 0 1}

test lab1-input.6b {no boundary (FIXED_BBOX removed): the items that need it say so, no crash} -body {
    regsub -line {^string FIXED_BBOX .*$} [refText] {} t
    set r [::t::grade [student nobbox $t] {height width access drc.magic drc.klayout lvs}]
    set said {}
    foreach id {height access drc.magic drc.klayout} {
        lappend said [string match "*no FIXED_BBOX*" [lindex [dict get $r $id] 2]]
    }
    list [dict get $r rc] $said [lindex [dict get $r lvs] 0]
} -result {0 {1 1 1 1} 10}

test lab1-input.6c {a .mag saved with Windows line ends grades as the same layout} -body {
    set r [::t::grade [student crlf [string map {\n \r\n} [refText]]] {drc.magic lvs access}]
    list [dict get $r rc] [lindex [dict get $r drc.magic] 0] [lindex [dict get $r lvs] 0] [lindex [dict get $r access] 0]
} -result {0 7.50 10 3}

test lab1-input.7 {a file with the wrong cell name loses the name item and is still graded} -body {
    set r [::t::grade [student wrongname [refText] inverter.mag] {name height drc.magic}]
    list [dict get $r rc] [lindex [dict get $r name] 0] [string match "*must be $cell.mag*" [dict get $r name]] \
        [lindex [dict get $r height] 0] [lindex [dict get $r drc.magic] 0]
} -result {0 0 1 1 7.50}

test lab1-input.8 {label text that looks like Tcl is never evaluated} -body {
    set marker [file join [::t::run input-inject-marker] pwned]
    set t [string map [list "0 FreeSans 200 0 0 0 A\n" "0 FreeSans 200 0 0 0 \[exec touch $marker\]\n"] [refText]]
    set r [::t::grade [student inject $t] {pins}]
    list [dict get $r rc] [file exists $marker] [expr {[lindex [dict get $r pins] 0] < 4}]
} -result {0 0 1}

test lab1-input.9 {grading never changes the student's file or adds to its folder} -body {
    set mag [student untouched [refText]]
    set before [snapshot [file dirname $mag]]
    after 1100
    ::t::grade $mag {drc.magic lvs function.tt}
    expr {[snapshot [file dirname $mag]] eq $before}
} -result 1

test lab1-input.10 {a broken file is not changed either} -body {
    set mag [student untouched-broken "magic\ntech sky130A\nrect 1 2\n"]
    set before [snapshot [file dirname $mag]]
    ::t::grade $mag
    expr {[snapshot [file dirname $mag]] eq $before}
} -result 1

test lab1-input.11 {a tool that cannot run is a grader error (exit 3), not a lost point} -body {
    set d [::t::run input-nomagic]
    set bin [file join $d bin]
    file mkdir $bin
    # a PATH where magic fails as a missing or broken tool would
    set f [open [file join $bin magic] w]; puts $f "#!/bin/sh\nexit 127"; close $f
    file attributes [file join $bin magic] -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    try {
        lassign [::t::arlune grade $lab $ref --run [file join $d run] --items stkinv_1] rc out
    } finally {
        set env(PATH) $saved
    }
    list $rc [string match "*grader error*" $out] [regexp -line {^\S+ 0/} $out]
} -result {3 1 0}

test lab1-input.12 {a tool failing inside one item marks that item ERROR, others graded, and no results.json is written} -body {
    set d [::t::run input-noklayout]
    set bin [file join $d bin]
    file mkdir $bin
    set f [open [file join $bin klayout] w]; puts $f "#!/bin/sh\nexit 1"; close $f
    file attributes [file join $bin klayout] -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    try {
        lassign [::t::arlune grade $lab $ref --run [file join $d run] --items stkinv_1.drc.klayout,stkinv_1.height \
            --json [file join $d results.json]] rc out
    } finally {
        set env(PATH) $saved
    }
    list $rc [regexp -line {^stkinv_1.drc.klayout ERROR/5 grader error: klayout failed} $out] [regexp -line {^stkinv_1.height 1/1 ok$} $out] \
        [file exists [file join $d results.json]]
} -result {3 1 1 0}

cleanupTests
