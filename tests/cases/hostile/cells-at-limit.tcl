# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: a chain of 16 cells, the top one included (the limit)
# items: height lvs
# expect: height full *
# expect: lvs full *
chain 15
