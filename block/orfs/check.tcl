#!/usr/bin/env tclsh
# Gate on an ORFS drop-in run (block/orfs/orfs.mk), and the reader of tool logs it uses.
#   tclsh block/orfs/check.tcl ?-ours PAT? ?-masters FILE -dontuse FILE? LOG ...
# LOG: ORFS's logs (Yosys, OpenROAD, KLayout) or any OpenROAD output.
#   -ours     what names our library (default sky130_ar_sc_hd: our files and our cells)
#   -masters  block/orfs/masters.tcl's MASTER lines for the last database of the run
#   -dontuse  ORFS's `make print-DONT_USE_CELLS` line (the kit's inverters are in it)
# Lines: `ORFS_MSG ours|other <kind> <log> <message's first line>` per warning or error,
# `ORFS_OURS <n>` (instances of our cells) and `ORFS_DONTUSE <master> <n>` with -masters,
# then `ORFS_FAIL <n>`: a message naming ours, no instance of ours, or a don't-use master.
namespace eval ::orfschk {}

proc ::orfschk::slurp {f} {set h [open $f]; set d [read $h]; close $h; return $d}

# The warnings and errors in log TEXT: list of {kind text}.  A message is one line,
# except OpenDB's pass-through of the LEF/DEF parsers (`(LEFPARS-2008)`...), which
# names the file on its later lines and ends at a blank line.
proc ::orfschk::messages {text} {
    set r {}
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![regexp -nocase {^\s*(?:\[(WARNING|ERROR|CRITICAL)[ \]]|(WARNING|ERROR)\s*:)} $l -> k1 k2]} continue
        set msg $l
        if {[regexp {\((?:LEF|DEF)PARS-\d+\)} $l]} {
            for {set j [expr {$i + 1}]} {$j < [llength $lines] && $j <= $i + 8} {incr j} {
                set c [lindex $lines $j]
                if {[string trim $c] eq ""} break
                append msg \n $c
            }
            set i [expr {$j - 1}]
        }
        lappend r [list [string tolower "$k1$k2"] $msg]
    }
    return $r
}

proc ::orfschk::main {argv} {
    set ours sky130_ar_sc_hd
    set masters ""; set dontuse ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv opt val]
        switch -- $opt {
            -ours {set ours $val}
            -masters {set masters $val}
            -dontuse {set dontuse $val}
            default {puts stderr "check.tcl: unknown option $opt"; exit 2}
        }
    }
    set fail 0
    foreach log $argv {
        foreach m [messages [slurp $log]] {
            lassign $m kind text
            set who [expr {[string match -nocase *$ours* $text] ? "ours" : "other"}]
            if {$who eq "ours"} {incr fail}
            puts "ORFS_MSG $who $kind [file tail $log] [lindex [split $text \n] 0]"
        }
    }
    if {$masters ne ""} {
        set pats [lrange [regexp -all -inline {\S+} [slurp $dontuse]] 1 end]
        if {![llength $pats]} {puts "ORFS_NO_DONTUSE $dontuse"; incr fail}
        set n 0
        foreach l [split [slurp $masters] \n] {
            if {[lindex $l 0] ne "MASTER"} continue
            lassign $l - m k
            if {[string match $ours* $m]} {incr n $k}
            foreach p $pats {
                if {[string match $p $m]} {puts "ORFS_DONTUSE $m $k"; incr fail; break}
            }
        }
        puts "ORFS_OURS $n"
        if {$n == 0} {incr fail}
    }
    puts "ORFS_FAIL $fail"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::orfschk::main $::argv
}
