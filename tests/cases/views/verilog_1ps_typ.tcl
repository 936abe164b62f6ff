# A deliberate test bug, planted by a test in a copy.
# breaks: the first specify path's typ fall delay 1 ps under the Liberty: just past (the check is exact to 1 ps)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    regexp -indices {=>\s*\S+\)\s*=\s*\([0-9.]+:[0-9.]+:[0-9.]+, [0-9.]+:([0-9.]+):} $d - r
    set v [format %.3f [expr {[string range $d {*}$r] - 0.001}]]
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$r $v]; close $f
}
