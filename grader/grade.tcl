# Grading a student's hand-in against a lab.  A lab grades every cell the
# cell table (cells.tcl) gives it; each item is graded per cell, its weight
# shared equally between the cells, so a lab always totals its weights.
namespace eval ::arlune {}

# The .mag of each of the lab's CELLS in a hand-in: STUDENTS are files and
# folders.  A folder gives the files named after the cells; files given one
# by one that are named after no cell stand for the cells still missing, in
# the lab's order (they then lose the name item).  Returns {cell path ...};
# a cell that is nowhere in the hand-in maps to {}.
proc ::arlune::Handin {cells students} {
    set found [dict create]
    set loose {}
    foreach s $students {
        if {[file isdirectory $s]} {
            foreach c $cells {
                set f [file join $s $c.mag]
                if {[file exists $f] && ![dict exists $found $c]} {dict set found $c $f}
            }
            continue
        }
        set c [file rootname [file tail $s]]
        if {$c in $cells && ![dict exists $found $c]} {
            dict set found $c $s
        } else {
            lappend loose $s
        }
    }
    set r {}
    foreach c $cells {
        if {![dict exists $found $c] && [llength $loose]} {
            dict set found $c [lindex $loose 0]
            set loose [lrange $loose 1 end]
        }
        dict set r $c [expr {[dict exists $found $c] ? [dict get $found $c] : ""}]
    }
    return $r
}

# The .mag files of the hand-in STUDENTS, by name (what a reason for a missing
# cell can point at: a file named otherwise).
proc ::arlune::Seen {students} {
    set r {}
    foreach s $students {
        if {[file isdirectory $s]} {
            lappend r {*}[lmap f [lsort [glob -nocomplain -directory $s -types f *.mag]] {file tail $f}]
        } else {
            lappend r [file tail $s]
        }
    }
    lrange [lsort -unique $r] 0 9
}

# The lab and its cells: {lab cells}.  A lab the cell table gives no cell
# is the lab author's mistake, not the student's.
proc ::arlune::Lab {labdir} {
    set lab [lab::read $labdir]
    set cells [cells::oflab [dict get $lab name]]
    if {![llength $cells]} {error "cells.tcl lists no cell of lab [dict get $lab name]" {} LAB}
    list $lab $cells
}

# The run folder of one cell and the context every check reads:
# {ctx fatal namewhy}.  FATAL is why nothing can be graded (no file, a file
# that is not a layout, no transistors); NAMEWHY why the file name is wrong.
proc ::arlune::Setup {lab cell student run {seen {}}} {
    variable root
    set k [kit]
    file delete -force $run
    file mkdir $run
    set row [cells::get $cell]
    set ctx [dict create run $run lab $lab kit $k cell $cell \
        schematic [file join $root [dict get $row schematic]] \
        functions [dict create {*}[dict get $row function]] \
        neighbours [Neighbours $lab $cell]]
    set fatal ""
    set namewhy ""
    if {$student eq ""} {
        set fatal "no $cell.mag in the hand-in: this cell is not graded"
        if {[llength $seen]} {append fatal " (the hand-in holds [join $seen {, }])"}
        return [list $ctx $fatal $fatal]
    }
    if {[file tail $student] ne "$cell.mag"} {
        set namewhy "the file is named [file tail $student]; the lab's cell is $cell, so it must be $cell.mag"
    }
    if {[catch {mag::parse $student} s opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "MAG"} {return -options $opts $s}
        set fatal "the .mag could not be read: $s"
    } elseif {[dict get $s tech] ne "sky130A"} {
        set fatal "the .mag is for tech '[dict get $s tech]', not sky130A"
    } else {
        dict set ctx student $s
        Copy $student [file join $run $cell.mag]
        set out [magic $run flat.log flat.tcl [dict create ARLUNE_CELL $cell]]
        if {![llength [lines $out FLAT]]} {
            set fatal "Magic could not read the cell: [lindex [lines $out NOCELL] 0 1]"
        } else {
            dict set ctx flat [mag::parse [file join $run arlune_flat.mag]]
            # an untouched stub earns nothing for being clean
            if {![llength [check::Devices [check::Extracted $ctx lvs]]]} {
                set fatal "the layout has no transistors yet: draw the cell, then every item is graded"
            }
        }
    }
    list $ctx $fatal $namewhy
}

# The cells a student's cell must abut cleanly in the DRC rows: the kit
# peers of the lab's cells and the references of its other cells (their
# .mag paths; never the student's own other cells, whose faults are graded
# on their own items).
proc ::arlune::Neighbours {lab cell} {
    set r [list [cells::layout [dict get $lab peer]]]
    foreach c [cells::oflab [dict get $lab name]] {
        set p [cells::layout [cells::get $c peer]]
        if {$p ni $r} {lappend r $p}
    }
    foreach c [cells::oflab [dict get $lab name]] {
        if {$c ne $cell} {lappend r [cells::layout $c]}
    }
    return $r
}

# The short name of CELL in item ids: stkinv_1 for sky130_ar_sc_hd__stkinv_1.
proc ::arlune::Short {cell} {
    regsub {^.*__} $cell "" s
    return $s
}

