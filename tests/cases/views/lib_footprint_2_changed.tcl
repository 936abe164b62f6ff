# A deliberate test bug, planted by a test in a copy.
# breaks: stkinv_2's cell_footprint renamed, so a resizer can no longer swap it with stkinv_1
regsub {(cell \("sky130_ar_sc_hd__stkinv_2"\).*?cell_footprint : )"sky130_ar_sc_hd__stkinv"} $text {\1"sky130_ar_sc_hd__stkinv2"}
