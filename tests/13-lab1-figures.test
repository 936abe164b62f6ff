# The figures the lab 1 grader reports (leakage of the extracted cell and of
# the extracted inv_1, both states, tt and ss) against the datasheet, whose
# figures tests/23-datasheet.test checks against the independent bench
# (char/bench/).  2 %: a factor of 2, swapped states or a wrong corner fail.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*
package require arlune

set cell sky130_ar_sc_hd__stkinv_1
set labdir [file join $::t::root labs/01_stkinv]
set ds [file join $::t::root views/datasheets/$cell.md]

# Datasheet row VALUE of FIGURE at CORNER: {ours peer} in pW.
proc sheet {figure corner} {
    set f [open $::ds]
    set t [read $f]
    close $f
    foreach l [split $t \n] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[string match "*`$figure`*" [lindex $c 1]] && [lindex $c 3] eq $corner} {
            return [list [lindex $c 4] [lindex $c 5]]
        }
    }
    error "no datasheet row $figure $corner"
}
proc near {a b tol} {expr {abs($a - $b) <= $tol * abs($b)}}

set corners {tt tt_025C_1v80 1.8 ss ss_100C_1v60 1.6}
lassign [::arlune::Setup $labdir [file join $labdir ref $cell.mag] [::t::run lab1-figures]] ctx
set n 0
foreach {c lib vdd} $corners {
    set m [dict get [::arlune::check::sim $ctx $c] metrics]
    foreach {st when} {a0 !A a1 A} {
        test lab1-figures.[incr n] "grader leakage $c $when, ours and inv_1, within 2 % of the datasheet" -body {
            lassign [sheet "leakage_total($when)" $lib] ours peer
            list [near [expr {[dict get $m leak_${c}_${st}_A] * $vdd * 1e12}] $ours 0.02] \
                 [near [expr {[dict get $m leak_${c}_${st}_peer_A] * $vdd * 1e12}] $peer 0.02]
        } -result {1 1}
    }
}

test lab1-figures.[incr n] {the check is not blind: ours against inv_1's figure fails} -body {
    set m [dict get [::arlune::check::sim $ctx tt] metrics]
    lassign [sheet "leakage_total(!A)" tt_025C_1v80] ours peer
    near [expr {[dict get $m leak_tt_a0_A] * 1.8 * 1e12}] $peer 0.02
} -result 0

test lab1-figures.[incr n] {the check is not blind: the A=1 figure against the A=0 row fails} -body {
    set m [dict get [::arlune::check::sim $ctx tt] metrics]
    lassign [sheet "leakage_total(!A)" tt_025C_1v80] ours peer
    near [expr {[dict get $m leak_tt_a1_A] * 1.8 * 1e12}] $ours 0.02
} -result 0

cleanupTests
