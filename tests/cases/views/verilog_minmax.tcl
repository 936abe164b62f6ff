# A deliberate test bug, planted by a test in a copy.
# breaks: every specify triple's min and max swapped (typ kept), rise and fall alike
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    regsub -all {(=>\s*\S+\)\s*=\s*)\(([0-9.]+):([0-9.]+):([0-9.]+), ([0-9.]+):([0-9.]+):([0-9.]+)\)} $d \
        {\1(\4:\3:\2, \7:\6:\5)} d
    set f [open $out w]; puts -nonewline $f $d; close $f
}
