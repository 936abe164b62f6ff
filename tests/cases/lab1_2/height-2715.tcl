# A deliberate test bug, planted by a test in a copy.
# breaks: cell height 2.715 um (one grid below 2.72)
# cell: sky130_ar_sc_hd__stkinv_2
# lose: height
property FIXED_BBOX "0 0 552 543"
