Hostile and just-past hand-ins, built at test time by tests/17-hostile.test:
each `.tcl` is a few lines of Tcl that write the hand-in folder (`put FILE
TEXT`) from the reference (`ref`), the kit (`kit CELL`) or nothing.  Header
lines: `# breaks:` what it tries, `# cell:` the lab cell graded (default
stkinv_1), `# items:` the items graded, and one `# expect: ITEM full|lost|zero
PATTERN` per item: full marks, fewer than full, or 0, with a reason matching
the glob PATTERN.  Helpers: `ref ?CELL?` the reference's text, `kit CELL` a kit
cell's, `put NAME TEXT` (bytes), `link NAME TARGET` (a symbolic link), `paint TEXT` a .mag's shapes alone, `ports
TEXT` its labels and properties alone, `rects N X0 Y0 W H PITCH COLS` N
rectangles W x H on a PITCH grid COLS wide (internal units, 5 nm),
`rectlines RECTS` as .mag lines, `withrects TEXT LAYER RECTS` TEXT with RECTS
added on LAYER, `count TEXT LAYER` its rectangles on LAYER, `without TEXT
LAYER` TEXT with LAYER's section deleted, `move TEXT LAYER BOX TO` TEXT with
the rectangles of LAYER inside BOX moved to layer TO (deleted when TO is
""), `relabel TEXT PIN LAYER` TEXT with every label PIN on LAYER, `chain N`
the reference above a chain of N child cells.  The same file grades a fixed
list of one-edit changes to stkinv_1 (`hostile-edit.N`, from these helpers),
each of which must end in scores and reasons, never a grader error.
Every case starts with the line `# A deliberate hostile hand-in, made by a test in a
copy.`, then its `# breaks:` line: the hand-in is written by the test into a run folder,
never into the product.  The header reader refuses a case without that first line
(`::t::casefirst`, tests/testlib.tcl).
