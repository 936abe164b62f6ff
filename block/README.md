# block/ — the Arlune OpenROAD block

256 of our cells + 24 kit `dfxtp_1`: 8 lanes of
`din[l] -> 8 cells -> flop -> 8 cells -> flop -> 8 cells -> flop -> 8 cells -> dout[l]`,
placed and routed by a short OpenROAD script and signed off (Magic DRC, KLayout DRC,
netgen LVS, OpenSTA at tt/ss), outputs in `build/block/`.

Our cells are every cell of the table (`cells.tcl`, through `grader/cells.tcl`); no file
here names one. Chain position k of lane l is `cells[(l + k) mod n]`, so with the table's
two cells (stkinv_1, stkinv_2) the block holds 128 of each, every chain mixes them, each
drives and loads the other, and each is the first cell of some chain (after a flop or an
input) and the last of another (before a flop or an output). Instance names
(`u_l<lane>_c<chain>_<k>`, `ff_l<lane>_s<stage>`) do not depend on the cells.
The gates: >= 200 of our cells, each cell of the table routed >= 100 times (the census
line's `cells {MASTER N ...}`), >= 70 % core utilisation at the 80 % target, only our
cells and the allowed kit masters, and every instance of ours with its source master
(a swap to another of our cells is a changed master too) and connections.

| file | what |
| --- | --- |
| `spec.tcl` | data: clock, uncertainty, I/O delays, derates, max transition/cap/fanout, corner -> (kit lib, our lib, RC rules) |
| `gen_sdc.tcl` | writes `src/arlune_block.sdc` from the spec (`make block-sdc`) |
| `gen_verilog.tcl` | writes `src/arlune_block.v` from the cell table (`make block-verilog`); `-cells {...}` narrows the table for scratch runs only |
| `flow.tcl` | OpenROAD: floorplan 80 %, tracks, taps, PDN, gpl/dpl, CTS, grt, antennas, drt, fill, outputs |
| `magic/gds.tcl` | merged GDS: kit + our cell GDS read-only, tech LEF, `def read`, `gds write` |
| `magic/drc.tcl` | Magic `drc(full)` on the flattened block |
| `klayout/pins_to_drawing.py` | top-level pin shapes x/16 -> x/20 before the kit KLayout deck |
| `magic/extract.tcl`, `netgen/lvs.tcl` | LVS: extracted GDS vs `write_cdl` of the routed database + cell SPICE |
| `rcx.tcl`, `sta.tcl` | OpenRCX per corner with the kit rules; OpenSTA per corner |
| `census.tcl` | dump of the routed database for the census |
| `check.tcl` | every report parser and gate (used by the steps, `make`, and the tests); `::blk::cells` is the table's cells |
| `testlib.tcl` | helpers for `tests/3*-block*.test`, and the edits that make the damaged cases |

Targets (`block/block.mk`): `block` (all + gate), `block-route`, `block-gds`,
`block-drc-magic`, `block-drc-klayout`, `block-lvs`, `block-sta`, `block-census`,
`block-gate`, `block-clean`. Each step writes `<step>.findings` (one line per finding).

Our cells come only from the library's own views (`BLOCK_AR_*` in `block/block.mk`):
LEF `views/lef/sky130_ar_sc_hd.lef`, Liberty `views/lib/sky130_ar_sc_hd__{tt_025C_1v80,ss_100C_1v60}.lib`
(committed), GDS `build/views/sky130_ar_sc_hd.gds` and LVS netlist `build/views/sky130_ar_sc_hd.spice`
(built by the top Makefile through `make gds` / `make lvs-spice` from `labs/*/ref/CELL.mag` and
`labs/*/xschem/CELL.sch`). There is no stand-in: a missing view stops the block with a message
naming it, and no kit cell is ever copied or renamed in its place.

Damaged cases (`tests/cases/block/`): the census ones and the route findings ones are a
`# breaks:` line plus a few edits applied at test time to the block's real report
(`build/block/census/db.txt`, `census.findings`, `route/route.findings`): `drop INST`,
`master INST MASTER`, `pin INST PIN NET`, `net NET DRIVERS LOADS`, `sub REGEXP REPLACEMENT`,
`add LINE`; an edit that hits no line, or more than one, stops the test.
