# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: a rail's coordinates written with leading zeros (0368, which Tcl alone would take for octal); Magic reads them as decimal, and so does the grader
# items: lvs rails
# expect: lvs full *
# expect: rails full *
put $cell.mag [string map {"rect 0 561 368 592" "rect 0 561 0368 0592"} [ref]]
