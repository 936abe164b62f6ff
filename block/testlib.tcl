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

# The "# breaks:" line of a case (every damaged input says what it breaks), once its
# first line says it is a deliberate test bug (::t::casefirst, tests/testlib.tcl).
proc ::blk::t::breaks {file} {
    ::t::casefirst $file
    foreach l [split [::blk::slurp $file] \n] {
        if {[regexp {(?:#|<!--)\s*breaks:\s*(.*?)\s*(?:-->)?$} $l -> why]} {return $why}
    }
    return ""
}

# Gate result of finding TEXT: list of failures.
proc ::blk::t::gate_text {text} {::blk::gate $text}

# ---- damaged copies of real reports, made at test time ------------------------------
# A case in tests/cases/block/ is a `# breaks:` line plus a few edits of the block's own
# report (the census dump, a findings file, a tool's report or log), one per line, each a
# Tcl list:
#   drop INST                 remove our instance's INST line (census dump)
#   master INST MASTER        change its master
#   pin INST PIN NET          connect its PIN to NET
#   net NET DRIVERS LOADS     change a net's driver and load counts
#   sub REGEXP REPLACEMENT    regsub on the one line it matches
#   del REGEXP                remove the one line it matches
#   delall REGEXP             remove every line it matches (at least one)
#   cut REGEXP                cut the report short: the one line it matches and all after
#   ins REGEXP LINE...        insert a line before the one line REGEXP matches
#   add LINE...               append a line
# Every edit must hit exactly one line (delall: one or more): a stale case stops the test
# rather than passing.
proc ::blk::t::edit {lines ed} {
    set args [lassign $ed verb]
    if {$verb eq "add"} {return [linsert $lines end [join $args]]}
    set hit {}
    set i 0
    foreach l $lines {
        switch -- $verb {
            drop - master - pin {if {[lindex $l 0] eq "INST" && [lindex $l 1] eq [lindex $args 0]} {lappend hit $i}}
            net {if {[lindex $l 0] eq "NET" && [lindex $l 1] eq [lindex $args 0]} {lappend hit $i}}
            sub - del - delall - cut - ins {if {[regexp -- [lindex $args 0] $l]} {lappend hit $i}}
            default {error "case edit: unknown verb $verb"}
        }
        incr i
    }
    if {$verb eq "delall"} {
        if {![llength $hit]} {error "case edit {$ed} hits no line"}
        foreach k [lreverse $hit] {set lines [lreplace $lines $k $k]}
        return $lines
    }
    if {[llength $hit] != 1} {error "case edit {$ed} hits [llength $hit] lines, not 1"}
    set l [lindex $lines $hit]
    switch -- $verb {
        drop - del {return [lreplace $lines $hit $hit]}
        cut    {return [lrange $lines 0 [expr {$hit - 1}]]}
        ins    {return [linsert $lines $hit [join [lrange $args 1 end]]]}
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

# The comment form of a damaged copy's header lines, by the report's kind: a Verilog, SPICE
# or XML copy keeps its header in its own comment syntax (the readers skip it).
proc ::blk::t::comment {file line} {
    set line [string trimleft [string range $line 1 end]]
    switch -glob -- [file tail $file] {
        *.v                  {return "// $line"}
        *.spice - *.cdl      {return "* $line"}
        *.lyrdb - *.xml      {return "<!-- [string map {-- -} $line] -->"}
        default              {return "# $line"}
    }
}

# The real report REAL with case CASE's edits applied, written to a run folder under
# REAL's own name (the case's `#` header lines kept on top as comments); returns its path.
proc ::blk::t::damaged {case real} {
    set lines [split [string trimright [::blk::slurp $real] \n] \n]
    set head {}
    set xml [expr {[string match "<?xml*" [lindex $lines 0]]}]
    foreach ed [split [::blk::slurp [::blk::t::case $case]] \n] {
        if {[string trim $ed] eq ""} continue
        if {[string match "#*" $ed]} {lappend head [comment $real $ed]; continue}
        set lines [edit $lines $ed]
    }
    # an XML copy keeps its <?xml ...?> line first
    if {$xml && [string match "<?xml*" [lindex $lines 0]]} {
        set head [linsert $head 0 [lindex $lines 0]]
        set lines [lrange $lines 1 end]
    }
    set d [::t::run block-case-[file rootname $case]]
    set f [file join $d [expr {[string match *.findings $case] ? $case : [file tail $real]}]]
    set h [open $f w]
    puts $h [join [concat $head $lines] \n]
    close $h
    return $f
}

# ---- damaged copies of the source, made at test time ---------------------------------
# The source Verilog as census-dump lines ("INST <name> <master> <pin> <net> ..."), so the
# same edits apply (tests/cases/block/src_*.txt: pin, master, add).
proc ::blk::t::source_lines {file} {
    set r {}
    dict for {inst d} [::blk::verilog_instances $file] {
        lappend r [join [concat [list INST $inst [dict get $d master]] [dict get $d pins]]]
    }
    return $r
}

# The source-structure check (::blk::source_check) of the source SRC with case CASE's
# edits applied.
proc ::blk::t::damaged_source {case src} {
    set lines [source_lines $src]
    foreach ed [split [::blk::slurp [case $case]] \n] {
        if {[string trim $ed] eq "" || [string match "#*" $ed]} continue
        set lines [edit $lines $ed]
    }
    set insts {}
    foreach l $lines {
        set pins {}
        foreach {p n} [lrange $l 3 end] {dict set pins $p $n}
        dict set insts [lindex $l 1] [dict create master [lindex $l 2] pins $pins]
    }
    ::blk::source_check $insts [::blk::verilog_ports $src]
}

# ---- latch-up: how far a row's points are from the taps of their wells ------------------
# From a DEF's text: rows (ROW lines) and tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1, tap
# contact at 0.23 um from its left edge). Rows share their wells in pairs: an N row's
# n-well is shared with the row above and its p-well with the row below, an FS row the
# other way. Returns {um row well}: the largest horizontal distance, over every row and
# both its wells, from a point of the row to the nearest tap contact of that well (its own
# row's taps or its partner row's), which Magic's LU.2/LU.3 want under 15 um.
proc ::blk::t::tap_reach {def} {
    regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu
    set rows {}
    set taps {}
    foreach l [split $def \n] {
        if {[regexp {^ROW \S+ \S+ (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+)} $l -> x y o n step]} {
            lappend rows [list $y $o $x [expr {$x + $n * $step}]]
        }
        if {[regexp {sky130_fd_sc_hd__tapvpwrvgnd_1 .*\( (\d+) (\d+) \)} $l -> x y]} {
            dict lappend taps $y [expr {$x + 230 * $dbu / 1000}]
        }
    }
    set rows [lsort -integer -index 0 $rows]
    set worst [list 0 "" ""]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [lindex $rows $r] y o x0 x1
        set up [expr {$r + 1}]
        set down [expr {$r - 1}]
        foreach {well partner} [list nwell [expr {$o eq "N" ? $up : $down}] pwell [expr {$o eq "N" ? $down : $up}]] {
            set cs [expr {[dict exists $taps $y] ? [dict get $taps $y] : {}}]
            if {$partner >= 0 && $partner < [llength $rows]} {
                set py [lindex $rows $partner 0]
                if {[dict exists $taps $py]} {lappend cs {*}[dict get $taps $py]}
            }
            set cs [lsort -integer -unique $cs]
            if {![llength $cs]} {
                set far [expr {$x1 - $x0}]
            } else {
                set far [expr {max([lindex $cs 0] - $x0, $x1 - [lindex $cs end])}]
                for {set i 1} {$i < [llength $cs]} {incr i} {
                    set far [expr {max($far, ([lindex $cs $i] - [lindex $cs $i-1]) / 2.0)}]
                }
            }
            set um [expr {double($far) / $dbu}]
            if {$um > [lindex $worst 0]} {set worst [list $um $r $well]}
        }
    }
    return $worst
}

# ---- LVS runs of the routed block with a changed source ------------------------------
# netgen (block/netgen/lvs.tcl) on the block's extracted netlist against SOURCES (cell
# SPICE files, then the write_cdl netlist), in run folder NAME: ::blk::lvs's verdict.
# One run of the whole block is about 0.6 s of CPU, measured: the damaged sources are checked on
# the real block, not on a smaller stand-in.
proc ::blk::t::lvs_with {name sources} {
    set d [::t::run $name]
    set saved [array get ::env ARLUNE_*]
    array set ::env [list ARLUNE_LAYOUT [out lvs arlune_block.spice] ARLUNE_TOP arlune_block \
        ARLUNE_SOURCE $sources ARLUNE_SETUP [var BLOCK_NETGEN_SETUP] ARLUNE_REPORT $d/lvs.rpt]
    try {
        exec netgen -batch source [file join $::t::root block netgen lvs.tcl] </dev/null >$d/netgen.log 2>@1
    } finally {
        foreach k [array names ::env ARLUNE_*] {unset ::env($k)}
        array set ::env $saved
    }
    ::blk::lvs $d/lvs.rpt $d/netgen.log
}

# Our LVS netlist (SPICE text) with the edits of case CASE (tests/cases/block/lvs_src_*):
#   swap_ports CELL P1 P2        swap two ports on CELL's .subckt line
#   scale CELL DEVICE KEY FACTOR multiply the KEY= value (W, L) of DEVICE in CELL by FACTOR
# Each edit must hit exactly one line. Returns {text {old new ...}}: the old and new
# values of each scaled property.
proc ::blk::t::damaged_spice {case sp} {
    set changed {}
    foreach ed [split [::blk::slurp [case $case]] \n] {
        if {[string trim $ed] eq "" || [string match "#*" $ed]} continue
        set lines [split $sp \n]
        switch -- [lindex $ed 0] {
            swap_ports {
                lassign $ed - cell p1 p2
                set k [lsearch -all -regexp $lines "(?i)^\\.subckt $cell "]
                if {[llength $k] != 1} {error "case $case: [llength $k] .subckt lines of $cell"}
                set l [lindex $lines $k]
                set i1 [lsearch -exact $l $p1]
                set i2 [lsearch -exact $l $p2]
                if {$i1 < 2 || $i2 < 2} {error "case $case: no port $p1 or $p2 on $l"}
                lset l $i1 $p2
                lset l $i2 $p1
                lset lines $k [join $l]
            }
            scale {
                lassign $ed - cell dev key factor
                set in 0
                set hit {}
                for {set i 0} {$i < [llength $lines]} {incr i} {
                    set l [lindex $lines $i]
                    if {[regexp -nocase "^\\.subckt $cell " $l]} {set in 1}
                    if {[regexp -nocase {^\.ends} $l]} {set in 0}
                    if {$in && [lindex $l 0] eq $dev} {lappend hit $i}
                }
                if {[llength $hit] != 1} {error "case $case: [llength $hit] lines of $dev in $cell"}
                set l [lindex $lines $hit]
                if {![regexp "(?:^| )$key=(\[0-9.\]+)(?: |\$)" $l -> old]} {error "case $case: no $key= on $l"}
                set new [format %.6g [expr {$old * $factor}]]
                lset lines $hit [regsub "( )$key=\[0-9.\]+" $l "\\1$key=$new"]
                lappend changed $old $new
            }
            default {error "case $case: unknown edit $ed"}
        }
        set sp [join $lines \n]
    }
    list $sp $changed
}
