# A deliberate test bug, planted by a test in a copy.
# breaks: an nfet_01v8 of W = 0.355 um (below 0.36); the models cannot simulate it either
# lose: devices lvs leakage function.tt
box 172 47 331 60
erase ndiff
erase scnmos
