# A deliberate test bug, planted by a test in a copy.
# breaks: Y's only contact to the pull-down stack (its ndiffc) is removed
# lose: lvs function.tt function.ss
# keep: drc.klayout
box 289 72 323 106
erase ndiffc
paint ndiff
paint locali
