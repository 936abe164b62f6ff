# A deliberate test bug, planted by a test in a copy.
# breaks: pin A's first RECT moved +0.005 um (one manufacturing grid) in x: just past, one grid off its li1 shape
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set pin [string first "\n  PIN A\n" $d]
    set i [string first "RECT " $d $pin]
    set j [string first ";" $d $i]
    lassign [lrange [string range $d $i $j] 1 4] x1 y1 x2 y2
    set r [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$x1 + 0.005}] $y1 [expr {$x2 + 0.005}] $y2]
    set f [open $out w]; puts -nonewline $f [string replace $d $i $j $r]; close $f
}
