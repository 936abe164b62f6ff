# A deliberate test bug, planted by a test in a copy.
# breaks: a section removed from the layout dump of grader/magic/lefshapes.tcl: its UNITS line (internal units per micron), without which no LEF number can be compared
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub -line {^UNITS [0-9]+\n} $d "" d]} {error "lefdump_units_removed: no UNITS line in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}
