# A deliberate hostile hand-in, made by a test in a copy.
# breaks: the VPWR rail's metal1 deleted, its label left on nothing (the li1 under it still carries VPWR: the cell works, LVS fails on the pin)
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage full *
# expect: function.tt full *
put $cell.mag [move [ref] metal1 {0 496 368 592} ""]
