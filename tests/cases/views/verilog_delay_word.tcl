# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word: the first specify path's min rise delay becomes "abc"
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices {=>\s*\S+\)\s*=\s*\(([0-9.]+):} $d - r]} {error "verilog_delay_word: no specify path in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$r abc]; close $f
}
