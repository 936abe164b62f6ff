# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word in a datasheet: the cell's figure in the first row that names a corner becomes "abc"
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub -line {^(\|[^|]*\|[^|]*\| [a-z]+_[0-9n]+C_[0-9v]+ \| )[-0-9.e]+( \|)} $d {\1abc\2} d]} {error "ds_value_word: no row with a corner in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}
