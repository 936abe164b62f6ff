# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word in the layout dump of grader/magic/lefshapes.tcl: the first RECT line's x1 becomes "abc"
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices -line {^RECT \S+ \S+ \S+ (-?[0-9]+) } $d - r]} {error "lefdump_rect_word: no RECT line in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$r abc]; close $f
}
