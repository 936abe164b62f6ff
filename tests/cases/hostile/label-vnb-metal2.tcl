# A deliberate hostile hand-in, made by a test in a copy.
# breaks: pin VNB's label on metal2, a layer with nothing under it (Magic's resistance extraction finds no wire there and no simulation netlist is made)
# items: lvs leakage function.tt
# expect: lvs zero *failed pin matching*
# expect: leakage zero *found no wire under the label of VNB (on metal2 at 0.145, -0.085 um)*
# expect: function.tt zero *found no wire under the label of VNB*
put $cell.mag [relabel [ref] VNB metal2]
