# Helpers for tests/3*-block*.test (source tests/testlib.tcl first).
# The block's artifacts come from block/block.mk; a test asks make for the targets it
# needs (a no-op when they are up to date), so `make test` works from a clean tree.
source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval ::blk::t {
    variable root $::t::root
    variable cases [file join $::t::root tests cases block]
    variable vars {}
}

# make TARGET... for the block, through the top Makefile when it includes block/block.mk,
# else through block/block.mk alone (same shell settings as the top Makefile).
# Serialised between test files by an exclusive lock file (count-limited wait).
proc ::blk::t::make {args} {
    variable root
    set top [file join $root Makefile]
    if {[file exists $top] && [string match *block/block.mk* [::blk::slurp $top]]} {
        set cmd [list make -C $root {*}$args]
    } else {
        set cmd [list make -C $root -f [file join $root block block.mk] ROOT=$root \
                     SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args]
    }
    file mkdir [file join $root build block]
    set lock [file join $root build block .make.lock]
    set fh ""
    for {set i 0} {$i < 1800 && $fh eq ""} {incr i} {
        if {[catch {open $lock {WRONLY CREAT EXCL}} ch]} {
            # a lock left by a dead process is stale
            if {![catch {string trim [::blk::slurp $lock]} pid] && $pid ne "" &&
                ![file exists /proc/$pid]} {
                file delete $lock
            } else {
                after 1000
            }
        } else {
            set fh $ch
        }
    }
    if {$fh eq ""} {error "block make lock $lock is held"}
    puts $fh [pid]
    close $fh
    try {
        set out [exec {*}$cmd 2>@1]
    } finally {
        file delete $lock
    }
    return $out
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
