# A deliberate test bug, planted by a test in a copy.
# breaks: one value halved: the first specify path's max fall delay
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    regexp -indices {=>\s*\S+\)\s*=\s*\([0-9.]+:[0-9.]+:[0-9.]+, [0-9.]+:[0-9.]+:([0-9.]+)\)} $d - r
    set v [format %.3f [expr {[string range $d {*}$r] / 2.0}]]
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$r $v]; close $f
}
