# A deliberate test bug, planted by a test in a copy.
# breaks: pin A's first RECT moved +0.05 um in x, off its li1 shape (the LEF diff and the shape check must both fail)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set pin [string first "\n  PIN A\n" $d]
    set i [string first "RECT " $d $pin]
    set j [string first ";" $d $i]
    lassign [lrange [string range $d $i $j] 1 4] x1 y1 x2 y2
    set r [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$x1 + 0.05}] $y1 [expr {$x2 + 0.05}] $y2]
    set f [open $out w]; puts -nonewline $f [string replace $d $i $j $r]; close $f
}
