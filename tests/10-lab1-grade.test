# Lab 1's grader on the references (full marks for both cells, handed in as a
# folder or as two files) and on the stubs (lose points with reasons); a
# hand-in without _2 loses _2's items with a reason; the results.json shape
# Gradescope reads.  The folder is `make refs`'s grading (run_autograder on a
# copy of ref/, build/refs/01_stkinv/), built once for every file that reads it.
# products: refs
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

set lab [file join $::t::root labs/01_stkinv]
set cells [::arlune::cells::oflab 01_stkinv]
set refdir [file join $lab ref]
# the references' folder as make refs graded it
set refs [::t::refs 01_stkinv]
set refrc [dict get $refs rc]
set refout [join [dict get $refs lines] \n]
set json [dict get $refs json]
# and the two reference files handed in one by one
set filesgraded [::t::arlune grade $lab {*}[lmap c $cells {file join $refdir $c.mag}] --run [::t::folder grade-ref-files]]

test lab1-grade.0 {the cell table gives lab 1 its two cells, _1 and _2} -body {
    set cells
} -result {sky130_ar_sc_hd__stkinv_1 sky130_ar_sc_hd__stkinv_2}

test lab1-grade.1 {the references' folder (make refs) exits 0 with full marks} -body {
    list $refrc [lindex [split $refout \n] end]
} -result {0 {TOTAL 100/100}}

test lab1-grade.2 {every item of both references scores its maximum with reason ok} -body {
    set bad {}
    set ids {}
    foreach l [lrange [split $refout \n] 0 end-1] {
        if {![regexp {^(\S+) ([0-9.]+)/([0-9.]+) ok$} $l -> id s m] || $s != $m} {lappend bad $l}
        lappend ids [lindex [split $id .] 0]
    }
    list $bad [lsort -unique $ids]
} -result {{} {stkinv_1 stkinv_2}}

test lab1-grade.3 {the references' results.json has Gradescope's fields and sums to the total} -body {
    package require json
    set f [open $json]
    set d [json::json2dict [read $f]]
    close $f
    set sum 0; set max 0; set keys {}
    foreach t [dict get $d tests] {
        lappend keys [lsort [dict keys $t]]
        set sum [expr {$sum + [dict get $t score]}]
        set max [expr {$max + [dict get $t max_score]}]
    }
    list [lsort -unique $keys] $sum $max [dict get $d score]
} -result {{{max_score name output score}} 100.0 100.0 100}

test lab1-grade.3b {the two reference files handed in one by one grade as the folder} -body {
    lassign $filesgraded rc out
    list $rc [lindex [split $out \n] end]
} -result {0 {TOTAL 100/100}}

test lab1-grade.4 {the stubs exit 0, lose points and say why on every lost item} -body {
    set r [::t::grade [file join $lab stub] {} labs/01_stkinv stub *]
    set lost 0; set silent {}; set cellslost {}
    dict for {id v} $r {
        if {$id in {rc out TOTAL}} continue
        lassign $v s m why
        if {$s < $m} {
            incr lost
            lappend cellslost [lindex [split $id .] 0]
            if {[string length $why] < 10} {lappend silent $id}
        }
    }
    list [dict get $r rc] [expr {$lost >= 20}] $silent [lsort -unique $cellslost]
} -result {0 1 {} {stkinv_1 stkinv_2}}

# The kit's inv_1 with one floating met1 square added: no longer the kit cell
# to the views' XOR (a plain copy scores 0, tests/cases/hostile/kit-renamed),
# but a cell that leaks exactly as inv_1 does.
proc inv1plus {file} {
    set f [open [file join $::t::pdk_root $::t::pdk libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag]]
    set t [read $f]
    close $f
    set f [open $file w]
    puts -nonewline $f [string map [list "<< metal1 >>\n" "<< metal1 >>\nrect 100 250 160 310\n"] $t]
    close $f
}

test lab1-grade.5 {the kit's inv_1 (plus a floating met1 square) as the cell leaks as much as inv_1: leakage is lost} -body {
    set d [::t::run lab1-inv1]
    inv1plus [file join $d sky130_ar_sc_hd__stkinv_1.mag]
    set r [::t::grade [file join $d sky130_ar_sc_hd__stkinv_1.mag] {leakage function.tt lvs}]
    list [lindex [dict get $r leakage] 0] [lindex [dict get $r function.tt] 0] [lindex [dict get $r lvs] 0] \
        [regexp {leak_tt_a0_ratio = 1.0, needs < 1} [dict get $r leakage]]
} -result {0 3 0 1}

test lab1-grade.6 {a hand-in with _2 missing: every _2 item lost with a reason naming the file, _1 graded, no crash} -body {
    set d [::t::run lab1-no2]
    file copy [file join $refdir sky130_ar_sc_hd__stkinv_1.mag] $d
    set r [::t::grade $d {} labs/01_stkinv no2 *]
    set two {}; set one {}
    dict for {id v} $r {
        lassign $v s m why
        if {[string match stkinv_2.* $id]} {
            lappend two [expr {$s == 0 && [string match "no sky130_ar_sc_hd__stkinv_2.mag in the hand-in*" $why]}]
        } elseif {[string match stkinv_1.* $id]} {
            lappend one [expr {$s == $m}]
        }
    }
    list [dict get $r rc] [lsort -unique $two] [llength $two] [lsort -unique $one] [lindex [dict get $r TOTAL] 0]
} -result {0 1 16 1 50}

test lab1-grade.7 {_2 whose leakage equals inv_1's (inv_1 plus a met1 square as _2): _2's leakage is lost} -body {
    set d [::t::run lab1-inv1as2]
    inv1plus [file join $d sky130_ar_sc_hd__stkinv_2.mag]
    set r [::t::grade [file join $d sky130_ar_sc_hd__stkinv_2.mag] {leakage function.tt}]
    list [lindex [dict get $r leakage] 0] [lindex [dict get $r function.tt] 0] \
        [regexp {leak_tt_a0_ratio = 1.0, needs < 1} [dict get $r leakage]] \
        [regexp {leak_tt_a1_ratio = 1.0, needs < 1} [dict get $r leakage]]
} -result {0 3 1 1}

test lab1-grade.8 {--items naming nothing of the lab is bad usage (exit 2), not a zero score} -body {
    lassign [::t::arlune grade $lab $refdir --run [::t::folder grade-noitems] --items nosuch] rc out
    list $rc [string match "*names no item*" $out]
} -result {2 1}

test lab1-grade.9 {make refs's folder read as a grading: as built it reads; without rc, with a word for the exit code, with no run folder or with two it is an error, never a score} -body {
    set r {}
    foreach edit {none norc word zero two} {
        set d [::t::run lab1-refs-$edit]
        if {$edit ne "zero"} {file mkdir [file join $d arlune-run.a]}
        ::arlune::spit [file join $d out.txt] "arlune: lab labs/01_stkinv\nTOTAL 100/100\n"
        ::arlune::spit [file join $d rc] [expr {$edit eq "word" ? "ok" : 0}]\n
        if {$edit eq "norc"} {file delete [file join $d rc]}
        if {$edit eq "two"} {file mkdir [file join $d arlune-run.b]}
        lappend r [catch {dict get [::t::refs 01_stkinv $d] lines} e]
    }
    set r
} -result {0 1 1 1 1}

cleanupTests
