# The library's one pin order, for the views' checks (views/lef/check_lef.tcl,
# views/verilog/check_verilog.tcl, views/spice/check_spice.tcl) and the
# Verilog generator.  Flows instantiate our SPICE, CDL and Verilog by
# position, so a view whose ports come in another order connects the wrong
# pins even where a reader that matches by name (netgen, LEF and Liberty
# readers) sees nothing wrong.  The order is the cell table's (cells.tcl, key
# pins), read through grader/cells.tcl; no view is the source of another's.
#   ::vports::order CELL    the table's pins of CELL, in order (an error when
#                           the table has no such cell)
#   ::vports::supply CELL   those of them that are supplies or wells
#   ::vports::intable CELL  1 when the table has a row for CELL
namespace eval ::vports {
    variable dir [file dirname [file normalize [info script]]]
}
if {![namespace exists ::arlune::cells]} {
    source [file join [file dirname $::vports::dir] grader arlune.tcl]
    source [file join [file dirname $::vports::dir] grader cells.tcl]
}

# (a membership test: a cell table that cannot be read is an error here, never
# "no row", which would let a view fall back to its own order)
proc ::vports::intable {cell} {
    set t [::arlune::cells::table]
    expr {[dict exists $t cells $cell] || [dict exists $t kit $cell]}
}

proc ::vports::order {cell} {
    set r {}
    foreach {p role} [::arlune::cells::get $cell pins] {lappend r $p}
    return $r
}

proc ::vports::supply {cell} {
    set r {}
    foreach {p role} [::arlune::cells::get $cell pins] {
        if {$role in {power ground nwell pwell}} {lappend r $p}
    }
    return $r
}
