# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word: the first coordinate of pin A's first RECT becomes "abc"
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set pin [string first "\n  PIN A\n" $d]
    if {$pin < 0 || ![regexp -indices -start $pin {RECT ([-0-9.]+) } $d - r]} {error "lef_rect_word: no RECT of pin A in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$r abc]; close $f
}
