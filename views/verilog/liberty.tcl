# Minimal Liberty reader for the Verilog views: one cell at a time.
#   ::liberty::cell FILE CELL  -> dict
#     time_ns  factor from the library's time_unit to ns
#     pg       {name pg_type ...}  in file order
#     pins     {name {direction D function F timing {{related_pin P timing_sense S
#                timing_type T cell_rise TABLE cell_fall TABLE} ...}} ...}
#     TABLE = {index_1 {..} index_2 {..} values {{row} {row} ..}}  (index from the
#             table, else from its lu_table_template)
#   ::liberty::fexpr FUNC LANG  -> FUNC (Liberty syntax) as a Verilog (LANG v) or
#             Tcl expr (LANG tcl) expression; ::liberty::inputs FUNC -> its pin names
namespace eval ::liberty {}

proc ::liberty::slurp {f} {set h [open $f r]; set d [read $h]; close $h; return $d}

# Tokens of Liberty text: strings, punctuation, words. Line continuations dropped.
proc ::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text
}
proc ::liberty::unq {t} {
    if {[string index $t 0] eq "\""} {return [string range $t 1 end-1]}
    return $t
}

# Parse tokens from index i: a list of statements
#   {attr NAME VALUE} | {complex NAME ARGS} | {group TYPE ARGS BODY}
proc ::liberty::parse {toksv iv} {
    upvar $toksv toks $iv i
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {incr i; return $out}
        set name $t
        incr i
        set t [lindex $toks $i]
        if {$t eq ":"} {
            incr i
            set v {}
            while {$i < $n && [lindex $toks $i] ni {; \}}} {lappend v [unq [lindex $toks $i]]; incr i}
            if {[lindex $toks $i] eq ";"} {incr i}
            lappend out [list attr $name [join $v]]
        } elseif {$t eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} {lappend args [unq $a]}
                incr i
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                set body [parse toks i]
                lappend out [list group $name $args $body]
            } else {
                if {[lindex $toks $i] eq ";"} {incr i}
                lappend out [list complex $name $args]
            }
        } else {
            error "liberty: unexpected '$t' after '$name'"
        }
    }
    return $out
}

# Text of the group `TYPE (NAME) { ... }` starting at or after index from.
proc ::liberty::grouptext {text type name} {
    set re "(?:^|\[\\s;\}\])${type}\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $re $text m]} {return ""}
    set start [expr {[string first $type $text [lindex $m 0]]}]
    set i [lindex $m 1]
    set depth 0
    set inq 0
    set n [string length $text]
    for {} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\""} {set inq [expr {!$inq}]} elseif {!$inq} {
            if {$c eq "\{"} {incr depth} elseif {$c eq "\}"} {
                incr depth -1
                if {$depth == 0} break
            }
        }
    }
    return [string range $text $start $i]
}

proc ::liberty::attr {body name {default ""}} {
    foreach s $body {if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} {return [lindex $s 2]}}
    return $default
}
proc ::liberty::groups {body type} {
    set r {}
    foreach s $body {if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type} {lappend r $s}}
    return $r
}
proc ::liberty::numlist {args} {
    set r {}
    foreach a $args {foreach v [split $a ,] {set v [string trim $v]; if {$v ne ""} {lappend r $v}}}
    return $r
}

proc ::liberty::table {g text} {
    lassign $g - type args body
    set tpl [lindex $args 0]
    set t [dict create template $tpl index_1 {} index_2 {} values {}]
    if {$tpl ne "" && $tpl ne "scalar"} {
        set tt [grouptext $text lu_table_template $tpl]
        if {$tt ne ""} {
            set toks [tokens $tt]; set i 0
            foreach s [lindex [parse toks i] 0 3] {
                if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2}} {
                    dict set t [lindex $s 1] [numlist {*}[lindex $s 2]]
                }
            }
        }
    }
    foreach s $body {
        if {[lindex $s 0] ne "complex"} continue
        set k [lindex $s 1]
        if {$k in {index_1 index_2}} {dict set t $k [numlist {*}[lindex $s 2]]}
        if {$k eq "values"} {
            dict set t values [lmap row [lindex $s 2] {numlist $row}]
        }
    }
    return $t
}

proc ::liberty::cell {file cell} {
    set text [slurp $file]
    set ctext [grouptext $text cell $cell]
    if {$ctext eq ""} {error "liberty: no cell $cell in $file"}
    set unit "1ns"
    regexp {time_unit\s*:\s*"?([0-9.]+\s*[munp]?s)"?} $text -> unit
    regexp {^([0-9.]+)\s*([munp]?s)$} [string map {" " ""} $unit] -> num u
    set time_ns [expr {$num * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3} $u]}]
    set toks [tokens $ctext]; set i 0
    set body [lindex [parse toks i] 0 3]
    set pg {}
    foreach g [groups $body pg_pin] {
        lappend pg [lindex $g 2 0] [attr [lindex $g 3] pg_type]
    }
    set pins {}
    foreach g [groups $body pin] {
        set pb [lindex $g 3]
        set arcs {}
        foreach tg [groups $pb timing] {
            set tb [lindex $tg 3]
            set arc [dict create related_pin [attr $tb related_pin] timing_sense [attr $tb timing_sense] \
                         timing_type [attr $tb timing_type combinational]]
            foreach k {cell_rise cell_fall} {
                set tbl [groups $tb $k]
                if {[llength $tbl]} {dict set arc $k [table [lindex $tbl 0] $text]}
            }
            lappend arcs $arc
        }
        foreach name [lindex $g 2] {
            dict set pins $name [dict create direction [attr $pb direction] function [attr $pb function] timing $arcs]
        }
    }
    dict create time_ns $time_ns pg $pg pins $pins
}

# Liberty boolean function -> tokens
proc ::liberty::ftokens {f} {
    regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]} $f
}
proc ::liberty::inputs {f} {
    set r {}
    foreach t [ftokens $f] {if {[regexp {^[A-Za-z_]} $t] && $t ni $r} {lappend r $t}}
    return $r
}
proc ::liberty::fexpr {f lang} {
    if {$lang eq "v"} {
        array set op {! ~ & & * & | | + | ^ ^}
    } else {
        array set op {! ! & && * && | || + || ^ ^}
    }
    set out {}
    set prev ""
    foreach t [ftokens $f] {
        set start [expr {[regexp {^[A-Za-z_01(]$|^[A-Za-z_]} $t] || $t eq "!"}]
        set end [expr {$prev ne "" && ([regexp {^[A-Za-z_01)]|^[A-Za-z_]} $prev] || $prev eq "'")}]
        # juxtaposition is AND
        if {$start && $end} {lappend out $op(&)}
        if {$t eq "'"} {
            # postfix not on the previous operand (a name or constant)
            if {$prev eq ")"} {error "liberty: postfix ' after ) not supported: $f"}
            set last [lindex $out end]
            lset out end "$op(!)$last"
        } elseif {[info exists op($t)]} {
            lappend out $op($t)
        } else {
            lappend out [expr {$lang eq "tcl" && [regexp {^[A-Za-z_]} $t] ? "\$v($t)" : $t}]
        }
        set prev $t
    }
    set e [join $out " "]
    if {$lang eq "v"} {set e [string map {"( " ( " )" ) "~ " ~} $e]}
    return $e
}
