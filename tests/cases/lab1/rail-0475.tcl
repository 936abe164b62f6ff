# A deliberate test bug, planted by a test in a copy.
# breaks: VPWR rail 0.475 um wide (top edge one grid down)
# lose: rails
box 0 591 368 592
erase metal1
