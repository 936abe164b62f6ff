# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a child cell carrying GDS_FILE (Magic would stream that file instead of the child's shapes)
# items: drc.klayout standardc lvs
# expect: drc.klayout full *
# expect: standardc full *
# expect: lvs full *
put core.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[paint [ref]]<< properties >>\nstring GDS_FILE /nonexistent/other.gds\nstring GDS_START 0\n<< end >>\n"
put $cell.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\nuse core core_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n[ports [ref]]"
