# A deliberate test bug, planted by a test in a copy.
# breaks: the file cut short in the middle: its first half only, ending inside a line (as a write stopped by a full disk or a killed tool leaves it)
proc damage {in out} {
    set f [open $in rb]; set d [read $f]; close $f
    set f [open $out wb]; puts -nonewline $f [string range $d 0 [expr {[string length $d] / 2 - 1}]]; close $f
}
