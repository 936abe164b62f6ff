# Independent bench (char/bench/: hand-written decks, own measurement, own
# Liberty reader) against the committed Liberty at tt and ss, for every cell of
# the cell table (cells.tcl); the damaged copies in tests/cases/char/bench-*.case
# must be caught (or pass, as each says).  The committed files are views/lib/,
# or $ARLUNE_VIEWS/lib/ when set (a regenerated set, checked before commit).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root tests cases char damage.tcl]
source [file join $::t::root char bench bench.tcl]

namespace eval ::it {
    variable root $::t::root
    variable lib [dict get [::arlune::cells::table] library]
    variable cells [::arlune::cells::names]
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable cases [lsort [glob [file join $::t::root tests cases char bench-*.case]]]
}
proc ::it::libfile {cn} {file join [::damage::views $::it::root] lib ${::it::lib}__$cn.lib}
proc ::it::fails {lines} {lmap l $lines {if {[lindex $l end] eq "PASS"} continue; set l}}

set ::bench::maxpar [expr {[info exists ::env(CHAR_JOBS)] ? min(3, $::env(CHAR_JOBS)) : 2}]
set ::it::res [::bench::run $::it::cells $::it::corners [::t::run independent-bench]]

foreach cn $::it::corners {
    foreach cell $::it::cells {
        test independent-1.$cn.$cell "the committed $cn Liberty agrees with the bench in every check for $cell" -body {
            set lines [::bench::check_lib [::it::libfile $cn] $cell $cn [dict get $::it::res $cell $cn]]
            list [expr {[llength $lines] >= 26}] [join [::it::fails $lines] \n]
        } -result {1 {}}

        test independent-2.$cn.$cell "the bench checks every Liberty entry type of $cell at $cn" -body {
            set lines [::bench::check_lib [::it::libfile $cn] $cell $cn [dict get $::it::res $cell $cn]]
            set items [lmap l $lines {lindex $l 3}]
            set missing {}
            foreach k {cell_rise@on cell_fall@on rise_transition@on fall_transition@on rise_power@on fall_power@on
                       cell_rise@off cell_fall@off rise_transition@off fall_transition@off
                       capacitance rise_capacitance fall_capacitance leakage_power(!A) leakage_power(A)
                       cell_leakage_power timing_sense function area voltage temperature
                       default_max_transition max_transition(A) max_transition(Y)
                       max_capacitance@table max_capacitance@sim} {
                if {$k ni $items} {lappend missing $k}
            }
            set missing
        } -result {}

        test independent-3.$cn.$cell "the bench's input ramp for $cell has the stated 20-80 % slew at $cn" -body {
            set s [dict get $::it::res $cell $cn input_slew]
            set want [dict get [::bench::spec $cell] on_slew]
            expr {abs($s - $want) < 1e-3 * $want}
        } -result 1
    }
}

# The bench reads the cell table (data, through ::arlune::cells) and nothing of
# the characteriser; the characteriser names none of the bench's decks.
test independent-4 {the bench shares no code with the characteriser and its decks are hand-written} -body {
    set r {}
    set f [open [file join $::it::root char bench bench.tcl]]; set t [read $f]; close $f
    regsub -all -line {^\s*#.*$} $t "" code
    foreach w {::char:: ::libcmp:: ::libread:: ::datasheet:: char.tcl liberty.tcl libcompare.tcl libread.tcl
               corners.tcl datasheet.tcl} {
        if {[string first $w $code] >= 0} {lappend r "bench.tcl uses $w"}
    }
    if {[regexp -line {^\s*source\s} $code]} {lappend r "bench.tcl sources a file"}
    foreach u [lsort -unique [regexp -all -inline {::arlune::[\w:]+} $code]] {
        if {![regexp {^::arlune::cells::(names|get|grid|layout|table)$} $u]} {lappend r "bench.tcl uses $u (only the cell table's accessors)"}
    }
    foreach s {char.tcl liberty.tcl libcompare.tcl libread.tcl corners.tcl} {
        set f [open [file join $::it::root char $s]]; set t [read $f]; close $f
        foreach d {arc.sp leak.sp maxcap.sp history.sp bench/ ::bench::} {
            if {[string first $d $t] >= 0} {lappend r "$s mentions $d"}
        }
    }
    join $r \n
} -result {}

# A case damages the first table of its name in one cell's group: the table's
# first cell, or every cell for the factor-2, swap, sense and min-for-max cases.
set n 0
foreach f $::it::cases {
    set c [::damage::load $f]
    foreach cell [::damage::cells $f] {
        incr n
        test independent-5.$n "[file rootname [file tail $f]] on $cell: [dict get $c breaks] ([dict get $c expect])" -body {
            set d [::t::run independent-case-$n]
            set bad [::damage::make $c $::it::root $d $cell]
            set cn [dict get $c from]
            ::damage::verdict $c [::bench::check_lib $bad $cell $cn [dict get $::it::res $cell $cn]]
        } -result [dict get $c expect]
    }
}

cleanupTests
