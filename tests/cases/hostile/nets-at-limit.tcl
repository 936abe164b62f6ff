# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: 200 nets once extracted (the limit): 193 floating met1 pieces beside the reference's 7 nets
# items: function.tt
# expect: function.tt full *
put $cell.mag [withrects [ref] metal1 [rects 193 600 100 28 60 100 32]]
