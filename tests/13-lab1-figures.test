# The figures the lab 1 grader reports (leakage of each extracted reference
# and of the extracted inv_1, both states, tt and ss) against each cell's
# datasheet, whose figures tests/23-datasheet.test checks against the
# independent bench (char/bench/).  2 %: a factor of 2, swapped states or a
# wrong corner fail.  Both references leak less than inv_1 at tt and at ss.
# The grader's figures are those of `make refs`'s grading (its run folder's
# metrics/sim_tt.txt and sim_ss.txt).
# products: refs
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*
package require arlune

set labdir [file join $::t::root labs/01_stkinv]
lassign [::arlune::Lab $labdir] lab cells

# Datasheet row VALUE of FIGURE at CORNER of CELL: {ours peer} in pW.
proc sheet {cell figure corner} {
    set f [open [file join $::t::root views/datasheets/$cell.md]]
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
set n 0
set run [dict get [::t::refs 01_stkinv] run]
foreach cell $cells {
    set s [::arlune::Short $cell]
    set peer [dict get [::arlune::cells::get $cell] peer]
    foreach {c lib vdd} $corners {
        set m($s,$c) [::t::metrics $run $s sim:$c]
        foreach {st when} {a0 !A a1 A} {
            test lab1-figures.[incr n] "$s: grader leakage $c $when within 2 % of the datasheet" -body {
                lassign [sheet $cell "leakage_total($when)" $lib] ours -
                near [expr {[dict get $m($s,$c) leak_${c}_${st}_A] * $vdd * 1e12}] $ours 0.02
            } -result 1
            if {$peer eq [dict get $lab peer]} {
                test lab1-figures.[incr n] "$s: grader's inv_1 leakage $c $when within 2 % of the datasheet's peer column" -body {
                    lassign [sheet $cell "leakage_total($when)" $lib] - p
                    near [expr {[dict get $m($s,$c) leak_${c}_${st}_peer_A] * $vdd * 1e12}] $p 0.02
                } -result 1
            }
            test lab1-figures.[incr n] "$s: leaks less than inv_1 at $c $when, as the lab demands" -body {
                expr {[dict get $m($s,$c) leak_${c}_${st}_ratio] < 1}
            } -result 1
        }
    }
}

set s [::arlune::Short [lindex $cells 0]]
test lab1-figures.[incr n] {the check is not blind: ours against inv_1's figure fails} -body {
    lassign [sheet [lindex $cells 0] "leakage_total(!A)" tt_025C_1v80] ours peer
    near [expr {[dict get $m($s,tt) leak_tt_a0_A] * 1.8 * 1e12}] $peer 0.02
} -result 0

test lab1-figures.[incr n] {the check is not blind: the A=1 figure against the A=0 row fails} -body {
    lassign [sheet [lindex $cells 0] "leakage_total(!A)" tt_025C_1v80] ours peer
    near [expr {[dict get $m($s,tt) leak_tt_a1_A] * 1.8 * 1e12}] $ours 0.02
} -result 0

cleanupTests
