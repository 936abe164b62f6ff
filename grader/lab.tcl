# A lab file is data.  It is read in a safe interpreter whose only
# commands are the lab words below, with a command-count limit.
namespace eval ::arlune::lab {}

proc ::arlune::lab::read {labdir} {
    set file [file join $labdir lab.tcl]
    if {![file readable $file]} {error "no lab file $file" {} LAB}
    set text [::arlune::slurp $file]
    set i [interp create -safe]
    try {
        foreach c [$i eval {info commands}] {$i hide $c}
        foreach w {lab peer deck pin item corner limit leakpair} {
            $i alias $w ::arlune::lab::word $w
        }
        interp limit $i command -value 10000
        variable acc [dict create dir [file normalize $labdir] pins {} items {} corners {} limits {}]
        if {[catch {$i eval $text} err]} {error "lab file $file: $err" {} LAB}
    } finally {
        interp delete $i
    }
    set lab $acc
    foreach k {name peer deck} {
        if {![dict exists $lab $k]} {error "lab file $file: no '$k'" {} LAB}
    }
    foreach k {file_bytes cells shapes_per_layer label_chars extent_um nets magic_drc_areas drc_markers} {
        if {![dict exists $lab limits $k]} {error "lab file $file: no limit '$k'" {} LAB}
    }
    return $lab
}

proc ::arlune::lab::word {w args} {
    variable acc
    switch -- $w {
        lab {
            lassign $args name title
            dict set acc name $name
            dict set acc title $title
        }
        peer - deck {
            if {[llength $args] != 1} {error "$w takes one value"}
            dict set acc $w [lindex $args 0]
        }
        pin {
            # pin NAME DIRECTION USE LAYER
            if {[llength $args] != 4} {error "pin NAME DIRECTION USE LAYER"}
            lassign $args name dir use layer
            dict set acc pins $name [dict create dir $dir use $use layer $layer]
        }
        corner {
            # corner NAME MODELS TEMP VDD
            if {[llength $args] != 4} {error "corner NAME MODELS TEMP VDD"}
            lassign $args name models temp vdd
            dict set acc corners $name [dict create models $models temp $temp vdd $vdd]
        }
        limit {
            # limit NAME OP VALUE: what a hand-in may hold (by count)
            if {[llength $args] != 3 || [lindex $args 1] ni {< <= == >= >}
                    || ![string is double -strict [lindex $args 2]]} {
                error "limit NAME OP VALUE"
            }
            lassign $args name op value
            dict set acc limits $name [list $op $value]
        }
        leakpair {
            # leakpair LOW HIGH {PIN ...}: in every input pattern the cell LOW
            # leaks less than the cell HIGH (lab 2's CoreGate below its
            # primitive gates); LOW's devices gated by the PINs (its input
            # inverters) are measured apart in the report
            if {[llength $args] != 3} {error "leakpair LOW HIGH {PIN ...}"}
            lassign $args low high split
            dict set acc leakpair [dict create low $low high $high split $split]
        }
        item {
            # item ID WEIGHT CHECK TITLE {{metric op limit} ...}
            # (no limits: a report, scored 0 of 0, whose output is the check's report)
            if {[llength $args] != 5} {error "item ID WEIGHT CHECK TITLE LIMITS"}
            lassign $args id weight check title limits
            if {![string is double -strict $weight]} {error "item $id: weight"}
            foreach l $limits {
                if {[llength $l] != 3 || [lindex $l 1] ni {< <= == >= > !=}
                        || ![string is double -strict [lindex $l 2]]} {
                    error "item $id: limit '$l' is not {metric op value}"
                }
            }
            dict set acc items $id [dict create weight $weight check $check \
                title $title limits $limits]
        }
    }
    return
}

# The value of LAB's limit NAME.
proc ::arlune::lab::limit {lab name} {
    lindex [dict get $lab limits $name] 1
}

# Is ACTUAL within LAB's limit NAME (`actual op value`)?
proc ::arlune::lab::within {lab name actual} {
    lassign [dict get $lab limits $name] op value
    expr [list $actual] $op [list $value]
}

# Value (0/1) of the Liberty function F with pin values VALUES (dict pin -> 0/1).
# F was checked to hold only names, ! & | ^ and parentheses; names are
# replaced by digits before expr sees it.
proc ::arlune::lab::eval {f values} {
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $f {[Pin \0]}]
    set e [subst -nobackslashes -novariables $e]
    set e [string map {& && | ||} $e]
    if {![regexp {^[01!&|^() ]+$} $e]} {error "function '$f' did not reduce to 0/1 logic"}
    # unbraced on purpose: E is only digits and logic operators here
    expr "($e) ? 1 : 0"
}
proc ::arlune::lab::Pin {name} {
    upvar 1 values v
    if {![dict exists $v $name]} {error "function names pin $name, which the vector does not set"}
    return [expr {[dict get $v $name] ? 1 : 0}]
}
