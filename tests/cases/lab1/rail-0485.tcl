# A deliberate test bug, planted by a test in a copy.
# breaks: VPWR rail 0.485 um wide (top edge one grid up)
# lose: rails
box 0 592 368 593
paint metal1
