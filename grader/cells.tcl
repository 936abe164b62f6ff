# The library's cell table (cells.tcl at the top of the tree), read as data
# in a safe interpreter like a lab file.  Every consumer asks here; no other
# file keeps a cell list.
#   tclsh grader/cells.tcl names            our cells, library order
#   tclsh grader/cells.tcl lab 01_stkinv    our cells of one lab
#   tclsh grader/cells.tcl labs             the labs that have cells, in order
#   tclsh grader/cells.tcl get CELL KEY     one value (layout, schematic, ...)
namespace eval ::arlune::cells {
    variable table {}
}

# The whole table: dict {library NAME grids {NAME {slews loads}} cells {NAME
# ROW} kit {NAME ROW}}, each ROW completed with name, kind, inputs, outputs.
proc ::arlune::cells::table {} {
    variable table
    if {[dict size $table]} {return $table}
    set file [file join $::arlune::root cells.tcl]
    set i [interp create -safe]
    variable acc [dict create library "" grids {} cells {} kit {}]
    try {
        foreach c [$i eval {info commands}] {$i hide $c}
        foreach w {library grid cell kit} {$i alias $w ::arlune::cells::Word $w}
        interp limit $i command -value 10000
        if {[catch {$i eval [::arlune::slurp $file]} err]} {error "cell table $file: $err" {} CELLS}
    } finally {
        interp delete $i
    }
    set table $acc
    return $table
}

proc ::arlune::cells::Word {w args} {
    variable acc
    switch -- $w {
        library {dict set acc library [lindex $args 0]}
        grid {
            if {[llength $args] != 3} {error "grid NAME SLEWS LOADS"}
            lassign $args name slews loads
            dict set acc grids $name [dict create slews $slews loads $loads]
        }
        cell - kit {
            if {[llength $args] != 2 || [llength [lindex $args 1]] % 2} {error "$w NAME {KEY VALUE ...}"}
            lassign $args name row
            set need {function pins grid footprint rdrive}
            if {$w eq "cell"} {lappend need lab schematic peer layout}
            foreach k $need {
                if {![dict exists $row $k]} {error "$w $name: no $k"}
            }
            if {$w eq "kit" && [dict exists $row layout] == [dict exists $row net]} {
                error "kit $name: a layout or a net, one of them"
            }
            if {[dict exists $row net]} {
                if {[llength [dict get $row net]] % 2} {error "kit $name: net {KITCELL {PIN NET ...} ...}"}
                foreach {k pn} [dict get $row net] {
                    if {![string match sky130_fd_sc_hd__* $k] || [llength $pn] % 2} {error "kit $name: net entry $k {$pn}"}
                }
            }
            set ins {}; set outs {}
            foreach {p role} [dict get $row pins] {
                if {$role ni {input output power ground nwell pwell}} {error "$w $name: pin $p role $role"}
                if {$role eq "input"} {lappend ins $p}
                if {$role eq "output"} {lappend outs $p}
            }
            if {[lindex [dict get $row function] 0] ni $outs} {error "$w $name: function of a pin that is no output"}
            lassign [dict get $row grid] g n
            if {![dict exists $acc grids $g]} {error "$w $name: no grid $g"}
            dict set row name $name
            dict set row kind $w
            dict set row inputs $ins
            dict set row outputs $outs
            dict set acc [expr {$w eq "cell" ? "cells" : "kit"}] $name $row
        }
    }
    return
}

# The kit cells of a row made of them: {KITCELL {PIN NET ...} ...}, or {}.
proc ::arlune::cells::net {name} {
    set row [get $name]
    expr {[dict exists $row net] ? [dict get $row net] : {}}
}

# The layout of kit cell KITCELL (a kit cell by name) under the kit.
proc ::arlune::cells::kitlayout {kitcell} {
    set k [::arlune::kit]
    file join [dict get $k kitmag] $kitcell.mag
}

# Our cells in library order.
proc ::arlune::cells::names {} {dict keys [dict get [table] cells]}

# The labs the cells come from, each once, in library order.
proc ::arlune::cells::labs {} {
    set r {}
    dict for {n row} [dict get [table] cells] {
        if {[dict get $row lab] ni $r} {lappend r [dict get $row lab]}
    }
    return $r
}

# Our cells drawn in lab LAB (the lab folder's name).
proc ::arlune::cells::oflab {lab} {
    set r {}
    dict for {n row} [dict get [table] cells] {
        if {[dict get $row lab] eq $lab} {lappend r $n}
    }
    return $r
}

# The row of NAME, ours or the kit's; an unknown name is an error.
proc ::arlune::cells::get {name {key ""}} {
    set t [table]
    foreach k {cells kit} {
        if {[dict exists $t $k $name]} {
            set row [dict get $t $k $name]
            if {$key eq ""} {return $row}
            return [dict get $row $key]
        }
    }
    error "cell $name is not in the cell table (cells.tcl)" {} CELLS
}

# The slews and loads of NAME's table grid: {slews loads}.
proc ::arlune::cells::grid {name} {
    lassign [get $name grid] g n
    set d [dict get [table] grids $g]
    list [dict get $d slews] [lrange [dict get $d loads] 0 [expr {$n - 1}]]
}

# The layout of NAME as an absolute path (a kit cell's under the kit); a
# row made of kit cells (net) has none: an error.
proc ::arlune::cells::layout {name} {
    set row [get $name]
    if {[dict exists $row net]} {error "$name is made of kit cells (net): it has no layout" {} CELLS}
    if {[dict get $row kind] eq "kit"} {
        set k [::arlune::kit]
        return [file join [dict get $k root] [dict get $k pdk] [dict get $row layout]]
    }
    file join $::arlune::root [dict get $row layout]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] arlune.tcl]
    switch -- [lindex $::argv 0] {
        names {puts [::arlune::cells::names]}
        lab {puts [::arlune::cells::oflab [lindex $::argv 1]]}
        labs {puts [::arlune::cells::labs]}
        get {puts [::arlune::cells::get [lindex $::argv 1] [lindex $::argv 2]]}
        default {puts stderr "usage: cells.tcl names | lab LAB | labs | get CELL KEY"; exit 2}
    }
}
