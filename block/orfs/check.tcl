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
# An input that cannot be read whole is one `ORFS_UNREAD <file> {<why>}` line, counted in
# ORFS_FAIL: a missing or empty file, an ORFS stage log (N_*.log) without the one
# `Elapsed time:` line ORFS's timer ends each step with (cut short, or the step never
# ended), a MASTER line that is not `MASTER <name> <count>`, a don't-use line that is not
# `DONT_USE_CELLS: <pattern> ...`, no LOG at all.
namespace eval ::orfschk {}

proc ::orfschk::slurp {f} {
    if {![file isfile $f]} {error "no file $f"}
    set h [open $f]; set d [read $h]; close $h
    if {[string trim $d] eq ""} {error "empty file $f"}
    return $d
}
# Why the text D of log F cannot be read whole; empty when it can.
proc ::orfschk::log_short {f d} {
    if {[regexp {^[0-9]+_.*\.log$} [file tail $f]]} {
        set n [regexp -all -line {^Elapsed time: } $d]
        if {$n != 1} {return "$n \"Elapsed time:\" lines, not 1 (an ORFS step's log cut short)"}
    }
    return ""
}
# The MASTER lines of block/orfs/masters.tcl's output D: {master count ...}.
proc ::orfschk::masters {f d} {
    set r {}
    foreach l [split $d \n] {
        # blank lines, and our damaged cases' '#' header lines
        if {[string trim $l] eq "" || [string match "#*" $l]} continue
        if {![regexp {^MASTER (\S+) ([0-9]+)$} $l -> m k]} {error "$f: not a MASTER line: $l"}
        if {[dict exists $r $m]} {error "$f: master $m given twice"}
        dict set r $m $k
    }
    return $r
}
# The don't-use patterns of ORFS's `make print-DONT_USE_CELLS` output D.
proc ::orfschk::dontuse {f d} {
    set w [regexp -all -inline {\S+} $d]
    if {[lindex $w 0] ne "DONT_USE_CELLS:"} {error "$f: not a DONT_USE_CELLS line"}
    return [lrange $w 1 end]
}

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
    if {![llength $argv] && $masters eq ""} {puts "ORFS_UNREAD - {no log given}"; incr fail}
    foreach log $argv {
        if {[catch {slurp $log} d]} {puts "ORFS_UNREAD $log {$d}"; incr fail; continue}
        set short [log_short $log $d]
        if {$short ne ""} {puts "ORFS_UNREAD $log {$short}"; incr fail}
        foreach m [messages $d] {
            lassign $m kind text
            set who [expr {[string match -nocase *$ours* $text] ? "ours" : "other"}]
            if {$who eq "ours"} {incr fail}
            puts "ORFS_MSG $who $kind [file tail $log] [lindex [split $text \n] 0]"
        }
    }
    if {$masters ne ""} {
        set n 0
        if {[catch {dontuse $dontuse [slurp $dontuse]} pats]} {
            puts "ORFS_UNREAD $dontuse {$pats}"; incr fail; set pats {}
        } elseif {![llength $pats]} {
            puts "ORFS_NO_DONTUSE $dontuse"; incr fail
        }
        if {[catch {masters $masters [slurp $masters]} ms]} {
            puts "ORFS_UNREAD $masters {$ms}"; incr fail; set ms {}
        }
        dict for {m k} $ms {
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
