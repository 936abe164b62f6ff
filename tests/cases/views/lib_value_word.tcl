# A deliberate test bug, planted by a test in a copy.
# breaks: a number replaced by a word: the first number of the first "values" table becomes "abc"
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices {values\s*\(\s*"([-0-9.e]+)} $d - r]} {error "lib_value_word: no values table in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$r abc]; close $f
}
