# A deliberate test bug, planted by a test in a copy.
# breaks: a pfet_01v8 (not hvt) pull-up
# lose: devices lvs
tech unlock scpmoshvt
tech unlock scpmos
box 136 297 186 497
erase scpmoshvt
paint scpmos
