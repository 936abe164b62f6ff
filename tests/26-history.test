# History: every arc of the Liberty starts from the DC state (char/README.md).
# The stack's floating middle node remembers an earlier opposite edge, which
# makes the next edge faster; the tables are the slower, from-DC figure (the
# pessimistic side for max delay), and this file bounds the difference.  For
# every cell of the cell table at tt, the independent bench (char/bench/
# history.sp) simulates the arc from DC and after an opposite edge 2, 10 and
# 100 ns earlier, at the smallest and the middle grid points: the committed
# table must be the from-DC figure at the smallest point (arc tolerance), and
# the after-edge arc no slower than the table and at most 15 % faster.  The
# damaged copies in tests/cases/char/hist-*.case must be caught (or pass, as
# each says); their edit `hist GROUP ROW COL MODE F` sets one value of the
# first cell's table to F times the limit of MODE from the bench's figures:
#   bound   the largest value the bound allows (fastest after-edge / (1 - 15 %))
#   side    the smallest value the side allows (slowest after-edge figure)
#   after:T the after-edge figure T ns after the opposite edge
# The committed files are views/lib/, or $ARLUNE_VIEWS/lib/ when set.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root tests cases char damage.tcl]
source [file join $::t::root char bench bench.tcl]

namespace eval ::ht {
    variable root $::t::root
    variable lib [dict get [::arlune::cells::table] library]
    variable cells [::arlune::cells::names]
    variable cn tt_025C_1v80
    variable cases [lsort [glob [file join $::t::root tests cases char hist-*.case]]]
    variable h {}
}
proc ::ht::libfile {cn} {file join [::damage::views $::ht::root] lib ${::ht::lib}__$cn.lib}
proc ::ht::fails {lines} {lmap l $lines {if {[lindex $l end] eq "PASS"} continue; set l}}

set ::bench::maxpar [expr {[info exists ::env(CHAR_JOBS)] ? min(3, $::env(CHAR_JOBS)) : 2}]
set ::bench::bdir [::t::run history-bench]
foreach cell $::ht::cells {
    if {[catch {::bench::history $cell $::ht::cn} r]} {set r [dict create error $r]}
    dict set ::ht::h $cell $r
}

# The `put` edit for `hist G I J MODE F` against the bench figures H of CELL.
proc ::ht::put {cell h g i j mode f} {
    lassign [::arlune::cells::grid $cell] slews loads
    set where ""
    foreach w {small middle} {
        lassign [dict get $h points $w] s l
        if {[lindex $slews $i-1] == $s && [lindex $loads $j-1] == $l} {set where $w}
    }
    if {$where eq ""} {error "hist: ($i,$j) is neither the smallest nor the middle point"}
    set after [lmap t $::bench::hist_times {dict get $h $t $where $g}]
    switch -glob -- $mode {
        bound {set v [expr {[tcl::mathfunc::min {*}$after] / (1.0 - $::bench::hist_bound)}]}
        side {set v [tcl::mathfunc::max {*}$after]}
        after:* {set v [dict get $h [string range $mode 6 end] $where $g]}
        default {error "hist: unknown mode $mode"}
    }
    list put $g $i $j [format %.9g [expr {$v * $f}]]
}

foreach cell $::ht::cells {
    test history-1.$cell "$cell at tt: the tables are the from-DC arc, no faster than after an opposite edge, which is at most 15 % faster" -body {
        set h [dict get $::ht::h $cell]
        if {[dict exists $h error]} {return [dict get $h error]}
        set lines [::bench::check_history [::ht::libfile $::ht::cn] $cell $::ht::cn $h]
        list [llength $lines] [join [::ht::fails $lines] \n]
    } -result {14 {}}
}

set n 0
foreach f $::ht::cases {
    set c [::damage::load $f]
    incr n
    test history-2.$n "[file rootname [file tail $f]]: [dict get $c breaks] ([dict get $c expect])" -body {
        set cell [lindex $::ht::cells 0]
        set h [dict get $::ht::h $cell]
        if {[dict exists $h error]} {return [dict get $h error]}
        dict set c edits [lmap e [dict get $c edits] {
            if {[lindex $e 0] eq "hist"} {::ht::put $cell $h {*}[lrange $e 1 end]} else {set e}
        }]
        set bad [::damage::make $c $::ht::root [::t::run history-case-$n]]
        ::damage::verdict $c [::bench::check_history $bad $cell [dict get $c from] $h]
    } -result [dict get $c expect]
}

cleanupTests
