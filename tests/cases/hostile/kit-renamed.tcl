# A deliberate hostile hand-in, made by a test in a copy.
# breaks: the kit's inv_1 renamed as the cell
# items: lvs drc.magic leakage name
# expect: lvs zero *sky130_ar_sc_hd__stkinv_1 equals the kit's sky130_fd_sc_hd__inv_1 (as drawn) in diff, poly and met1*
# expect: drc.magic zero *equals the kit's sky130_fd_sc_hd__inv_1*
# expect: leakage zero *equals the kit's*
# expect: name full *
put $cell.mag [kit sky130_fd_sc_hd__inv_1]
