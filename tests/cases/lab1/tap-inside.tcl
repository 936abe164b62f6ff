# A deliberate test bug, planted by a test in a copy.
# breaks: no taps in the cell: a p+ tap (psubdiff with a contact) drawn on VGND's li1
# lose: taps
box 17 0 51 34
paint psubdiffcont
box 9 -8 59 42
paint psubdiff
