# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: the cells one folder down, as an uploaded folder arrives, with a child cell beside them
# items: lvs drc.magic name
# expect: lvs full *
# expect: drc.magic full *
# expect: name full *
put upload/core.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[paint [ref]]<< end >>\n"
put upload/$cell.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\nuse core core_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n[ports [ref]]"
