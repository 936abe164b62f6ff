# A deliberate test bug, planted by a test in a copy.
# breaks: pin A's first RECT replaced by pin Y's first RECT: on li1 paint, but another net's (and A's label uncovered)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set py [string first "\n  PIN Y\n" $d]
    set yi [string first "RECT " $d $py]
    set yrect [string range $d $yi [string first ";" $d $yi]]
    set pin [string first "\n  PIN A\n" $d]
    set i [string first "RECT " $d $pin]
    set j [string first ";" $d $i]
    set f [open $out w]; puts -nonewline $f [string replace $d $i $j $yrect]; close $f
}
