# breaks: nothing: a chain of 16 cells, the top one included (the limit)
# items: height lvs
# expect: height full *
# expect: lvs full *
chain 15
