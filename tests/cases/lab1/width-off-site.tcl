# A deliberate test bug, planted by a test in a copy.
# breaks: width 1.845 um, off the 0.46 um site grid
# lose: width
property FIXED_BBOX "0 0 369 544"
