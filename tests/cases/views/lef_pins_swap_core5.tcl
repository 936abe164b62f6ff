# A deliberate test bug, planted by a test in a copy.
# breaks: the PIN B and PIN C sections of MACRO sky130_ar_sc_hd__core5_1 trade places (each whole, shapes unchanged): the PINs are no longer in the cell table's order A B C D E VGND VNB VPB VPWR Y
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set m [string first "MACRO sky130_ar_sc_hd__core5_1\n" $d]
    set e [string first "END sky130_ar_sc_hd__core5_1\n" $d $m]
    if {$m < 0 || $e < 0} {error "lef_pins_swap_core5: no MACRO sky130_ar_sc_hd__core5_1 in $in"}
    set body [string range $d $m $e]
    if {![regexp -indices {\n  PIN B\n.*?\n  END B\n} $body b] || ![regexp -indices {\n  PIN C\n.*?\n  END C\n} $body c]} {error "lef_pins_swap_core5: no PIN B or C"}
    set tb [string range $body {*}$b]; set tc [string range $body {*}$c]
    set body [string replace $body {*}$c $tb]
    set body [string replace $body {*}$b $tc]
    set f [open $out w]; puts -nonewline $f [string replace $d $m $e $body]; close $f
}
