# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a quote in a label's text (a netlist cannot carry it)
# items: lvs function.tt
# expect: lvs zero *the label 'a"b' holds a space, a quote*
# expect: function.tt zero *the label 'a"b'*
put $cell.mag [string map [list "<< labels >>\n" "<< labels >>\nrlabel locali 289 221 323 255 0 a\"b\n"] [ref]]
