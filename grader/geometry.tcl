# Plain-rectangle geometry on Magic's internal grid (integers).
namespace eval ::arlune::geo {
    # Taps: the tap cell provides them, a library cell must not.
    variable taps {psubdiff nsubdiff psubdiffcont nsubdiffcont mvpsubdiff mvnsubdiff
        mvpsubdiffcont mvnsubdiffcont}
}

proc ::arlune::geo::area {r} {
    lassign $r x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}

# Intersection of two rects, or {} when they do not overlap with area.
proc ::arlune::geo::and {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]; set x2 [expr {min($ax2, $bx2)}]
    set y1 [expr {max($ay1, $by1)}]; set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {return {}}
    list $x1 $y1 $x2 $y2
}

# Do A and B overlap or share an edge of non-zero length (electrically joined)?
proc ::arlune::geo::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}
}

# Connected groups of RECTS, as lists of rects (union-find over touching pairs).
proc ::arlune::geo::groups {rects} {
    set n [llength $rects]
    set p {}
    for {set i 0} {$i < $n} {incr i} {lappend p $i}
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $rects $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch $a [lindex $rects $j]]} {
                set ri [Find p $i]; set rj [Find p $j]
                if {$ri != $rj} {lset p $ri $rj}
            }
        }
    }
    set g [dict create]
    for {set i 0} {$i < $n} {incr i} {dict lappend g [Find p $i] [lindex $rects $i]}
    dict values $g
}
proc ::arlune::geo::Find {pv i} {
    upvar 1 $pv p
    while {[lindex $p $i] != $i} {set i [lindex $p $i]}
    return $i
}

# Is R fully covered by RECTS?  Magic's saved tiles of one plane do not
# overlap, so covered area is the sum of the pieces.
proc ::arlune::geo::covered {r rects} {
    set a 0
    foreach s $rects {
        set i [and $r $s]
        if {$i ne {}} {incr a [area $i]}
    }
    expr {$a >= [area $r]}
}
