# A deliberate hostile hand-in, made by a test in a copy.
# breaks: 1,001 Magic error areas between taps (met1 pieces under the minimum area), one past the limit
# items: drc.klayout drc.magic
# expect: drc.klayout zero *finds 1001 error areas in the cell between two taps, more than the 1000 the KLayout deck is run on*
# expect: drc.magic zero *met1.6): 1001 areas*
put $cell.mag [withrects [ref] metal1 [rects 1001 600 100 28 60 100 32]]
