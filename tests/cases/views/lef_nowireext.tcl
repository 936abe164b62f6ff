# A deliberate test bug, planted by a test in a copy.
# breaks: the obsolete NOWIREEXTENSIONATPIN statement put back under VERSION (one header line, as Magic writes it): OpenROAD's read_lef warns naming our file, check_lef flags the header
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub {^(VERSION [^\n]*\n)} $d "\\1  NOWIREEXTENSIONATPIN ON ;\n" d]} {error "lef_nowireext: no VERSION line in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}
