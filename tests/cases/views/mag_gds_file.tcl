# A deliberate test bug, planted by a test in a copy.
# breaks: the reference .mag with GDS_FILE/GDS_START/GDS_END properties added (pointing at the kit's GDS, as a copied kit cell carries them): grader/magic/gds.tcl must refuse it (GDS_ERROR, no GDS written)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set props "<< properties >>\nstring GDS_END 2272256\nstring GDS_FILE \$PDKPATH/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds\nstring GDS_START 2268762\n"
    if {![regsub {<< properties >>\n} $d $props d]} {error "no << properties >> section in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}
