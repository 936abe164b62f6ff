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
