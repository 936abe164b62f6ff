# Lab 1's grader on the reference (full marks) and on the stub (loses points
# with reasons); the results.json shape Gradescope reads.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

set ref [file join $::t::root labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag]
set stub [file join $::t::root labs/01_stkinv/stub/sky130_ar_sc_hd__stkinv_1.mag]
set json [file join [::t::run lab1-json] results.json]
lassign [::t::arlune grade [file join $::t::root labs/01_stkinv] $ref \
    --run [file join $::t::root build tests grade-ref] --json $json] refrc refout

test lab1-grade.1 {the reference exits 0 with full marks} -body {
    list $refrc [lindex [split $refout \n] end]
} -result {0 {TOTAL 100/100}}

test lab1-grade.2 {every item of the reference scores its maximum with reason ok} -body {
    set bad {}
    foreach l [lrange [split $refout \n] 0 end-1] {
        if {![regexp {^(\S+) ([0-9.]+)/([0-9.]+) ok$} $l -> id s m] || $s != $m} {lappend bad $l}
    }
    set bad
} -result {}

test lab1-grade.3 {the reference's results.json has Gradescope's fields and sums to the total} -body {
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
} -result {{{max_score name output score}} 100 100 100}

test lab1-grade.4 {the stub exits 0, loses points and says why on every lost item} -body {
    set r [::t::grade $stub {} labs/01_stkinv stub]
    set lost 0; set silent {}
    dict for {id v} $r {
        if {$id in {rc out TOTAL}} continue
        lassign $v s m why
        if {$s < $m} {
            incr lost
            if {[string length $why] < 10} {lappend silent $id}
        }
    }
    list [dict get $r rc] [expr {$lost >= 10}] $silent
} -result {0 1 {}}

test lab1-grade.5 {the kit's inv_1 submitted as the cell leaks as much as inv_1: leakage is lost} -body {
    set d [::t::run lab1-inv1]
    file copy [file join $::t::pdk_root $::t::pdk libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag] \
        [file join $d sky130_ar_sc_hd__stkinv_1.mag]
    set r [::t::grade [file join $d sky130_ar_sc_hd__stkinv_1.mag] {leakage function.tt lvs}]
    list [lindex [dict get $r leakage] 0] [lindex [dict get $r function.tt] 0] [lindex [dict get $r lvs] 0] \
        [regexp {leak_tt_a0_ratio = 1.0, needs < 1} [dict get $r leakage]]
} -result {0 6 0 1}

cleanupTests
