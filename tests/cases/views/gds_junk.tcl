# A deliberate test bug, planted by a test in a copy.
# breaks: a line of junk (text, no GDS record) put before the first record of a GDS file, as a text tool writing into the stream would leave it
proc damage {in out} {
    set f [open $in rb]; set d [read $f]; close $f
    set f [open $out wb]; puts -nonewline $f "@@junk%% ~~ #garbled line ;\n$d"; close $f
}
