# A deliberate test bug, planted by a test in a copy.
# breaks: cell height 2.725 um (one grid above 2.72)
# lose: height
property FIXED_BBOX "0 0 368 545"
