# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a li1 strap over the pfet's diffusion redrawn on poly: a pfet 0.075 um wide that no model of the kit holds
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage zero *X* (sky130_fd_pr__pfet_01v8, W = 0.075 um, L = 0.17 um) has no model in the kit*
# expect: function.tt zero *has no model in the kit*
put $cell.mag [move [ref] locali {91 482 125 527} poly]
