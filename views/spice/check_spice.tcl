#!/usr/bin/env tclsh
# Check the views' LVS netlist (make lvs-spice: the cells' xschem netlists
# concatenated) before it is put in place.
# usage: tclsh views/spice/check_spice.tcl -spice LIB.spice CELL ...
#   - every CELL has one `.subckt CELL PORT ...` (`+` continuation lines
#     joined), closed by `.ends`, and its ports are the cell table's pins in
#     the table's order (cells.tcl `pins`, views/ports.tcl): a netlist is
#     instantiated by position, so another order connects the wrong pins
#     even where netgen, which matches ports by name, finds the circuits equal;
#   - no other .subckt, no subcircuit inside another, `.end` once and last;
#   - every other line is a comment (`*`), blank, or an element inside a
#     subcircuit: a name starting with a SPICE element letter, at least two
#     nodes, and parameters NAME=VALUE whose value is a number (SPICE
#     suffixes allowed): a line cut short, a number turned into a word or a
#     line of junk is a finding, never read past.
# Lines: one per finding `SPICECHK <cell|-> <code> <details>`; then
#   `SPICECHK_CELL <cell> <ports> <elements>` per cell found and `SPICECHK_FAIL <n>`.
# Exit 0 when n is 0, 1 otherwise (a missing file is a finding), 2 on bad usage.
source [file join [file dirname [file dirname [file normalize [info script]]]] ports.tcl]

namespace eval ::spicechk {
    variable nfail 0
}

proc ::spicechk::finding {cell code args} {
    variable nfail
    incr nfail
    puts [list SPICECHK $cell $code {*}$args]
}

# The file's logical lines: {lineno text}, `+` continuations joined to the line before.
proc ::spicechk::cards {text} {
    set r {}
    set n 0
    foreach l [split $text \n] {
        incr n
        set l [string trimright $l "\r"]
        if {[string index $l 0] eq "+" && [llength $r]} {
            lset r end 1 "[lindex $r end 1] [string range $l 1 end]"
            continue
        }
        lappend r [list $n $l]
    }
    return $r
}

# A SPICE number: digits with an optional exponent and scale suffix (1, 0.42, 1e-9, 10u, 2meg).
proc ::spicechk::isnum {v} {
    regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(t|g|meg|k|m|u|n|p|f|a|mil)?$} $v
}

# Check FILE for CELLS; prints the lines, returns the number of findings.
proc ::spicechk::check {file cells} {
    variable nfail 0
    if {[catch {set h [open $file r]; set text [read $h]; close $h} err]} {
        finding - NO_FILE $file
        puts "SPICECHK_FAIL $nfail"
        return $nfail
    }
    set subckts {}
    set cur ""
    set nend 0
    set after 0
    foreach card [cards $text] {
        lassign $card n l
        set t [string trim $l]
        if {$t eq ""} continue
        if {$nend} {set after 1}
        if {[string index $t 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $w 0]]
        switch -- $k {
            .subckt {
                if {$cur ne ""} {finding $cur SUBCKT_UNCLOSED at line $n}
                set cur [lindex $w 1]
                if {[dict exists $subckts $cur]} {finding $cur SUBCKT_DUP line $n}
                dict set subckts $cur [dict create ports [lrange $w 2 end] elements 0 closed 0]
            }
            .ends {
                if {$cur eq ""} {finding - ENDS_OUTSIDE line $n; continue}
                dict set subckts $cur closed 1
                set cur ""
            }
            .end {
                incr nend
                if {$cur ne ""} {finding $cur SUBCKT_UNCLOSED at .end line $n; set cur ""}
            }
            default {
                if {$cur eq ""} {finding - OUTSIDE_SUBCKT line $n $t; continue}
                if {![regexp -nocase {^[bcdefghijklmqrsvwxyz]} $k] || [llength $w] < 3} {
                    finding $cur UNPARSED line $n $t
                    continue
                }
                foreach a [lrange $w 1 end] {
                    if {[string first = $a] < 0} continue
                    lassign [split $a =] pn pv
                    if {$pn eq "" || ![isnum $pv]} {finding $cur BAD_VALUE line $n $a}
                }
                dict with subckts $cur {incr elements}
            }
        }
    }
    if {$cur ne ""} {finding $cur SUBCKT_UNCLOSED at the end of the file}
    if {$nend != 1} {finding - END count $nend}
    if {$after} {finding - END not_last}
    dict for {c s} $subckts {
        if {$c ni $cells} {finding $c SUBCKT_EXTRA}
    }
    foreach c $cells {
        if {![::vports::intable $c]} {finding $c NO_TABLE_ROW; continue}
        if {![dict exists $subckts $c]} {finding $c SUBCKT_MISSING; continue}
        set s [dict get $subckts $c]
        if {![dict get $s closed]} continue
        set want [::vports::order $c]
        if {[dict get $s ports] ne $want} {
            finding $c PORT_ORDER subckt [dict get $s ports] table $want
        }
        if {[dict get $s elements] == 0} {finding $c NO_ELEMENTS}
        puts "SPICECHK_CELL $c [llength [dict get $s ports]] [dict get $s elements]"
    }
    puts "SPICECHK_FAIL $nfail"
    return $nfail
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set spice ""; set cells {}
    for {set i 0} {$i < $argc} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -spice {set spice [lindex $argv [incr i]]}
            default {lappend cells $a}
        }
    }
    if {$spice eq "" || ![llength $cells]} {
        puts stderr "usage: check_spice.tcl -spice LIB.spice CELL ..."
        exit 2
    }
    exit [expr {[::spicechk::check $spice $cells] ? 1 : 0}]
}
