# Independent bench (char/bench/: hand-written decks, own measurement, own
# Liberty reader) against the committed Liberty at tt and ss; the damaged copies
# in tests/cases/char/bench-*.case must be caught (or pass, as each says).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root tests cases char damage.tcl]
source [file join $::t::root char bench bench.tcl]

namespace eval ::it {
    variable root $::t::root
    variable lib sky130_ar_sc_hd
    variable cell sky130_ar_sc_hd__stkinv_1
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable cases [lsort [glob [file join $::t::root tests cases char bench-*.case]]]
}
proc ::it::libfile {cn} {file join $::it::root views lib ${::it::lib}__$cn.lib}
proc ::it::fails {lines} {lmap l $lines {if {[lindex $l end] eq "PASS"} continue; set l}}

if {[info exists ::env(CHAR_JOBS)]} {set ::bench::maxpar [expr {min(3, $::env(CHAR_JOBS))}]}
set ::it::res [::bench::run [list $::it::cell] $::it::corners [::t::run independent-bench]]

foreach cn $::it::corners {
    test independent-1.$cn "the committed $cn Liberty agrees with the bench in every check" -body {
        set lines [::bench::check_lib [::it::libfile $cn] $::it::cell $cn [dict get $::it::res $::it::cell $cn]]
        list [expr {[llength $lines] >= 21}] [join [::it::fails $lines] \n]
    } -result {1 {}}

    test independent-2.$cn "the bench checks every Liberty entry type at $cn" -body {
        set lines [::bench::check_lib [::it::libfile $cn] $::it::cell $cn [dict get $::it::res $::it::cell $cn]]
        set items [lmap l $lines {lindex $l 3}]
        set missing {}
        foreach k {cell_rise@on cell_fall@on rise_transition@on fall_transition@on rise_power@on fall_power@on
                   cell_rise@off cell_fall@off rise_transition@off fall_transition@off
                   capacitance rise_capacitance fall_capacitance leakage_power(!A) leakage_power(A)
                   cell_leakage_power timing_sense function area voltage temperature} {
            if {$k ni $items} {lappend missing $k}
        }
        set missing
    } -result {}

    test independent-3.$cn "the bench's input ramp has the stated 20-80 % slew at $cn" -body {
        set s [dict get $::it::res $::it::cell $cn input_slew]
        expr {abs($s - $::bench::on_slew) < 1e-3 * $::bench::on_slew}
    } -result 1
}

test independent-4 {the bench shares no code with the characteriser and its decks are hand-written} -body {
    set r {}
    set f [open [file join $::it::root char bench bench.tcl]]; set t [read $f]; close $f
    regsub -all -line {^\s*#.*$} $t "" code
    foreach w {::char:: ::libcmp:: ::libread:: char.tcl liberty.tcl libcompare.tcl libread.tcl cells.tcl} {
        if {[string first $w $code] >= 0} {lappend r "bench.tcl uses $w"}
    }
    if {[regexp -line {^\s*source\s} $code]} {lappend r "bench.tcl sources a file"}
    foreach s {char.tcl liberty.tcl libcompare.tcl libread.tcl} {
        set f [open [file join $::it::root char $s]]; set t [read $f]; close $f
        foreach d {arc.sp leak.sp bench/} {
            if {[string first $d $t] >= 0} {lappend r "$s mentions $d"}
        }
    }
    join $r \n
} -result {}

set n 0
foreach f $::it::cases {
    set c [::damage::load $f]
    incr n
    test independent-5.$n "[file rootname [file tail $f]]: [dict get $c breaks] ([dict get $c expect])" -body {
        set d [::t::run independent-case-$n]
        set bad [::damage::make $c $::it::root $d]
        set cn [dict get $c from]
        set lines [::bench::check_lib $bad $::it::cell $cn [dict get $::it::res $::it::cell $cn]]
        expr {[llength [::it::fails $lines]] ? "caught" : "pass"}
    } -result [dict get $c expect]
}

cleanupTests
