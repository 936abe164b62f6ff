# A deliberate test bug, planted by a test in a copy.
# breaks: the inner node between the two series nfets is cut (diffusion gap)
# lose: lvs function.tt function.ss
box 200 47 214 131
erase ndiff
