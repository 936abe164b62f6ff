# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a second port label (B) on pin A's li1: Magic's resistance extraction crashes on it
# items: lvs function.tt height
# expect: lvs zero *pins B and A are one net*
# expect: function.tt zero *pins B and A are one net*
# expect: height full *
put $cell.mag [string map [list "port 1 nsew signal input\n" "port 1 nsew signal input\nflabel locali 17 214 51 248 0 FreeSans 200 0 0 0 B\nport 7 nsew signal input\n"] [ref]]
