# A deliberate hostile hand-in, made by a test in a copy.
# breaks: magscale 1 3, a grid finer than the kit's 0.005 um (Magic would rescale every cell it holds)
# items: height
# expect: height zero *could not be read: line 3: magscale 1 3 gives a grid of 0.00333* um, off the kit's 0.005 um grid*
put $cell.mag [string map {"magscale 1 2" "magscale 1 3"} [ref]]
