# Arlune block: parsers and gates for every sign-off report (plain Tcl 8.6).
# Used by the step scripts (to print their finding lines), by block/block.mk and by
# tests/3*-block*.test (on the real reports and on the damaged ones in tests/cases/block/).
#   tclsh block/check.tcl KIND FILE...   prints the finding line(s) for one report:
#     route-drv RPT | antenna RPT | magic-drc LOG | klayout-drc LYRDB | lvs REPORT LOG |
#     ports LVS-SPICE | sdc SDC | sta-corners FINDINGS | source SOURCE.v |
#     census SOURCE.v DBDUMP | gate FINDINGS...
# A report that cannot be read whole (missing, empty where a tool always writes something,
# cut short, garbled, a word where a number belongs) gives one line
# `UNREAD <kind> {<why>}` instead of its verdict, and the command exits 1.
# Lines of a report starting with '#' are comments (our damaged cases say what they break).
# The readers are in reports.tcl (tool reports, SDC) and netlist.tcl (source, census).
set ::blk_dir [file dirname [file normalize [info script]]]
source [file join $::blk_dir spec.tcl]
# the library's cells come only from the cell table (cells.tcl at the top)
source [file join [file dirname $::blk_dir] grader arlune.tcl]
source [file join [file dirname $::blk_dir] grader cells.tcl]
source [file join [file dirname $::blk_dir] views ports.tcl]

namespace eval ::blk {
    variable min_ours 200      ;# the issue asks for >= 200 of our cells
    variable min_per_cell 100  ;# and every cell of the table routed, each this many times
    variable min_util 70.0     ;# and >= 70 % core utilisation
    # kit masters allowed in the routed block beside ours: the source's flops and what the
    # flow may add (CTS clock buffers, antenna diodes, taps, fill/decap); anything else
    # means the netlist was optimised (buffering, resizing)
    variable kit_masters {^sky130_fd_sc_hd__(dfxtp_1|clkbuf_\d+|diode_2|tapvpwrvgnd_1|fill_\d+|decap_\d+)$}
}

# Our cells, every one of the table's, in library order.
proc ::blk::cells {} {::arlune::cells::names}
proc ::blk::ours {master} {expr {$master in [cells]}}
proc ::blk::allowed {master} {
    variable kit_masters
    expr {[ours $master] || [regexp $kit_masters $master]}
}

# A report that cannot be read: its reader stops with WHY (the command line prints it
# as the report's one UNREAD line).
proc ::blk::unread {why} {
    return -code error -errorcode {BLK UNREAD} $why
}

proc ::blk::slurp {file} {
    if {![file isfile $file]} {unread "no file $file"}
    set f [open $file]
    set d [read $f]
    close $f
    return $d
}

# A count: digits only (no sign, no blank, no hex). A number: a plain finite decimal
# (NaN, Inf, hex, words and blanks are not numbers).
proc ::blk::is_count {v} {regexp {^[0-9]+$} $v}
proc ::blk::is_num {v} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]
          && ![catch {expr {abs(double($v)) < 1e300}} ok] && $ok}
}

# Text of FILE without our '#' comment lines.
proc ::blk::body {file} {
    set keep {}
    foreach l [split [slurp $file] \n] {
        if {![string match "#*" $l]} {lappend keep $l}
    }
    return [join $keep \n]
}

source [file join $::blk_dir reports.tcl]
source [file join $::blk_dir netlist.tcl]

