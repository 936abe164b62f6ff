# A deliberate hostile hand-in, made by a test in a copy.
# breaks: 10,000 tiny li1 boxes right of the cell, within every limit: graded in full, each item with its reason
# items: height drc.magic drc.klayout lvs access function.tt
# expect: height full *
# expect: drc.magic zero *li.6*
# expect: drc.klayout zero *more than the 1000 the KLayout deck is run on*
# expect: lvs full *
# expect: access full *
# expect: function.tt zero *nets, more than the 200*
put $cell.mag [withrects [ref] locali [rects 10000 600 0 6 6 12 100]]
