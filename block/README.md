# block/ — the Arlune OpenROAD block

256 x `sky130_ar_sc_hd__stkinv_1` + 24 kit `dfxtp_1`: 8 lanes of
`din[l] -> 8 stkinv -> flop -> 8 stkinv -> flop -> 8 stkinv -> flop -> 8 stkinv -> dout[l]`,
placed and routed by a short OpenROAD script and signed off (Magic DRC, KLayout DRC,
netgen LVS, OpenSTA at tt/ss), outputs in `build/block/`.

| file | what |
| --- | --- |
| `spec.tcl` | data: clock, uncertainty, I/O delays, derates, max transition/cap/fanout, corner -> (kit lib, our lib, RC rules) |
| `gen_sdc.tcl` | writes `src/arlune_block.sdc` from the spec (`make block-sdc`) |
| `gen_verilog.tcl` | writes `src/arlune_block.v` (`make block-verilog`) |
| `flow.tcl` | OpenROAD: floorplan 80 %, tracks, taps, PDN, gpl/dpl, CTS, grt, antennas, drt, fill, outputs |
| `magic/gds.tcl` | merged GDS: kit + our cell GDS read-only, tech LEF, `def read`, `gds write` |
| `magic/drc.tcl` | Magic `drc(full)` on the flattened block |
| `klayout/pins_to_drawing.py` | top-level pin shapes x/16 -> x/20 before the kit KLayout deck |
| `magic/extract.tcl`, `netgen/lvs.tcl` | LVS: extracted GDS vs `write_cdl` of the routed database + cell SPICE |
| `rcx.tcl`, `sta.tcl` | OpenRCX per corner with the kit rules; OpenSTA per corner |
| `census.tcl` | dump of the routed database for the census |
| `check.tcl` | every report parser and gate (used by the steps, `make`, and the tests) |
| `testlib.tcl` | helpers for `tests/3*-block*.test` |

Targets (`block/block.mk`): `block` (all + gate), `block-route`, `block-gds`,
`block-drc-magic`, `block-drc-klayout`, `block-lvs`, `block-sta`, `block-census`,
`block-gate`, `block-clean`. Each step writes `<step>.findings` (one line per finding).

Our cell comes only from the library's own views (`BLOCK_AR_*` in `block/block.mk`):
LEF `views/lef/sky130_ar_sc_hd.lef`, Liberty `views/lib/sky130_ar_sc_hd__{tt_025C_1v80,ss_100C_1v60}.lib`
(committed), GDS `build/views/sky130_ar_sc_hd.gds` and LVS netlist `build/views/sky130_ar_sc_hd.spice`
(built by the top Makefile through `make gds` / `make lvs-spice` from `labs/*/ref/CELL.mag` and
`labs/*/xschem/CELL.sch`). There is no stand-in: a missing view stops the block with a message
naming it, and no kit cell is ever copied or renamed in its place.
