# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word in the XOR report: its XOR_EQUAL count becomes "zero"
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub -line {^XOR_EQUAL [0-9]+$} $d {XOR_EQUAL zero} d]} {error "xor_equal_word: no XOR_EQUAL line in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}
