# A deliberate hostile hand-in, made by a test in a copy.
# breaks: 201 nets once extracted, one past the limit
# items: function.tt leakage
# expect: function.tt zero *has 201 nets, more than the 200 the bench simulates*
# expect: leakage zero *201 nets*
put $cell.mag [withrects [ref] metal1 [rects 194 600 100 28 60 100 32]]
