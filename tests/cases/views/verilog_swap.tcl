# A deliberate test bug, planted by a test in a copy.
# breaks: every specify path's rise and fall triples swapped
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    regsub -all {(=>\s*\S+\)\s*=\s*)\(([0-9.:]+), ([0-9.:]+)\)} $d {\1(\3, \2)} d
    set f [open $out w]; puts -nonewline $f $d; close $f
}
