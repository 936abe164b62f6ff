# A deliberate test bug, planted by a test in a copy.
# breaks: SIZE height 2.715 um, one grid under the unithd row height 2.72 (the LEF diff and the shape check must both fail)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    regsub {(\n  SIZE \S+ BY )2\.720 ;} $d {\12.715 ;} d
    set f [open $out w]; puts -nonewline $f $d; close $f
}
