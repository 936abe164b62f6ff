# Helpers for tests/3*-block*.test (source tests/testlib.tcl first).
# The block's artifacts come from block/block.mk; a test asks make for the targets it
# needs (a no-op when they are up to date), so `make test` works from a clean tree.
source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval ::blk::t {
    variable root $::t::root
    variable cases [file join $::t::root tests cases block]
    variable vars {}
}

# make TARGET... for the block, through the top Makefile (tests run one file
# at a time, so one make at a time).
proc ::blk::t::make {args} {
    variable root
    exec make -C $root {*}$args 2>@1
}

# Variables of block/block.mk (paths of our views, kit files, corners) as a dict.
proc ::blk::t::var {name} {
    variable vars
    if {![dict size $vars]} {
        foreach l [split [make -s block-vars] \n] {
            if {[regexp {^(BLOCK_\w+) (.*)$} $l -> k v]} {dict set vars $k $v}
        }
    }
    return [dict get $vars $name]
}

proc ::blk::t::out {args} {file join [var BLOCK_OUT] {*}$args}
proc ::blk::t::case {name} {variable cases; file join $cases $name}

# Finding lines of FILE starting with WORD, as lists.
proc ::blk::t::lines {file word} {
    set r {}
    foreach l [split [::blk::body $file] \n] {
        if {[lindex $l 0] eq $word} {lappend r $l}
    }
    return $r
}

# The "# breaks:" line of a case (every damaged input says what it breaks).
proc ::blk::t::breaks {file} {
    foreach l [split [::blk::slurp $file] \n] {
        if {[regexp {(?:#|<!--)\s*breaks:\s*(.*?)\s*(?:-->)?$} $l -> why]} {return $why}
    }
    return ""
}

# Gate result of finding TEXT: list of failures.
proc ::blk::t::gate_text {text} {::blk::gate $text}

# ---- damaged copies of real reports, made at test time ------------------------------
# A case in tests/cases/block/ is a `# breaks:` line plus a few edits of the block's own
# report (the census dump or a findings file), one per line, each a Tcl list:
#   drop INST                 remove our instance's INST line (census dump)
#   master INST MASTER        change its master
#   pin INST PIN NET          connect its PIN to NET
#   net NET DRIVERS LOADS     change a net's driver and load counts
#   sub REGEXP REPLACEMENT    regsub on the one line it matches (findings)
#   add LINE...               append a line
# Every edit must hit exactly one line: a stale case stops the test rather than passing.
proc ::blk::t::edit {lines ed} {
    set args [lassign $ed verb]
    if {$verb eq "add"} {return [linsert $lines end [join $args]]}
    set hit {}
    set i 0
    foreach l $lines {
        switch -- $verb {
            drop - master - pin {if {[lindex $l 0] eq "INST" && [lindex $l 1] eq [lindex $args 0]} {lappend hit $i}}
            net {if {[lindex $l 0] eq "NET" && [lindex $l 1] eq [lindex $args 0]} {lappend hit $i}}
            sub {if {[regexp -- [lindex $args 0] $l]} {lappend hit $i}}
            default {error "case edit: unknown verb $verb"}
        }
        incr i
    }
    if {[llength $hit] != 1} {error "case edit {$ed} hits [llength $hit] lines, not 1"}
    set l [lindex $lines $hit]
    switch -- $verb {
        drop   {return [lreplace $lines $hit $hit]}
        master {lset l 2 [lindex $args 1]}
        pin {
            set k [lsearch -exact [lrange $l 3 end] [lindex $args 1]]
            if {$k < 0 || $k % 2} {error "case edit {$ed}: no pin [lindex $args 1]"}
            lset l [expr {$k + 4}] [lindex $args 2]
        }
        net {set l [list NET {*}$args]}
        sub {return [lreplace $lines $hit $hit [regsub -- [lindex $args 0] $l [lindex $args 1]]]}
    }
    lset lines $hit [join $l]
    return $lines
}

# The real report REAL with case CASE's edits applied, written to a run folder (the
# `# breaks:` line kept on top as a comment); returns its path.
proc ::blk::t::damaged {case real} {
    set lines [split [string trimright [::blk::slurp $real] \n] \n]
    set head {}
    foreach ed [split [::blk::slurp [::blk::t::case $case]] \n] {
        if {[string trim $ed] eq ""} continue
        if {[string match "#*" $ed]} {lappend head $ed; continue}
        set lines [edit $lines $ed]
    }
    set f [file join [::t::run block-case-[file rootname $case]] $case]
    set h [open $f w]
    puts $h [join [concat $head $lines] \n]
    close $h
    return $f
}
