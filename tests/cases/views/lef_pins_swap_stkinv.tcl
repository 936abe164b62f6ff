# A deliberate test bug, planted by a test in a copy.
# breaks: the PIN A and PIN Y sections of MACRO sky130_ar_sc_hd__stkinv_1 trade places (each whole, shapes unchanged): the PINs are no longer in the cell table's order A VGND VNB VPB VPWR Y
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set m [string first "MACRO sky130_ar_sc_hd__stkinv_1\n" $d]
    set e [string first "END sky130_ar_sc_hd__stkinv_1\n" $d $m]
    if {$m < 0 || $e < 0} {error "lef_pins_swap_stkinv: no MACRO sky130_ar_sc_hd__stkinv_1 in $in"}
    set body [string range $d $m $e]
    if {![regexp -indices {\n  PIN A\n.*?\n  END A\n} $body a] || ![regexp -indices {\n  PIN Y\n.*?\n  END Y\n} $body y]} {error "lef_pins_swap_stkinv: no PIN A or Y"}
    set ta [string range $body {*}$a]; set ty [string range $body {*}$y]
    # Y comes after A: replace Y first so A's indices hold
    set body [string replace $body {*}$y $ta]
    set body [string replace $body {*}$a $ty]
    set f [open $out w]; puts -nonewline $f [string replace $d $m $e $body]; close $f
}
