# Datasheet: for every cell of the cell table (cells.tcl), every figure (the
# cell and its kit peer from the table, tt and ss) agrees with the independent
# bench; the cell's figures agree with the committed Liberty; the peer is
# characterised here, not read from the kit's Liberty; the damaged copies in
# tests/cases/char/ds-*.case (of the first cell's datasheet) must be caught (or
# pass, as each says).  The committed files are views/, or $ARLUNE_VIEWS when
# set (a regenerated set, checked before commit).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root tests cases char damage.tcl]
source [file join $::t::root char bench bench.tcl]
source [file join $::t::root char libcompare.tcl]

namespace eval ::dt {
    variable root $::t::root
    variable lib [dict get [::arlune::cells::table] library]
    variable cells [::arlune::cells::names]
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable cases [lsort [glob [file join $::t::root tests cases char ds-*.case]]]
}
proc ::dt::peer {cell} {::arlune::cells::get $cell peer}
proc ::dt::ds {cell} {file join [::damage::views $::dt::root] datasheets $cell.md}
proc ::dt::fails {lines} {lmap l $lines {if {[lindex $l end] eq "PASS"} continue; set l}}
proc ::dt::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
# Datasheet rows as {key corner ours peer}.
proc ::dt::rows {file} {
    set r {}
    foreach l [split [slurp $file] \n] {
        if {![regexp {^\|.*`([^`]+)`.*\|} $l -> key]} continue
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        lappend r [list $key [lindex $c 2] [lindex $c 3] [lindex $c 4]]
    }
    return $r
}

set ::bench::maxpar [expr {[info exists ::env(CHAR_JOBS)] ? min(3, $::env(CHAR_JOBS)) : 2}]
set ::dt::res [::bench::run [lsort -unique [concat $::dt::cells [lmap c $::dt::cells {::dt::peer $c}]]] \
                   $::dt::corners [::t::run datasheet-bench]]

foreach cell $::dt::cells {
    test datasheet-1.$cell "every figure of $cell's datasheet agrees with the independent bench" -body {
        set lines [::bench::check_datasheet [::dt::ds $cell] $cell [::dt::peer $cell] $::dt::res]
        list [llength $lines] [join [::dt::fails $lines] \n]
    } -result {58 {}}

    test datasheet-2.$cell "$cell's datasheet has area, delay, leakage per state (split) and switching energy at tt and ss" -body {
        set have [lmap r [::dt::rows [::dt::ds $cell]] {list [lindex $r 0] [lindex $r 1]}]
        set missing {}
        foreach k {capacitance cell_rise cell_fall rise_transition fall_transition cycle_energy
                   leakage_total(!A) leakage_channel(!A) leakage_body(!A)
                   leakage_total(A) leakage_channel(A) leakage_body(A) cell_leakage} {
            foreach cn $::dt::corners {
                if {[list $k $cn] ni $have} {lappend missing "$k $cn"}
            }
        }
        if {[list area -] ni $have} {lappend missing area}
        set missing
    } -result {}

    test datasheet-3.$cell "$cell's datasheet figures are the committed Liberty's (to the datasheet's 4 digits)" -body {
        set r {}
        foreach cn $::dt::corners {
            set lib [::libcmp::flatten [::libcmp::read_file [file join [::damage::views $::dt::root] lib ${::dt::lib}__$cn.lib]]]
            set c $cell
            set want [dict create \
                area [dict get $lib [list $c - area -]] \
                capacitance [expr {[dict get $lib [list $c A capacitance -]] * 1e3}] \
                cell_rise [expr {[dict get $lib [list $c Y cell_rise(A) 4,4]] * 1e3}] \
                cell_fall [expr {[dict get $lib [list $c Y cell_fall(A) 4,4]] * 1e3}] \
                rise_transition [expr {[dict get $lib [list $c Y rise_transition(A) 4,4]] * 1e3}] \
                fall_transition [expr {[dict get $lib [list $c Y fall_transition(A) 4,4]] * 1e3}] \
                leakage_total(!A) [expr {[dict get $lib [list $c - leakage_power(!A) -]] * 1e3}] \
                leakage_total(A) [expr {[dict get $lib [list $c - leakage_power(A) -]] * 1e3}] \
                cell_leakage [expr {[dict get $lib [list $c - cell_leakage_power -]] * 1e3}]]
            foreach row [::dt::rows [::dt::ds $cell]] {
                lassign $row k rc us
                if {![dict exists $want $k] || ($rc ne $cn && $rc ne "-")} continue
                set w [dict get $want $k]
                if {abs($us - $w) > 1e-3 * abs($w)} {lappend r "$k $rc: datasheet $us, Liberty $w"}
            }
        }
        join $r \n
    } -result {}

    test datasheet-4.$cell "$cell's peer is characterised here: its tt rise delay is not the kit Liberty's" -body {
        set kit [::libcmp::flatten [::libcmp::read_file [file join $::t::pdk_root $::t::pdk libs.ref \
                     sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
        set peer [::dt::peer $cell]
        set k [expr {[dict get $kit [list $peer Y cell_rise(A) 4,4]] * 1e3}]
        set ds {}
        foreach r [::dt::rows [::dt::ds $cell]] {
            if {[lindex $r 0] eq "cell_rise" && [lindex $r 1] eq "tt_025C_1v80"} {set ds [lindex $r 3]}
        }
        set b [expr {[dict get $::dt::res $peer tt_025C_1v80 on cell_rise] * 1e3}]
        # the kit's table is faster than ngspice on the kit's own extracted layout
        list [expr {abs($ds - $b) <= 0.002 * $b}] [expr {$ds > 1.10 * $k}]
    } -result {1 1}

    test datasheet-5.$cell "$cell's datasheet is one page and sets it beside its peer from the cell table" -body {
        set t [::dt::slurp [::dt::ds $cell]]
        list [expr {[llength [split $t \n]] <= 60}] [regexp -line "^\\| figure \\| unit \\| corner \\| $cell \\| [::dt::peer $cell] \\| ratio \\|\$" $t]
    } -result {1 1}
}

set n 0
foreach f $::dt::cases {
    set c [::damage::load $f]
    foreach cell [::damage::cells $f] {
        incr n
        test datasheet-6.$n "[file rootname [file tail $f]] on $cell: [dict get $c breaks] ([dict get $c expect])" -body {
            set d [::t::run datasheet-case-$n]
            set bad [::damage::make $c $::dt::root $d $cell]
            ::damage::verdict $c [::bench::check_datasheet $bad $cell [::dt::peer $cell] $::dt::res]
        } -result [dict get $c expect]
    }
}

cleanupTests
