# Damaged copies of committed char outputs, made at test time from a *.case file.
#
# A case file (tests/cases/char/*.case):
#   # A deliberate test bug, planted by a test in a copy.   (its first line, checked
#                                               by ::t::casefirst, tests/testlib.tcl)
#   # breaks: <one line: what the damage breaks>
#   check  libcompare | bench | datasheet | history   which test reads it
#   expect caught | pass                        what that check must say
#   from   <corner>  (Liberty)  or  datasheet   the committed file it starts from
#                                               (the datasheet of the table's first cell)
#   item   <glob>                               optional: only the check lines of items
#                                               matching it count (caught: one fails;
#                                               pass: none fails)
#   inputs <n>                                  optional: the case is run on every cell of
#                                               the table with n inputs (and only those)
#   cell   <name>                               optional: the case is run on that cell only
#   edit   <op> <args...>                       one or more edits, in order
#
# The committed files are under views/, or under $ARLUNE_VIEWS when set (a
# regenerated set laid out like views/, checked before it is committed).
#
# Liberty edits (first table of that name in the file; row/col 1-based, * = all):
#   scale GROUP ROW COL F     multiply values      add GROUP ROW COL D   add D (ns/pF/pJ)
#   swap GROUP1 GROUP2        exchange two tables' values
#   attr NAME VALUE           set the first attribute NAME (quoted if it was)
#   scaleattr NAME F          multiply the first numeric attribute NAME
#   pinattr PIN NAME F        multiply the first numeric attribute NAME of pin PIN
#   put GROUP ROW COL V       set one table value to V
#   leak WHEN F               multiply leakage_power of state WHEN
#   swapleak W1 W2            exchange two states' leakage values
#   cellleak min              cell_leakage_power := the smallest state
#   corner CN                 keep this file's header, take the cells of corner CN
#   arc PIN OP ARGS...        the edit OP ARGS inside the group of the arc of related
#                             pin PIN: its internal_power group for a rise_power or
#                             fall_power table, else its timing group
#   addattr NAME VALUE        (inside an arc) add the attribute NAME : "VALUE";
# Edits a test resolves from the bench's figures before making the copy:
#   best PIN GROUP            (tests/24) the arc's table scaled by the bench's
#                             fastest (min) state over its slowest (max) at the
#                             on-grid point: the table of the best state, not the worst
#   hist ... / hist5 PIN ...  (tests/26) see there
# Datasheet edits:
#   ds KEY CORNER COL F       multiply the figure (COL: us | peer; CORNER - for area)
#   dsswap KEY CORNER         exchange our figure and the peer's
#   dspoint slew|load F       multiply the stated point's slew (ps) or load (fF)
namespace eval ::damage {}

proc ::damage::slurp {f} {set h [open $f]; set t [read $h]; close $h; return $t}

# The folder of the committed views (views/, or $ARLUNE_VIEWS).
proc ::damage::views {root} {
    if {[info exists ::env(ARLUNE_VIEWS)] && $::env(ARLUNE_VIEWS) ne ""} {return [file normalize $::env(ARLUNE_VIEWS)]}
    file join $root views
}

