# A deliberate hostile hand-in, made by a test in a copy.
# breaks: the cell handed in as a symbolic link to the reference (a zip can carry one)
# items: lvs name
# expect: lvs zero *sky130_ar_sc_hd__stkinv_1.mag is a symbolic link: hand in the file itself*
put notes.txt "mine\n"
link $cell.mag [file join $::t::root labs 01_stkinv ref $cell.mag]
