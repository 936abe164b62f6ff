# ORFS drop-in (block/orfs/): ORFS's gcd on sky130hd with our LEF, Liberty and GDS added
# through ADDITIONAL_LEFS/LIBS/GDS and the kit's inverters don't-use, run to 6_final.gds
# on 2 cores (`make orfs orfs-check`, about 3 minutes). No warning in any log names
# our views or cells; our cells are in the final database, no don't-use cell is.
# Our GDS is the product build/views/sky130_ar_sc_hd.gds (`make gds`), read in place.
# products: gds
# order: first (the longest file: the ORFS flow)
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root block orfs check.tcl]

namespace eval ::orfs {
    variable d [::t::run orfs]
    variable work [file join $d work]
    # the product GDS (built before this file starts; orfs.1 fails when it is missing,
    # and so does the flow, whose `orfs` target needs it)
    variable gds [file join $::t::root build views sky130_ar_sc_hd.gds]
    variable cases [file join $::t::root tests cases orfs]
    variable logs [file join $work logs sky130hd gcd base]
}
proc ::orfs::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
# make TARGET... through the top Makefile, output to build/tests/orfs/LOG; exit code
proc ::orfs::make {log args} {
    expr {[catch {exec make -s --no-print-directory -C $::t::root {*}$args >& [file join $::orfs::d $log]}] ? 1 : 0}
}
# block/orfs/check.tcl ARGS: its output
proc ::orfs::check {args} {
    catch {exec tclsh [file join $::t::root block orfs check.tcl] {*}$args 2>@1} out
    return $out
}
# the library's cells as the views are built (views.mk: the cell table)
set cells [lindex [split [string trim [exec make -s --no-print-directory -C $::t::root views-cells]] \n] end]
set ourlef [file join $::t::root views lef sky130_ar_sc_hd.lef]
set ourlib [file join $::t::root views lib sky130_ar_sc_hd__tt_025C_1v80.lib]

set t0 [clock seconds]
set flowrc [::orfs::make flow.log orfs ORFS_WORK=$::orfs::work ORFS_GDS=$::orfs::gds ORFS_CORES=2]
puts "ORFS_TIME [expr {[clock seconds] - $t0}] s (gcd to 6_final.gds, 2 cores)"
set checkrc [::orfs::make check.log orfs-check ORFS_WORK=$::orfs::work]
# a flow that did not run (no product GDS, say) fails the tests below, one by one
set chk [expr {[file exists [file join $::orfs::work check.txt]] ? [::orfs::slurp [file join $::orfs::work check.txt]] : ""}]
set logs [glob -nocomplain -directory $::orfs::logs *.log]

test orfs.1 {make gds (the product GDS, with its report) and the whole ORFS flow run; 6_final.gds is written} -body {
    set g [::t::product views/sky130_ar_sc_hd.gds gds]
    set rep [::orfs::slurp [::t::product views/gds.txt gds]]
    list [expr {$g eq $::orfs::gds && [file size $g] > 0}] [::t::lines $rep GDS] \
        $flowrc [file size [file join $::orfs::work results sky130hd gcd base 6_final.gds]]
} -match glob -result "[list 1 [list [list GDS [llength $cells] $::orfs::gds]] 0] \[1-9\]*"

test orfs.2 {Yosys reads our Liberty, OpenROAD our LEF (into 1_synth.odb) and Liberty, the final merge our GDS} -body {
    set syn [::orfs::slurp [file join $::orfs::logs 1_2_yosys.log]]
    set odb [::orfs::slurp [file join $::orfs::logs 1_synth.log]]
    set fp [::orfs::slurp [file join $::orfs::logs 2_1_floorplan.log]]
    set merge [::orfs::slurp [file join $::orfs::logs 6_1_merge.log]]
    list [string match "*-liberty $ourlib *" $syn] [string match "*read_liberty $ourlib*" $fp] \
        [string match "*LEF file: $ourlef, created [llength $cells] library cells*" $odb] \
        [string match "*$::orfs::gds*" $merge] [string match "*All LEF cells have matching GDS*" $merge]
} -result {1 1 1 1 1}

test orfs.3 {make orfs-check: no warning names our views or cells, our cells placed, no don't-use cell} -body {
    list $checkrc [regexp -all -line {^ORFS_MSG ours } $chk] [regexp -all -line {^ORFS_DONTUSE } $chk] \
        [expr {[lindex [::t::lines $chk ORFS_OURS] 0 1] > 0}] [::t::lines $chk ORFS_FAIL]
} -result {0 0 0 1 {{ORFS_FAIL 0}}}

test orfs.4 {the kit's inverters are don't-use in the run} -body {
    set du [::orfs::slurp [file join $::orfs::work dont_use.txt]]
    lmap p {sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__clkinv_* sky130_fd_sc_hd__clkinvlp_* sky130_fd_sc_hd__bufinv_*} {
        expr {$p in [lrange $du 1 end]}
    }
} -result {1 1 1 1}

