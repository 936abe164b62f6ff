# A deliberate test bug, planted by a test in a copy.
# breaks: cell height 2.715 um (one grid below 2.72)
# lose: height
property FIXED_BBOX "0 0 368 543"
