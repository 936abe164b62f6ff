# A deliberate test bug, planted by a test in a copy.
# breaks: a line of junk (no statement, card or keyword of any view's language, ended by a semicolon as a statement is) put in the middle of the file, between two whole lines
proc damage {in out} {
    set f [open $in rb]; set d [read $f]; close $f
    set i [string first "\n" $d [expr {[string length $d] / 2}]]
    if {$i < 0} {error "text_junk: no line in the second half of $in"}
    set f [open $out wb]; puts -nonewline $f [string replace $d $i $i "\n@@junk%% ~~ #garbled line ;\n"]; close $f
}
