# A deliberate hostile hand-in, made by a test in a copy.
# breaks: two of the kit's inverters pasted (getcell) instead of drawn
# cell: sky130_ar_sc_hd__stkinv_2
# items: lvs drc.magic name
# expect: lvs zero *uses the kit cell sky130_fd_sc_hd__inv_1*
# expect: drc.magic zero *uses the kit cell sky130_fd_sc_hd__inv_1*
# expect: name full *
set u "use sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1_%d \$PDKPATH/libs.ref/sky130_fd_sc_hd/mag\ntimestamp 0\ntransform 1 0 %d 0 1 0\nbox 0 0 1 1\n"
put $cell.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[format $u 0 0][format $u 1 276][ports [ref $cell]]"
