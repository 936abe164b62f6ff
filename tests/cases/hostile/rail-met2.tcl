# A deliberate hostile hand-in, made by a test in a copy.
# breaks: the VGND rail moved from metal1 to metal2, its label left on metal1 with nothing under it (the li1 under it still carries VGND: the cell works, LVS fails on the pin)
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage full *
# expect: function.tt full *
put $cell.mag [move [ref] metal1 {0 -48 368 48} metal2]