# Does the --items selection ONLY take item ID of CELL?  An entry is an item
# id (every cell), a cell's short name (all its items), or short.id.
proc ::arlune::Wanted {only cell id} {
    if {![llength $only]} {return 1}
    set s [Short $cell]
    expr {$id in $only || $s in $only || "$s.$id" in $only}
}

# Leakage ratios and function of each cell of the hand-in at every corner of
# the lab (ff and temperatures beyond CI's tt and ss): {cell corner metrics ...}.
proc ::arlune::corners {labdir students run} {
    lassign [Lab $labdir] lab cells
    set r {}
    dict for {cell student} [Handin $cells $students] {
        if {$student eq ""} continue
        lassign [Setup $lab $cell $student [file join $run [Short $cell]]] ctx fatal
        if {$fatal ne ""} {error "$cell: $fatal" {} STUDENT}
        foreach c [dict keys [dict get $ctx lab corners]] {
            lappend r $cell $c [dict get [check::sim $ctx $c] metrics]
        }
    }
    return $r
}

# Grade the hand-in STUDENTS (.mag files and folders) against LABDIR in the
# run folder RUN (one subfolder per cell).  Returns a list of results:
# {id title score max output status}, ids CELL.ITEM with the cell's short
# name.  ONLY, when given, limits grading (see Wanted).  The student's files
# are only read: everything happens on copies in RUN.
proc ::arlune::grade {labdir students run {only {}}} {
    lassign [Lab $labdir] lab cells
    set share [expr {1.0 / [llength $cells]}]
    set results {}
    set seen [Seen $students]
    dict for {cell student} [Handin $cells $students] {
        set want {}
        dict for {id it} [dict get $lab items] {
            if {[Wanted $only $cell $id]} {lappend want $id}
        }
        if {![llength $want]} continue
        lassign [Setup $lab $cell $student [file join $run [Short $cell]] $seen] ctx fatal namewhy
        lappend results {*}[GradeCell $ctx $want $fatal $namewhy $share]
    }
    if {[llength $only] && ![llength $results]} {error "--items [join $only ,] names no item of this lab" {} USAGE}
    return $results
}

# The items WANT of one cell, each worth SHARE of its weight.
proc ::arlune::GradeCell {ctx want fatal namewhy share} {
    set lab [dict get $ctx lab]
    set s [Short [dict get $ctx cell]]
    set cache [dict create]
    set results {}
    foreach id $want {
        set it [dict get $lab items $id]
        set max [expr {round(100.0 * [dict get $it weight] * $share) / 100.0}]
        set title "[dict get $it title] ([dict get $ctx cell])"
        set check [dict get $it check]
        if {$check eq "name"} {
            set ok [expr {$namewhy eq ""}]
            lappend results [list $s.$id $title [expr {$ok ? $max : 0}] $max \
                [expr {$ok ? "" : $namewhy}] ok]
            continue
        }
        if {$fatal ne ""} {
            lappend results [list $s.$id $title 0 $max $fatal ok]
            continue
        }
        if {![dict exists $cache $check]} {
            if {[catch {Measure $ctx $check} r opts]} {
                if {[lindex [dict get $opts -errorcode] 0] ni {TOOLFAIL}} {return -options $opts $r}
                set r [dict create error $r]
            }
            dict set cache $check $r
        }
        set r [dict get $cache $check]
        if {[dict exists $r error]} {
            lappend results [list $s.$id $title 0 $max "grader error: [dict get $r error]" error]
            continue
        }
        lassign [Judge $r [dict get $it limits]] pass total reasons
        set score [expr {$total ? round(100.0 * $max * $pass / $total) / 100.0 : 0}]
        lappend results [list $s.$id $title $score $max [join $reasons "; "] ok]
    }
    return $results
}

# Run CHECK (geometry, access, magic_drc, klayout_drc, layers, devices,
# lvs, sim:CORNER) on the context.
proc ::arlune::Measure {ctx check} {
    lassign [split $check :] name arg
    if {$name ni {geometry access magic_drc klayout_drc layers devices lvs sim}} {
        error "lab names unknown check '$check'" {} TOOLFAIL
    }
    if {$arg ne ""} {return [check::$name $ctx $arg]}
    check::$name $ctx
}

# Each limit {metric op value} is `actual op value`; a metric that could not
# be measured fails with the check's reason.
proc ::arlune::Judge {r limits} {
    set pass 0
    set reasons {}
    foreach l $limits {
        lassign $l metric op value
        set why ""
        if {[dict exists $r why $metric]} {set why [dict get $r why $metric]}
        if {![dict exists $r metrics $metric]} {
            set reason [expr {$why ne "" ? $why : "$metric could not be measured"}]
            if {$reason ni $reasons} {lappend reasons $reason}
            continue
        }
        set actual [dict get $r metrics $metric]
        if {[expr [list $actual] $op [list $value]]} {
            incr pass
        } else {
            lappend reasons "$metric = $actual, needs $op $value[expr {$why ne "" ? ": $why" : ""}]"
        }
    }
    list $pass [llength $limits] $reasons
}

# Copy the student's file, dropping GDS_* properties: with them Magic would
# stream some other GDS instead of what the student drew.
proc ::arlune::Copy {from to} {
    # a file saved on Windows: Magic wants plain newlines
    set t [string map {\r ""} [::arlune::slurp $from]]
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^\s*string\s+GDS_} $line]} continue
        lappend out $line
    }
    spit $to [join $out \n]
}
