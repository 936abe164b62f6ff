# Liberty reader: the one Liberty parser of Arlune's tools. char/libcompare.tcl,
# views/verilog/gen_verilog.tcl and views/verilog/check_verilog.tcl source it
# (the independent bench keeps a reader of its own, on purpose).
#
#   ::libread::read_file FILE  -> FILE's statements     ::libread::parse TEXT -> TEXT's
#     statement = {attr NAME VALUE} | {complex NAME ARGS} | {group TYPE ARGS BODY}
#     (strings unquoted; comments and line continuations dropped; an unclosed
#     group or parenthesis, or a stray token, a bare `word ;` among them, is an error:
#     a line of junk is never read past)
#   ::libread::attr BODY NAME ?DEFAULT?   value of the first `NAME : VALUE ;` in BODY
#   ::libread::groups BODY TYPE           the groups TYPE in BODY, in order
#   ::libread::numlist ARG ...            the numbers of "a, b, c" arguments
#   ::libread::cell FILE CELL  -> dict (FILE is read once per process)
#     time_ns  factor from the library's time_unit to ns
#     pg       {name pg_type ...}  in file order
#     pins     {name {direction D function F timing {{related_pin P timing_sense S
#                timing_type T cell_rise TABLE cell_fall TABLE} ...}} ...}
#     TABLE = {template T index_1 {..} index_2 {..} values {{row} {row} ..}}  (index
#             from the table, else from its lu_table_template)
#   ::libread::fexpr FUNC LANG  -> FUNC (Liberty syntax) as a Verilog (LANG v) or
#             Tcl expr (LANG tcl) expression; ::libread::inputs FUNC -> its pin names
namespace eval ::libread {
    variable cache {}
}

proc ::libread::slurp {f} {set h [open $f r]; set d [read $h]; close $h; return $d}

# Tokens of Liberty text: strings, punctuation, words. Line continuations dropped.
proc ::libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text
}
proc ::libread::unq {t} {
    if {[string index $t 0] eq "\""} {return [string range $t 1 end-1]}
    return $t
}

proc ::libread::read_file {file} {parse [slurp $file]}

proc ::libread::parse {text} {
    variable T [tokens $text]
    variable P 0
    set r [stmts]
    if {$P < [llength $T]} {error "libread: unexpected '[lindex $T $P]' at token $P"}
    set T {}
    return $r
}

# Statements from token P up to the `}` closing their group (or the end).
proc ::libread::stmts {} {
    variable T; variable P
    set r {}
    set n [llength $T]
    while {$P < $n && [lindex $T $P] ne "\}"} {
        set name [lindex $T $P]; incr P
        set t [lindex $T $P]
        if {$t eq ":"} {
            incr P
            set v {}
            while {$P < $n && [lindex $T $P] ni {; \}}} {lappend v [unq [lindex $T $P]]; incr P}
            if {[lindex $T $P] eq ";"} {incr P}
            lappend r [list attr $name [join $v " "]]
        } elseif {$t eq "("} {
            incr P
            set args {}
            # arguments and commas alternate; a statement's punctuation
            # inside the parentheses is a line cut or garbled, not an argument
            set prev ","
            while {[lindex $T $P] ne ")"} {
                if {$P >= $n} {error "libread: unclosed ( after $name"}
                set a [lindex $T $P]
                if {$a in {; : \{ \} (}} {error "libread: '$a' inside the ( ) of $name at token $P"}
                if {$a ne "," && $prev ne ","} {error "libread: '$prev $a' without a comma inside the ( ) of $name at token $P"}
                if {$a ne ","} {lappend args [unq $a]}
                set prev $a
                incr P
            }
            incr P
            if {[lindex $T $P] eq "\{"} {
                incr P
                set body [stmts]
                if {[lindex $T $P] ne "\}"} {error "libread: unclosed group $name"}
                incr P
                lappend r [list group $name $args $body]
            } else {
                if {[lindex $T $P] eq ";"} {incr P}
                lappend r [list complex $name $args]
            }
        } else {
            error "libread: cannot read '$name $t' at token $P"
        }
    }
    return $r
}

proc ::libread::attr {body name {default ""}} {
    foreach s $body {if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} {return [lindex $s 2]}}
    return $default
}
proc ::libread::groups {body type} {
    set r {}
    foreach s $body {if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type} {lappend r $s}}
    return $r
}
proc ::libread::numlist {args} {
    set r {}
    foreach a $args {foreach v [split $a ,] {set v [string trim $v]; if {$v ne ""} {lappend r $v}}}
    return $r
}

# ---------------------------------------------------------------- one cell

# Table group G (cell_rise ...) with its template's indices from library body LIB.
proc ::libread::table {g lib} {
    lassign $g - type args body
    set tpl [lindex $args 0]
    set t [dict create template $tpl index_1 {} index_2 {} values {}]
    if {$tpl ne "" && $tpl ne "scalar"} {
        foreach tg [groups $lib lu_table_template] {
            if {[lindex $tg 2 0] ne $tpl} continue
            foreach s [lindex $tg 3] {
                if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2}} {
                    dict set t [lindex $s 1] [numlist {*}[lindex $s 2]]
                }
            }
            break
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

proc ::libread::cell {file cell} {
    variable cache
    set key [file normalize $file]
    if {![dict exists $cache $key]} {dict set cache $key [read_file $file]}
    set found 0
    foreach g [groups [dict get $cache $key] library] {
        set lib [lindex $g 3]
        foreach c [groups $lib cell] {
            if {[lindex $c 2 0] eq $cell} {set body [lindex $c 3]; set found 1; break}
        }
        if {$found} break
    }
    if {!$found} {error "liberty: no cell $cell in $file"}
    set unit [attr $lib time_unit 1ns]
    if {![regexp {^([0-9.]+)\s*([munp]?s)$} [string map {" " ""} $unit] -> num u]} {
        error "liberty: time_unit '$unit' in $file"
    }
    set time_ns [expr {$num * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3} $u]}]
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
                if {[llength $tbl]} {dict set arc $k [table [lindex $tbl 0] $lib]}
            }
            lappend arcs $arc
        }
        foreach name [lindex $g 2] {
            dict set pins $name [dict create direction [attr $pb direction] function [attr $pb function] timing $arcs]
        }
    }
    dict create time_ns $time_ns pg $pg pins $pins
}

# ---------------------------------------------------------------- functions

# Liberty boolean function -> tokens
proc ::libread::ftokens {f} {
    regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]} $f
}
proc ::libread::inputs {f} {
    set r {}
    foreach t [ftokens $f] {if {[regexp {^[A-Za-z_]} $t] && $t ni $r} {lappend r $t}}
    return $r
}
proc ::libread::fexpr {f lang} {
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
