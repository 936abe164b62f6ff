# A deliberate test bug, planted by a test in a copy.
# breaks: stkinv_2's cell_footprint set to the kit inverters', so a resizer may swap in the leakier kit cell
regsub {(cell \("sky130_ar_sc_hd__stkinv_2"\).*?cell_footprint : )"sky130_ar_sc_hd__stkinv"} $text {\1"sky130_fd_sc_hd__inv"}
