# A deliberate test bug, planted by a test in a copy.
# breaks: met1.2 spacing 0.14 um: a met1 bar 0.135 um above the VGND rail
# lose: drc.magic drc.klayout
box 100 75 200 135
paint metal1
