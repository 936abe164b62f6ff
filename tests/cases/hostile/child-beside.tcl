# A deliberate hostile hand-in, made by a test in a copy.
# breaks: nothing: the cell's shapes in a child cell handed in beside it
# items: drc.magic drc.klayout lvs access rails function.tt
# expect: drc.magic full *
# expect: drc.klayout full *
# expect: lvs full *
# expect: access full *
# expect: rails full *
# expect: function.tt full *
put core.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[paint [ref]]<< end >>\n"
put $cell.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\nuse core core_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n[ports [ref]]"
