# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: a file of exactly 1,000,000 bytes (the limit), padded with blank lines
# items: height
# expect: height full *
set t [ref]
put $cell.mag "$t[string repeat \n [expr {1000000 - [string length $t]}]]"
