# Arlune: the independent bench's raw figures of one cell, a product of the
# build (char/char.mk `bench-figures`: one make target per cell, side by side
# under make -j).  Read by tests/24-independent.test (every cell of the cell
# table, every point) and tests/23-datasheet.test (those cells and their kit
# peers); neither test runs the bench's figure decks itself.
#
#   tclsh char/bench/figures.tcl -cell CELL -out FILE ?-corners L? ?-points5 L?
#   tclsh char/bench/figures.tcl -plan ?-cells L?
#
# -cell: runs ::bench::run (bench.tcl) on CELL alone at the corners L (default
# tt_025C_1v80 ss_100C_1v60), a five-input cell at the points -points5 (default
# every one, {on off cap}), in the folder run/ beside FILE (emptied first),
# and writes FILE: the dict ::bench::run returns, CELL -> corner -> figures
# (Liberty units: ns pF pJ nW), as one Tcl list.  Its figures are the ones a
# run of ::bench::run over many cells gives for CELL (each cell's decks and
# processes are its own), on the same extraction (Magic's extraction of a
# five-input cell is not the same bytes on every run: UNMET.md).  FILE
# is removed first and written last (FILE.tmp, then renamed): a run that
# fails leaves none.  A corner the bench could not run (its `error` key: no
# layout, a failed extraction or simulation) fails the run: exit 1, naming
# the cell, the corner and the error.  ngspice runs one thread each, at most
# min(3, CHAR_JOBS) at a time (the tests' rule; CHAR_JOBS unset: 2).
# Beside FILE, ext.tcl: the bench's extraction of CELL that the figures were
# simulated on ({spicefile ports}, the netlist in run/), for the tests that
# simulate the cell further on the same netlist (tests/24, 26).
# Prints `FIGURES CELL SECONDS` (the cell's wall time).
#
# -plan: for char.mk, one word per product: CELL|POINTS5|LAYOUT|LAYOUT...
# (POINTS5 joined by +): every cell of L (default: the cell table's) at every
# point, then each distinct peer of theirs (cells.tcl `peer`) that is not one
# of them at the datasheet's points {on cap} (peers are only used by the
# datasheet); the five-input ones first (the longest runs).  LAYOUT: the .mag
# files the bench extracts (a row of kit cells: its kit cells').
package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] grader]
package require arlune

namespace eval ::figures {
    variable dir [file dirname [file normalize [info script]]]
}

# The .mag files the bench extracts for CELL.
proc ::figures::layouts {cell} {
    set net [::arlune::cells::net $cell]
    if {[llength $net]} {
        return [lsort -unique [lmap {kc -} $net {::arlune::cells::kitlayout $kc}]]
    }
    list [::arlune::cells::layout $cell]
}

proc ::figures::plan {cells} {
    set all {}
    foreach c $cells {dict set all $c {on off cap}}
    foreach c $cells {
        set p [::arlune::cells::get $c peer]
        if {![dict exists $all $p]} {dict set all $p {on cap}}
    }
    set five {}; set one {}
    dict for {c pts} $all {
        set w [join [concat [list $c [join $pts +]] [layouts $c]] |]
        if {[llength [::arlune::cells::get $c inputs]] > 1} {lappend five $w} else {lappend one $w}
    }
    concat $five $one
}

proc ::figures::build {cell corners points5 out} {
    set t0 [clock milliseconds]
    uplevel #0 [list source [file join $::figures::dir bench.tcl]]
    set out [file normalize $out]
    file delete -force $out $out.tmp [file join [file dirname $out] ext.tcl]
    set run [file join [file dirname $out] run]
    file delete -force $run
    set ::bench::maxpar [expr {[info exists ::env(CHAR_JOBS)] ? max(1, min(3, $::env(CHAR_JOBS))) : 2}]
    set res [::bench::run [list $cell] $corners $run $points5]
    foreach cn $corners {
        if {![dict exists $res $cell $cn]} {error "bench-figures: $cell $cn: no figures"}
        if {[dict exists $res $cell $cn error]} {error "bench-figures: $cell $cn: [dict get $res $cell $cn error]"}
    }
    # the extraction the figures were simulated on ({spicefile ports}, in
    # run/): a test that simulates the cell further (max_capacitance,
    # history) takes the same netlist (ext.tcl beside FILE)
    set fh [open [file join [file dirname $out] ext.tcl] w]
    puts $fh [list [dict get $::bench::ext $cell]]
    close $fh
    set fh [open $out.tmp w]
    puts $fh $res
    close $fh
    file rename -force $out.tmp $out
    puts [format "FIGURES %s %.1f" $cell [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

set opts [dict create -cell "" -out "" -corners {tt_025C_1v80 ss_100C_1v60} -points5 {on off cap} \
              -plan 0 -cells [::arlune::cells::names]]
set usage "usage: figures.tcl -cell CELL -out FILE ?-corners L? ?-points5 L? | -plan ?-cells L?"
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "-plan"} {dict set opts -plan 1; continue}
    if {![dict exists $opts $k] || $i + 1 >= [llength $argv]} {puts stderr $usage; exit 2}
    dict set opts $k [lindex $argv [incr i]]
}
if {[catch {
    if {[dict get $opts -plan]} {
        puts [join [::figures::plan [dict get $opts -cells]]]
    } else {
        if {[dict get $opts -cell] eq "" || [dict get $opts -out] eq ""} {puts stderr $usage; exit 2}
        ::figures::build [dict get $opts -cell] [dict get $opts -corners] [dict get $opts -points5] [dict get $opts -out]
    }
} err]} {
    puts stderr $err
    exit 1
}