test orfs.5 {OpenROAD's LEF warning naming our LEF on its second line, beside the run's logs, is caught} -body {
    set out [::orfs::check {*}$logs [file join $::orfs::cases warn_ours.txt]]
    list [regexp -all -line {^ORFS_MSG ours warning warn_ours\.txt } $out] [::t::lines $out ORFS_FAIL]
} -result {1 {{ORFS_FAIL 1}}}

test orfs.6 {one kit inv_1 added to the final database's masters is caught} -body {
    set m [file join $::orfs::d masters_kitinv.txt]
    set h [open $m w]
    puts -nonewline $h [::orfs::slurp [file join $::orfs::work masters.txt]][::orfs::slurp [file join $::orfs::cases masters_kitinv.txt]]
    close $h
    set out [::orfs::check -masters $m -dontuse [file join $::orfs::work dont_use.txt]]
    list [::t::lines $out ORFS_DONTUSE] [::t::lines $out ORFS_FAIL]
} -result {{{ORFS_DONTUSE sky130_fd_sc_hd__inv_1 1}} {{ORFS_FAIL 1}}}

test orfs.7 {the final database's masters without our cells are caught} -body {
    set m [file join $::orfs::d masters_noours.txt]
    set h [open $m w]
    foreach l [split [::orfs::slurp [file join $::orfs::work masters.txt]] \n] {
        if {![string match "MASTER sky130_ar_sc_hd__*" $l]} {puts $h $l}
    }
    close $h
    set out [::orfs::check -masters $m -dontuse [file join $::orfs::work dont_use.txt]]
    list [::t::lines $out ORFS_OURS] [::t::lines $out ORFS_FAIL]
} -result {{{ORFS_OURS 0}} {{ORFS_FAIL 1}}}

# ---- the check's inputs removed or garbled: each fails (ORFS_UNREAD, counted in ORFS_FAIL)
# Copies of the run's own files in a run folder, each with one planted fault.
proc ::orfs::put {name text} {
    set f [file join $::orfs::d faults $name]
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $text; close $h
    return $f
}
# the check of LOGS with MASTERS and DONTUSE (default: the run's): {ORFS_UNREAD lines, ORFS_FAIL line}
proc ::orfs::faulty {logs {masters ""} {dontuse ""}} {
    if {$masters eq ""} {set masters [file join $::orfs::work masters.txt]}
    if {$dontuse eq ""} {set dontuse [file join $::orfs::work dont_use.txt]}
    set out [::orfs::check -masters $masters -dontuse $dontuse {*}$logs]
    list [llength [::t::lines $out ORFS_UNREAD]] [expr {[lindex [::t::lines $out ORFS_FAIL] 0 1] > 0}]
}
set stage [file join $::orfs::logs 2_1_floorplan.log]

test orfs.8 {removed inputs fail the check: a stage log gone, a stage log empty, no log at all, the masters or don't-use list gone or empty} -body {
    set none [file join $::orfs::d faults none]
    set rest [lsearch -all -inline -not -exact $logs $stage]
    list [::orfs::faulty [concat $rest [list [file join $::orfs::d faults 2_1_floorplan.log]]]] \
        [::orfs::faulty [concat $rest [list [::orfs::put 2_1_floorplan.log ""]]]] \
        [::t::lines [::orfs::check] ORFS_FAIL] \
        [::orfs::faulty $logs $none] [::orfs::faulty $logs [::orfs::put masters_empty.txt ""]] \
        [::orfs::faulty $logs "" $none] [::orfs::faulty $logs "" [::orfs::put dont_use_empty.txt ""]]
} -result {{1 1} {1 1} {{ORFS_FAIL 1}} {1 1} {1 1} {1 1} {1 1}}

test orfs.9 {garbled inputs fail the check: a stage log cut short, a master's count a word, a junk line in the masters, a garbled don't-use line} -body {
    set rest [lsearch -all -inline -not -exact $logs $stage]
    set lines [split [::orfs::slurp $stage] \n]
    set cut [::orfs::put cut/2_1_floorplan.log [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]]
    set m [::orfs::slurp [file join $::orfs::work masters.txt]]
    set word [::orfs::put masters_word.txt [regsub {(?n)^(MASTER sky130_ar_sc_hd__\S+) [0-9]+$} $m {\1 many}]]
    set junk [::orfs::put masters_junk.txt "$m\nmasters listed\n"]
    set du [::orfs::put dont_use_garbled.txt [string map {DONT_USE_CELLS: DONT_USE} [::orfs::slurp [file join $::orfs::work dont_use.txt]]]]
    list [expr {[llength $lines] > 10}] [::orfs::faulty [concat $rest [list $cut]]] \
        [::orfs::faulty $logs $word] [::orfs::faulty $logs $junk] [::orfs::faulty $logs "" $du]
} -result {1 {1 1} {1 1} {1 1} {1 1}}

test orfs.10 {every stage log of the run ends its step (one "Elapsed time:" line each), so none is read as cut short} -body {
    set short {}
    foreach l $logs {
        if {[::orfschk::log_short $l [::orfs::slurp $l]] ne ""} {lappend short [file tail $l]}
    }
    list [expr {[llength $logs] > 10}] $short
} -result {1 {}}

cleanupTests
