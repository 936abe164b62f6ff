# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a complete cell carrying a LEFview property (Magic would take it for an abstract view)
# items: lvs function.tt devices
# expect: lvs full *
# expect: function.tt full *
# expect: devices full *
put $cell.mag [string map [list "<< end >>" "string LEFview TRUE\n<< end >>"] [ref]]
