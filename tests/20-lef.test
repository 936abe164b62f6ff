# LEF view: reproducible, equal to the committed file, pins on their shapes.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::views {
    variable root $::t::root
    variable cases [file join $::t::root tests cases views]
    variable lef [file join $::t::root views lef sky130_ar_sc_hd.lef]
}
# make -f views/views.mk ARGS: {exit-code output}
proc ::views::make {args} {
    set rc [catch {exec make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
# Apply tests/cases/views/NAME.tcl to IN, writing OUT.
proc ::views::damage {name in out} {
    namespace eval ::views::case::$name [list source [file join $::views::cases $name.tcl]]
    ::views::case::${name}::damage $in $out
    return $out
}
proc ::views::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
# N of the report's `LEFCHK_FAIL N` line ("" when there is none)
proc ::views::nfail {out} {lindex [::t::lines $out LEFCHK_FAIL] 0 1}
proc ::views::codes {out} {
    lmap l [::t::lines $out LEFCHK] {lrange $l 2 3}
}

set d [::t::run views-lef]
set cells [lindex [split [string trim [lindex [::views::make views-cells] 1]] \n] end]
set ref [llength [glob -nocomplain [file join $::t::root labs * ref [lindex $cells 0].mag]]]
# The committed LEF is only written from the real layout (never from the kit stand-in).
testConstraint refLayout $ref
lassign [::views::make VIEWS_B=$d views-mag] rc out
set mag [file join $d mag]
proc ::views::lef {mode lef} {
    ::t::magic $::mag [file join $::views::root grader magic lef.tcl] \
        ARLUNE_CELLS $::cells ARLUNE_MODE $mode ARLUNE_LEF $lef
}
::views::lef write [file join $d a.lef]
::views::lef write [file join $d b.lef]
# damaged cases start from the committed LEF (from the regenerated one while only the stand-in exists)
set base [expr {$ref && [file exists $::views::lef] ? $::views::lef : [file join $d a.lef]}]

test lef.1 {the LEF regenerates to the same bytes, with header and END LIBRARY once} -body {
    set a [::views::slurp [file join $d a.lef]]
    list [expr {$a eq [::views::slurp [file join $d b.lef]]}] \
        [regexp -all -line {^VERSION } $a] [regexp -all -line {^  BUSBITCHARS } $a] \
        [regexp -all -line {^END LIBRARY$} $a] [string match "*\nEND LIBRARY\n" $a] \
        [regexp -all -line {^MACRO } $a] [llength $cells] \
        [regexp {CLASS CORE ;.*SYMMETRY X Y R90 ;\s+SITE unithd ;} $a]
} -result [list 1 1 1 1 1 [llength $cells] [llength $cells] 1]

test lef.2 {the regenerated LEF passes the shape check} -body {
    ::views::nfail [::views::lef check [file join $d a.lef]]
} -result 0

test lef.3 {make lef-check: the committed LEF equals the regenerated one and passes the shape check} \
    -constraints refLayout -body {
    lassign [::views::make VIEWS_B=$d lef-check] rc out
    list $rc [::views::nfail $out]
} -result {0 0}

test lef.4 {pin A shifted 0.05 um: lef-check fails on the diff and on the shape check} -body {
    set bad [::views::damage lef_pin_shift $base [file join $d shift.lef]]
    lassign [::views::make VIEWS_B=$d VIEWS_LEF=$bad lef-check] rc out
    list $rc [string match "*differs from the regenerated LEF*" $out] \
        [expr {{PIN_OFF_SHAPE A} in [::views::codes $out]}] [expr {[::views::nfail $out] > 0}]
} -result {1 1 1 1}

test lef.5 {pin A shifted one grid (0.005 um) is off its shape} -body {
    set bad [::views::damage lef_pin_grid $base [file join $d grid.lef]]
    set out [::views::lef check $bad]
    list [expr {{PIN_OFF_SHAPE A} in [::views::codes $out]}] [expr {[::views::nfail $out] > 0}]
} -result {1 1}

test lef.6 {SIZE height 2.715: lef-check fails on the diff and on the shape check} -body {
    set bad [::views::damage lef_height $base [file join $d height.lef]]
    lassign [::views::make VIEWS_B=$d VIEWS_LEF=$bad lef-check] rc out
    set c [::views::codes $out]
    list $rc [string match "*differs from the regenerated LEF*" $out] \
        [expr {[lsearch -glob $c "SIZE *"] >= 0}] [expr {[lsearch -glob $c "SITE_HEIGHT *"] >= 0}]
} -result {1 1 1 1}

test lef.7 {pin A's RECT on another net's li1 (Y) is off A's shape, A's label uncovered} -body {
    set bad [::views::damage lef_pin_onnet $base [file join $d onnet.lef]]
    set c [::views::codes [::views::lef check $bad]]
    list [expr {{PIN_OFF_SHAPE A} in $c}] [expr {{LABEL_UNCOVERED A} in $c}]
} -result {1 1}

cleanupTests