# ---- findings -> failures (what each gate requires) ------------------------------------
# The form of each finding line the gate reads: the fields after its word, each a literal
# key or a type: #count (::blk::is_count), #num (::blk::is_num), @corner (a corner of the
# spec), @word (one word), @any (one list element), @cells (a dict master -> count).
proc ::blk::forms {} {
    set src {}
    foreach k [source_keys] {lappend src $k #count}
    set cen {}
    foreach k [census_keys] {lappend cen $k [expr {$k eq "cells" ? "@cells" : "#count"}]}
    dict create \
        ROUTE_DRV   {#count} \
        ANTENNA     {#count pins #count} \
        UTIL        {#num CORE #num #num} \
        CELLS       {@word #count} \
        DRC_TOTAL   {#count} \
        KLAYOUT_DRC {#count categories #count} \
        LVS         {@word @any} \
        LVS_PORTS   {#count cells #count} \
        STA         {@corner setup #num hold #num} \
        STA_CHECKS  {@corner slew #count cap #count fanout #count unconstrained #count unannotated #count} \
        STA_CORNER  {@corner kit @word ar @word rc @word spef @word} \
        STA_CLOCK   {@corner @word #num} \
        SDC_CHECKED {@word} \
        SOURCE      $src \
        CENSUS      $cen
}
# Lines the steps print beside the gated ones (detail for a reader), and lines that are a
# failure whatever they hold (a spec mismatch, a report that could not be read).
proc ::blk::info_words {} {
    list ROUTE_DRV_TYPE DRC DRC_CELL KLAYOUT_RULE PINCOPY EXTRACT LVS_PORTS_BAD SOURCE_BAD CENSUS_BAD
}
proc ::blk::fail_words {} {list SPEC UNREAD}

# Why line L (a list) is not of its word's form; empty when it is.
proc ::blk::malformed {l} {
    set form [dict get [forms] [lindex $l 0]]
    set got [lrange $l 1 end]
    if {[llength $got] != [llength $form]} {
        return "[llength $got] fields, the form has [llength $form]: $form"
    }
    foreach f $form v $got {
        switch -glob -- $f {
            #count  {if {![is_count $v]} {return "'$v' is no count"}}
            #num    {if {![is_num $v]} {return "'$v' is no number"}}
            @corner {if {![dict exists $::spec::corners $v]} {return "'$v' is no corner of the spec"}}
            @word   {if {[llength $v] != 1 || $v eq ""} {return "'$v' is not one word"}}
            @any    {}
            @cells  {
                if {[catch {dict size $v}]} {return "cells '$v' is no list of master and count"}
                dict for {m n} $v {if {![is_count $n]} {return "cells: $m '$n' is no count"}}
            }
            default {if {$v ne $f} {return "'$v' where the form has '$f'"}}
        }
    }
    return ""
}

# The lines every full gate needs (block-gate), each exactly once, the STA ones once per
# corner of the spec; CELLS at least once (once per master). A step that printed nothing,
# a corner not timed or a line printed twice must not pass.
proc ::blk::gate_required {} {
    list ROUTE_DRV ANTENNA UTIL CELLS DRC_TOTAL KLAYOUT_DRC LVS LVS_PORTS STA STA_CHECKS STA_CORNER STA_CLOCK SOURCE CENSUS SDC_CHECKED
}
proc ::blk::per_corner {} {list STA STA_CHECKS STA_CORNER STA_CLOCK}
# The key a line is counted under: its word, with the corner or master for those given
# once per corner or master.
proc ::blk::line_key {l} {
    set w [lindex $l 0]
    if {$w in [per_corner] || $w eq "CELLS"} {return [lrange $l 0 1]}
    return $w
}
# The required keys (words, or word and corner) with no line in TEXT.
proc ::blk::gate_missing {text} {
    set seen {}
    foreach l [split $text \n] {
        if {[catch {llength $l} n] || !$n} continue
        dict set seen [lindex $l 0] 1
        if {[lindex $l 0] in [per_corner]} {dict set seen [lrange $l 0 1] 1}
    }
    set miss {}
    foreach w [gate_required] {
        if {$w in [per_corner]} {
            foreach c [dict keys $::spec::corners] {
                if {![dict exists $seen [list $w $c]]} {lappend miss "$w $c"}
            }
        } elseif {![dict exists $seen $w]} {
            lappend miss $w
        }
    }
    return $miss
}

# FINDINGS: text of one or more findings files. Returns a list of failures: a line whose
# verdict fails (the line itself), a line not of its form (MALFORMED), a gated line given
# twice (DUPLICATE), a line of no known word (UNKNOWN), SPEC and UNREAD lines.
proc ::blk::gate {text} {
    variable min_util
    set fail {}
    set count {}
    set routed {}
    set forms [forms]
    foreach l [split $text \n] {
        if {[string trim $l] eq "" || [string match "#*" [string trimleft $l]]} continue
        if {[catch {llength $l}]} {lappend fail "MALFORMED $l: not a list of fields"; continue}
        set w [lindex $l 0]
        if {$w in [fail_words]} {lappend fail $l; continue}
        if {$w in [info_words]} continue
        if {![dict exists $forms $w]} {lappend fail "UNKNOWN $l"; continue}
        set why [malformed $l]
        if {$why ne ""} {lappend fail "MALFORMED $l: $why"; continue}
        dict incr count [line_key $l]
        switch -- $w {
            UTIL       {if {[lindex $l 1] < $min_util || [lindex $l 1] > 100.0} {lappend fail $l}}
            CELLS      {
                if {![allowed [lindex $l 1]]} {lappend fail $l}
                dict set routed [lindex $l 1] [lindex $l 2]
            }
            ROUTE_DRV - ANTENNA - DRC_TOTAL {
                if {[lindex $l 1] != 0} {lappend fail [expr {$w eq "DRC_TOTAL" ? "Magic $l" : $l}]}
            }
            KLAYOUT_DRC {
                # KLAYOUT_DRC <items> categories <n>: a deck that listed no rule did not run
                if {[lindex $l 1] != 0 || [lindex $l 3] < 1} {lappend fail $l}
            }
            LVS        {if {[lindex $l 1] ne "match"} {lappend fail $l}}
            LVS_PORTS  {
                # LVS_PORTS <cells whose port order differs> cells <cells checked>
                if {[lindex $l 1] != 0 || [lindex $l 3] != [llength [cells]]} {lappend fail $l}
            }
            STA        {if {[lindex $l 3] < 0 || [lindex $l 5] < 0} {lappend fail $l}}
            STA_CHECKS - SOURCE {
                set vs [lrange $l [expr {$w eq "SOURCE" ? 1 : 2}] end]
                foreach {k v} $vs {if {$v != 0} {lappend fail $l; break}}
            }
            CENSUS     {
                if {[llength [census_short [lrange $l 1 end]]]} {lappend fail $l}
                set census_cells [dict get [lrange $l 1 end] cells]
            }
        }
    }
    dict for {k n} $count {
        if {$n > 1} {lappend fail "DUPLICATE $k: $n lines"}
    }
    # the route's CELLS line of each of our cells says what the census counted: a cell's
    # line left out (or changed) is caught beside a well-formed CENSUS line
    if {[info exists census_cells] && [dict size $routed]} {
        foreach m [cells] {
            set c [expr {[dict exists $census_cells $m] ? [dict get $census_cells $m] : 0}]
            set r [expr {[dict exists $routed $m] ? [dict get $routed $m] : "none"}]
            if {$r ne $c} {lappend fail "CELLS $m $r, the census counts $c"}
        }
    }
    return $fail
}

# Every failure of the full gate over TEXT: the lines' own and each required one missing.
proc ::blk::gate_all {text} {
    set fail [gate $text]
    foreach w [gate_missing $text] {lappend fail "MISSING $w (no such finding line)"}
    return $fail
}

# ---- one report's finding lines --------------------------------------------------------
# The finding lines of report KIND (the command line's kinds) read from FILES. A report
# its reader cannot read whole gives the one line `UNREAD <kind> {<why>}`.
proc ::blk::findings {kind args} {
    if {[catch {report_lines $kind {*}$args} r]} {
        return [list [list UNREAD $kind [string map {\n " "} $r]]]
    }
    return $r
}
proc ::blk::report_lines {kind args} {
    set out {}
    switch -- $kind {
        route-drv {
            set r [route_drv [lindex $args 0]]
            lappend out "ROUTE_DRV [dict get $r count]"
            dict for {t n} [dict get $r types] {lappend out "ROUTE_DRV_TYPE $n {$t}"}
        }
        antenna {
            set r [antenna [lindex $args 0]]
            lappend out "ANTENNA [dict get $r nets] pins [dict get $r pins]"
        }
        magic-drc {
            set r [magic_drc [lindex $args 0]]
            foreach rule [dict get $r rules] {lappend out "DRC [lindex $rule 0] {[lindex $rule 1]}"}
            lappend out "DRC_TOTAL [dict get $r count]"
        }
        klayout-drc {
            set r [klayout_drc [lindex $args 0]]
            dict for {c n} [dict get $r rules] {lappend out "KLAYOUT_RULE $n {$c}"}
            lappend out "KLAYOUT_DRC [dict get $r items] categories [dict get $r categories]"
        }
        lvs {
            if {[llength $args] != 2} {unread "lvs takes REPORT LOG"}
            set r [lvs {*}$args]
            lappend out "LVS [dict get $r result] {[join [dict get $r why] {; }]}"
        }
        ports {
            set bad [ports_check [lindex $args 0]]
            foreach b $bad {lappend out [list LVS_PORTS_BAD {*}$b]}
            lappend out "LVS_PORTS [llength $bad] cells [llength [cells]]"
        }
        sdc {
            foreach b [sdc_vs_spec [sdc_read [lindex $args 0]]] {lappend out [list SPEC sdc $b]}
            lappend out "SDC_CHECKED [lindex $args 0]"
        }
        sta-corners {
            foreach b [sta_corners_vs_spec [lindex $args 0]] {lappend out [list SPEC corner $b]}
        }
        source {
            set f [lindex $args 0]
            set r [source_check [verilog_instances $f] [verilog_ports $f]]
            set line SOURCE
            foreach k [source_keys] {lappend line $k [dict get $r $k]}
            lappend out $line
            foreach b [lrange [dict get $r bad] 0 19] {lappend out [list SOURCE_BAD $b]}
        }
        census {
            if {[llength $args] != 2} {unread "census takes SOURCE.v DBDUMP"}
            set r [census {*}$args]
            set line CENSUS
            foreach k [census_keys] {lappend line $k [dict get $r $k]}
            lappend out $line
            foreach b [lrange [dict get $r bad] 0 19] {lappend out [list CENSUS_BAD $b]}
        }
        default {error "no report kind $kind"}
    }
    return $out
}

# ---- command line ---------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set args [lassign $argv kind]
    if {$kind eq "gate"} {
        # a findings file that cannot be read fails the gate (the other files still count)
        set text ""
        set fail {}
        foreach f $args {
            if {[catch {::blk::slurp $f} t]} {lappend fail "UNREAD gate {$t}"} else {append text $t \n}
        }
        if {[catch {::blk::gate_all $text} r]} {set r [list "UNREAD gate {[string map {\n " "} $r]}"]}
        lappend fail {*}$r
        foreach f $fail {puts "FAIL $f"}
        puts "GATE [expr {[llength $fail] ? "fail" : "pass"}] [llength $fail]"
        exit [expr {[llength $fail] ? 1 : 0}]
    }
    if {$kind ni {route-drv antenna magic-drc klayout-drc lvs ports sdc sta-corners source census}} {
        puts stderr "usage: tclsh block/check.tcl KIND FILE..."
        exit 2
    }
    set lines [::blk::findings $kind {*}$args]
    foreach l $lines {puts $l}
    exit [expr {[lindex $lines 0 0] eq "UNREAD" ? 1 : 0}]
}
