# breaks: cell height 2.715 um (one grid below 2.72)
# lose: height
property FIXED_BBOX "0 0 552 543"