proc ::damage::load {file} {
    ::t::casefirst $file
    set d [dict create breaks "" check "" expect "" from "" item "" inputs "" cell "" edits {} file $file]
    foreach l [split [slurp $file] \n] {
        set l [string trim $l]
        if {[regexp {^#\s*breaks:\s*(.*)$} $l -> b]} {dict set d breaks $b; continue}
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [lindex $l 0]
        switch -- $w {
            check - expect - from - item - inputs - cell {dict set d $w [lindex $l 1]}
            edit {dict lappend d edits [lrange $l 1 end]}
            default {error "damage: $file: cannot read '$l'"}
        }
    }
    foreach k {breaks check expect from} {
        if {[dict get $d $k] eq ""} {error "damage: $file has no '$k' line"}
    }
    if {![llength [dict get $d edits]]} {error "damage: $file has no edit"}
    return $d
}

# Location {start end} of the values(...) text of the first table GROUP.
proc ::damage::values_range {txt group} {
    set re [format {\m%s \("[^"]*"\) \{} $group]
    if {![regexp -indices $re $txt m]} {error "damage: no table $group"}
    set s [string first "values(" $txt [lindex $m 1]]
    set e [string first ");" $txt $s]
    return [list [expr {$s + 7}] [expr {$e - 1}]]
}

proc ::damage::get_rows {txt group} {
    lassign [values_range $txt $group] s e
    set rows {}
    foreach q [regexp -all -inline {"[^"]*"} [string range $txt $s $e]] {
        lappend rows [lmap x [split [string trim $q \"] ,] {string trim $x}]
    }
    return $rows
}

proc ::damage::put_rows {txt group rows} {
    lassign [values_range $txt $group] s e
    set new [join [lmap r $rows {format {"%s"} [join $r ", "]}] ", \\\n                        "]
    return [string replace $txt $s $e $new]
}

proc ::damage::num {x} {return [format %.9g $x]}

proc ::damage::map_table {txt group row col script} {
    set rows [get_rows $txt $group]
    set out {}
    set i 0
    foreach r $rows {
        incr i
        set j 0
        set nr {}
        foreach x $r {
            incr j
            if {($row eq "*" || $row == $i) && ($col eq "*" || $col == $j)} {
                set x [num [apply [list v $script] $x]]
            }
            lappend nr $x
        }
        lappend out $nr
    }
    return [put_rows $txt $group $out]
}

proc ::damage::leak_re {when} {
    return [format {(leakage_power \(\) \{\s*value : )([^;]+)(;\s*when : "%s";)} $when]
}

proc ::damage::leak_value {txt when} {
    if {![regexp [leak_re $when] $txt -> a v]} {error "damage: no leakage state $when"}
    return $v
}

proc ::damage::set_leak {txt when v} {
    regsub [leak_re $when] $txt "\\1$v\\3" txt
    return $txt
}

proc ::damage::edit_lib {txt e root} {
    set args [lassign $e op]
    switch -- $op {
        scale {
            lassign $args g r c f
            return [map_table $txt $g $r $c "expr {\$v * $f}"]
        }
        add {
            lassign $args g r c dl
            return [map_table $txt $g $r $c "expr {\$v + $dl}"]
        }
        swap {
            lassign $args g1 g2
            set a [get_rows $txt $g1]; set b [get_rows $txt $g2]
            return [put_rows [put_rows $txt $g1 $b] $g2 $a]
        }
        attr {
            lassign $args n v
            if {![regexp -indices "\\m$n : (\"?)\[^;\]*(\"?);" $txt m]} {error "damage: no attribute $n"}
            set old [string range $txt {*}$m]
            set q [expr {[string first \" $old] >= 0 ? "\"" : ""}]
            return [string replace $txt {*}$m "$n : $q$v$q;"]
        }
        scaleattr {
            lassign $args n f
            if {![regexp -indices "\\m$n : (\[-0-9.eE+\]+);" $txt m vi]} {error "damage: no numeric attribute $n"}
            set v [string range $txt {*}$vi]
            return [string replace $txt {*}$vi [num [expr {$v * $f}]]]
        }
        pinattr {
            lassign $args pin n f
            if {![regexp -indices [format {\mpin \("%s"\) \{} $pin] $txt pm]} {error "damage: no pin $pin"}
            if {![regexp -start [lindex $pm 1] -indices "\\m$n : (\[-0-9.eE+\]+);" $txt m vi]} {error "damage: no numeric attribute $n in pin $pin"}
            set v [string range $txt {*}$vi]
            return [string replace $txt {*}$vi [num [expr {$v * $f}]]]
        }
        put {
            lassign $args g r c v
            return [map_table $txt $g $r $c "expr {$v}"]
        }
        leak {
            lassign $args w f
            return [set_leak $txt $w [num [expr {[leak_value $txt $w] * $f}]]]
        }
        swapleak {
            lassign $args w1 w2
            set a [leak_value $txt $w1]; set b [leak_value $txt $w2]
            return [set_leak [set_leak $txt $w1 $b] $w2 $a]
        }
        cellleak {
            set vs [lmap m [regexp -all -inline {leakage_power \(\) \{\s*value : ([^;]+);} $txt] {
                if {[string match leakage* $m]} continue; set m}]
            set mn [tcl::mathfunc::min {*}$vs]
            regsub {\mcell_leakage_power : [^;]+;} $txt "cell_leakage_power : $mn;" txt
            return $txt
        }
        arc {
            set rest [lassign $args pin]
            set n [lindex $rest 1]
            set kind [expr {$n in {rise_power fall_power} ? "internal_power" : "timing"}]
            lassign [arcspan $txt $kind $pin] a b
            set blk [edit_lib [string range $txt $a $b] $rest $root]
            return [string cat [string range $txt 0 [expr {$a - 1}]] $blk [string range $txt [expr {$b + 1}] end]]
        }
        addattr {
            lassign $args n v
            set e [string first "\{" $txt]
            if {$e < 0} {error "damage: addattr outside a group"}
            return [string cat [string range $txt 0 $e] "\n                $n : \"$v\";" [string range $txt [expr {$e + 1}] end]]
        }
        corner {
            set other [slurp [file join [views $root] lib [library]__[lindex $args 0].lib]]
            set a [string first "\n    cell (" $txt]
            set b [string first "\n    cell (" $other]
            return "[string range $txt 0 [expr {$a - 1}]][string range $other $b end]"
        }
        default {error "damage: unknown Liberty edit $op"}
    }
}

# Row of the datasheet table for KEY at CORNER: {line index, cells}
proc ::damage::ds_row {lines key corner} {
    set i 0
    foreach l $lines {
        if {[string match "|*`$key`*" $l]} {
            set cells [lmap x [split [string trim $l |] |] {string trim $x}]
            if {[lindex $cells 2] eq $corner} {return [list $i $cells]}
        }
        incr i
    }
    error "damage: no datasheet row $key $corner"
}

proc ::damage::edit_ds {txt e} {
    set args [lassign $e op]
    if {$op eq "dspoint"} {
        lassign $args what f
        set re [expr {$what eq "slew" ? {(input slew )([0-9.]+)( ps)} : {(and load )([0-9.]+)( fF)}}]
        if {![regexp -indices $re $txt -> a v b]} {error "damage: no stated $what"}
        return [string replace $txt {*}$v [num [expr {[string range $txt {*}$v] * $f}]]]
    }
    set lines [split $txt \n]
    lassign $args key corner
    lassign [ds_row $lines $key $corner] i cells
    switch -- $op {
        ds {
            set col [expr {[lindex $args 2] eq "us" ? 3 : 4}]
            lset cells $col [num [expr {[lindex $cells $col] * [lindex $args 3]}]]
        }
        dsswap {
            set a [lindex $cells 3]
            lset cells 3 [lindex $cells 4]
            lset cells 4 $a
        }
        default {error "damage: unknown datasheet edit $op"}
    }
    lset lines $i "| [join $cells { | }] |"
    return [join $lines \n]
}

proc ::damage::library {} {dict get [::arlune::cells::table] library}

# Does a check's list of BENCH-like lines ({... item ... PASS|FAIL}, item at
# index ITEMAT) say "caught" or "pass" for case C?
proc ::damage::verdict {c lines {itemat 3}} {
    set pat [expr {[dict get $c item] eq "" ? "*" : [dict get $c item]}]
    foreach l $lines {
        if {[lindex $l end] ne "PASS" && [string match $pat [lindex $l $itemat]]} {return caught}
    }
    return pass
}

# Make the damaged copy of case C into DIR; returns its path.  CELL (default
# the table's first cell) is the cell whose datasheet, or whose group in the
# Liberty, the edits apply to: "the first table GROUP" is then that cell's.
# A `corner` edit takes the whole file's cells, whatever CELL.
proc ::damage::make {c root dir {cell ""}} {
    if {$cell eq ""} {set cell [lindex [::arlune::cells::names] 0]}
    set from [dict get $c from]
    if {$from eq "datasheet"} {
        set src [file join [views $root] datasheets $cell.md]
        set txt [slurp $src]
        foreach e [dict get $c edits] {set txt [edit_ds $txt $e]}
    } else {
        set src [file join [views $root] lib [library]__$from.lib]
        set txt [slurp $src]
        foreach e [dict get $c edits] {
            # whole-file edits: another corner's cells, a library attribute
            # (operating conditions) that no cell group holds
            if {[lindex $e 0] eq "corner" || ([lindex $e 0] in {attr scaleattr}
                    && ![regexp "\\m[lindex $e 1] :" [string range $txt {*}[cellspan $txt $cell]]])} {
                set txt [edit_lib $txt $e $root]
                continue
            }
            lassign [cellspan $txt $cell] a b
            set blk [edit_lib [string range $txt $a $b] $e $root]
            set txt [string cat [string range $txt 0 [expr {$a - 1}]] $blk [string range $txt [expr {$b + 1}] end]]
        }
    }
    if {$txt eq [slurp $src]} {error "damage: [dict get $c file] changed nothing"}
    set tag [expr {$cell eq [lindex [::arlune::cells::names] 0] ? "" : "-$cell"}]
    set out [file join $dir [file rootname [file tail [dict get $c file]]]$tag[file extension $src]]
    set h [open $out w]; puts -nonewline $h $txt; close $h
    return $out
}

# {first last} character of CELL's group in Liberty text TXT (to the next
# cell group or the library's closing brace).
proc ::damage::cellspan {txt cell} {
    set a [string first "\n    cell (\"$cell\")" $txt]
    if {$a < 0} {error "damage: no cell $cell"}
    set b [string first "\n    cell (" $txt [expr {$a + 1}]]
    if {$b < 0} {set b [string last "\n\}" $txt]}
    list $a [expr {$b - 1}]
}

# {first last} character of the KIND group (timing or internal_power) whose
# related_pin is PIN in Liberty text TXT (a cell's block): from its name to
# its closing brace.
proc ::damage::arcspan {txt kind pin} {
    set pos 0
    while {[regexp -indices -start $pos [format {\m%s \(\) \{} $kind] $txt m]} {
        set a [lindex $m 0]
        set depth 0
        for {set i [lindex $m 1]} {$i < [string length $txt]} {incr i} {
            set ch [string index $txt $i]
            if {$ch eq "\{"} {incr depth} elseif {$ch eq "\}"} {incr depth -1; if {$depth == 0} break}
        }
        set body [string range $txt $a $i]
        # the group's own related_pin (its tables hold none)
        if {[regexp [format {\n\s*related_pin : "%s";} $pin] $body]} {return [list $a $i]}
        set pos [expr {$i + 1}]
    }
    error "damage: no $kind group of related pin $pin"
}

# The cells case file FILE is run on: the table's first cell; every cell for
# the cases the brief names for every figure of every cell (a factor of 2, a
# swapped edge, state or column, a wrong sense, min for max).  A case's
# `inputs N` line takes instead every cell of N inputs, its `cell NAME` line
# that cell.
proc ::damage::cells {file} {
    set all [::arlune::cells::names]
    set c [load $file]
    if {[dict get $c cell] ne ""} {return [list [dict get $c cell]]}
    if {[dict get $c inputs] ne ""} {
        return [lmap n $all {
            if {[llength [::arlune::cells::get $n inputs]] != [dict get $c inputs]} continue
            set n
        }]
    }
    if {[regexp {factor2|swap|sense|min-for-max} [file tail $file]]} {return $all}
    lrange $all 0 0
}
