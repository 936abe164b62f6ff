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
#
# Lab 2's five-input cells (char/bench/arc5.sp, every sensitising state, the
# slowest state's arc against the table, which is the max over the states):
# the history effect needs a stack node that floats before the edge.  In
# core5_1 these are the two-high stacked inverters of B and E (both edges),
# and in its complex output gate the node between C's and B's n-stack and
# the p-node of C's branch (both edges of C) and the node above D's n-device
# (D's fall only: before D's rise that node is tied to VPWR); A's edges find
# every node tied.  Measured once (tt, every state, both points, 2-100 ns):
# B 3-7 %, C 1-7 %, D's fall 2-12 %, E 1-8 % faster after an opposite edge,
# A and D's rise within 0.3 % (no effect); so those seven arcs are checked.
# prim5_1 has no stacked inverter; its NAND2/OAI21 stack nodes give at most
# 2 % (A's rise, E's fall), far inside the 15 % bound: not checked here (its
# from-DC tables are tests/24's).  A case of a five-input cell names it
# (`cell`); its edit `hist5 PIN GROUP ROW COL MODE F` is `hist` on the table
# of PIN's arc, the after-edge figures the slowest state's.
# The bench simulates each cell on the netlist of its figures (`make
# bench-figures`, the product's ext.tcl), not on an extraction of its own.
# products: bench-figures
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
    # the arcs ({pin output-edge}) checked of each five-input cell (above)
    variable arcs5 {
        sky130_ar_sc_hd__core5_1 {{B rise} {B fall} {C rise} {C fall} {D fall} {E rise} {E fall}}
    }
}
proc ::ht::multi {cell} {expr {[llength [::arlune::cells::get $cell inputs]] > 1}}
proc ::ht::arcs {cell} {expr {[dict exists $::ht::arcs5 $cell] ? [dict get $::ht::arcs5 $cell] : {}}}
proc ::ht::libfile {cn} {file join [::damage::views $::ht::root] lib ${::ht::lib}__$cn.lib}
proc ::ht::fails {lines} {lmap l $lines {if {[lindex $l end] eq "PASS"} continue; set l}}

set ::bench::maxpar [expr {[info exists ::env(CHAR_JOBS)] ? min(3, $::env(CHAR_JOBS)) : 2}]
set ::bench::bdir [::t::run history-bench]
set ::ht::t0 [clock milliseconds]
foreach cell $::ht::cells {
    if {[::ht::multi $cell] && ![llength [::ht::arcs $cell]]} continue
    # the netlist of the bench's figures (make bench-figures), not one more extraction
    if {[catch {dict set ::bench::ext $cell [::t::benchnet $cell]} r]} {
        dict set ::ht::h $cell [dict create error $r]
        continue
    }
    if {[::ht::multi $cell]} {
        if {[catch {::bench::history5 $cell $::ht::cn [::ht::arcs $cell]} r]} {set r [dict create error $r]}
    } elseif {[catch {::bench::history $cell $::ht::cn} r]} {set r [dict create error $r]}
    dict set ::ht::h $cell $r
}
puts [format "history: bench %.1f s" [expr {([clock milliseconds] - $::ht::t0) / 1000.0}]]

# The `put` edit for `hist G I J MODE F` against the bench figures H of CELL
# (PIN: a five-input cell's `hist5 PIN G ...`, the slowest state's figures).
proc ::ht::put {cell h g i j mode f {pin ""}} {
    lassign [::arlune::cells::grid $cell] slews loads
    set where ""
    foreach w {small middle} {
        lassign [dict get $h points $w] s l
        if {[lindex $slews $i-1] == $s && [lindex $loads $j-1] == $l} {set where $w}
    }
    if {$where eq ""} {error "hist: ($i,$j) is neither the smallest nor the middle point"}
    if {$pin ne ""} {
        set after {}
        foreach t $::bench::hist_times {
            set S [dict get $h $t $pin]
            lappend after [tcl::mathfunc::max {*}[lmap w [dict keys $S] {dict get $S $w $where $g}]]
        }
        switch -glob -- $mode {
            bound {set v [expr {[tcl::mathfunc::min {*}$after] / (1.0 - $::bench::hist_bound)}]}
            side {set v [tcl::mathfunc::max {*}$after]}
            after:* {set v [lindex $after [lsearch -exact $::bench::hist_times [string range $mode 6 end]]]}
            default {error "hist: unknown mode $mode"}
        }
        return [list arc $pin put $g $i $j [format %.9g [expr {$v * $f}]]]
    }
    set after [lmap t $::bench::hist_times {dict get $h $t $where $g}]
    switch -glob -- $mode {
        bound {set v [expr {[tcl::mathfunc::min {*}$after] / (1.0 - $::bench::hist_bound)}]}
        side {set v [tcl::mathfunc::max {*}$after]}
        after:* {set v [dict get $h [string range $mode 6 end] $where $g]}
        default {error "hist: unknown mode $mode"}
    }
    list put $g $i $j [format %.9g [expr {$v * $f}]]
}

# The history check lines of CELL in Liberty file LIB against H.
proc ::ht::check {lib cell cn h} {
    if {[::ht::multi $cell]} {return [::bench::check_history5 $lib $cell $cn $h [::ht::arcs $cell]]}
    ::bench::check_history $lib $cell $cn $h
}

foreach cell $::ht::cells {
    if {![dict exists $::ht::h $cell]} continue
    # lines: 14 for a one-input cell, 7 per arc of a five-input cell
    test history-1.$cell "$cell at tt: the tables are the from-DC arc, no faster than after an opposite edge, which is at most 15 % faster" -body {
        set h [dict get $::ht::h $cell]
        if {[dict exists $h error]} {return [dict get $h error]}
        set lines [::ht::check [::ht::libfile $::ht::cn] $cell $::ht::cn $h]
        list [llength $lines] [join [::ht::fails $lines] \n]
    } -result [list [expr {[::ht::multi $cell] ? 7 * [llength [::ht::arcs $cell]] : 14}] {}]
}

set n 0
foreach f $::ht::cases {
    set c [::damage::load $f]
    incr n
    set cell [lindex [::damage::cells $f] 0]
    test history-2.$n "[file rootname [file tail $f]] on $cell: [dict get $c breaks] ([dict get $c expect])" -body {
        if {![dict exists $::ht::h $cell]} {return "no history bench for $cell"}
        set h [dict get $::ht::h $cell]
        if {[dict exists $h error]} {return [dict get $h error]}
        dict set c edits [lmap e [dict get $c edits] {
            switch -- [lindex $e 0] {
                hist {::ht::put $cell $h {*}[lrange $e 1 end]}
                hist5 {::ht::put $cell $h {*}[lrange $e 2 end] [lindex $e 1]}
                default {set e}
            }
        }]
        set bad [::damage::make $c $::ht::root [::t::run history-case-$n] $cell]
        ::damage::verdict $c [::ht::check $bad $cell [dict get $c from] $h]
    } -result [dict get $c expect]
}
puts [format "history: %.1f s" [expr {([clock milliseconds] - $::ht::t0) / 1000.0}]]

cleanupTests
