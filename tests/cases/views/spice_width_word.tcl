# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word: the first device's W=... becomes W=abc
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub {( W=)[0-9.]+ } $d {\1abc } d]} {error "spice_width_word: no W= in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}
