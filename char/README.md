# char/: Liberty characterisation, independent bench, datasheet

The cells are rows of the cell table `cells.tcl` at the top of the tree (read through
`grader/cells.tcl`): layout, pins and their roles, function, grid, footprint, rdrive, peer.
Nothing under char/ keeps a list of cells; `make lib`, `lib-check`, `bench` and `datasheet`
take every cell of the table (`tclsh grader/cells.tcl names`), and `char.tcl`'s default is the same.

| file | what |
|---|---|
| `corners.tcl` | data: the corners, the thresholds, the library's max_transition, the pg pins of each pin role |
| `char.tcl` | characteriser: a table row -> its dict (`::char::cell`), extract (grader/magic/extract.tcl, `ARLUNE_MODE=sim`), ngspice decks, NLDM tables, max_capacitance |
| `liberty.tcl` | Liberty writer (`::char::liberty::write`) |
| `libread.tcl` | Liberty reader (`::libread::`): the parser libcompare.tcl and views/verilog/ use |
| `libcompare.tcl` | committed vs regenerated comparator, prints `LIBDIFF <cell> <pin> <group> <index> <committed> <regenerated>` |
| `magic/area.tcl` | placement area from the layout's `FIXED_BBOX` |
| `bench/arc.sp`, `cap.sp`, `leak.sp`, `maxcap.sp`, `history.sp` | hand-written decks of the independent bench (one-input cells) |
| `bench/arc5.sp`, `leak5.sp` | the bench's decks for cells of several inputs: one copy of the cell per run, side inputs as PWL levels (arc, energy, pin charge); all 32 states at DC, each operating point from scratch |
| `bench/bench.tcl` | bench runner, its own Liberty reader and interpolation, Liberty, datasheet and history checks; reads the cell table (data) through `::arlune::cells`, no characteriser code |
| `datasheet.tcl` | `views/datasheets/<cell>.md`: the cell beside its `peer` from the table, both characterised here at the stated point (and the capacitance point) only; a peer may be a `net` of kit cells (lab 2's `kitcells__f5`: the function from three inv_1, o21ai_1 and two nand2_1, each extracted from its kit layout, joined by ideal wires, area their sum) |
| `char.mk` | `make lib`, `lib-check`, `lib-all-corners`, `datasheet`, `bench` |

Tests: `tests/21-liberty.test`, `tests/23-datasheet.test`, `tests/24-independent.test`,
`tests/26-history.test`, each over every cell of the table; damaged inputs
`tests/cases/char/*.case` (made at test time by `tests/cases/char/damage.tcl`, each with a
`# breaks:` line; an optional `item` line names the check that must catch it). With
`ARLUNE_VIEWS=DIR` the tests read a regenerated set laid out like `views/` instead of the
committed one (to check a regeneration before it is committed).

## Conventions (the kit's, from sky130_fd_sc_hd__tt_025C_1v80.lib, unless said)

- Units: ns, pF, V, mA, kohm, nW; internal energy in pJ. Templates `del_1_<slews>_<loads>`,
  `power_outputs_1` (7x7) / `power_outputs_<slews>_<loads>`.
- Thresholds: delay 50 % in to 50 % out; transition 20-80 %, `slew_derate_from_library` 1.0;
  the table index is the 20-80 % input transition of a linear ramp (full ramp = slew / 0.6).
- Grid: the table's (`grid` of each row): the kit's x1 or x2 grid (7 slews 0.01-1.5 ns by 7
  loads); the stacked inverters stop one load earlier (7x6), past the load where their
  transition reaches 1.5 ns.
- pg pins from the pin roles, as the kit's hd cells: `ground` -> primary_ground biased by the
  `pwell` pin, `power` -> primary_power biased by the `nwell` pin, `nwell`/`pwell` as such
  (VGND/VNB, VPWR/VPB).
- Transition limits: `default_max_transition` 1.5 ns (the kit's), every input pin's and every
  output pin's `max_transition` the same 1.5 ns.
- `max_capacitance` (per output pin, cell and corner): the load at which the output
  transition, at the table's largest input transition (1.5 ns), reaches `max_transition`
  1.5 ns, edge by edge: the rise and the fall table each give a load, the smaller wins (the
  larger transition decides). The loads are found on the tables as written (6 digits) and as
  OpenSTA interpolates them: linear between the two load points around the limit in the last
  slew row. The figure is written rounded down, 1 ppm under the limit, so a reader keeping the
  tables in single precision (OpenSTA) still finds the slew at `max_capacitance` within the
  limit. A limit beyond the last load is clamped to the last load, not extrapolated: past it
  nothing was simulated, and OpenSTA's linear extrapolation of the last two points would be a
  promise nobody measured (the kit does the same: inv_1's `max_capacitance` is its last load,
  where its largest table transition is 1.498 ns). A cell whose transition at the smallest load is already
  past the limit stops the characteriser. Figures at the time of writing (extraction of
  grader/magic/extract.tcl as it stood): stkinv_1 41.87 fF (tt) / 27.22 fF (ss), stkinv_2
  83.71 fF / 54.95 fF.
- History: every edge is its own transient from the DC state (no earlier edge). The stack's
  floating middle node remembers an opposite edge for far longer than a clock period: after
  one 2-100 ns earlier the next edge is faster, most at the smallest grid point (cell_rise at
  tt: stkinv_1 7-12 %, stkinv_2 9-14 %; at the middle point 2-4 %; cell_fall up to 6 %;
  transitions within 0.5 %). One Liberty serves max (setup) and min (hold) analysis. From DC
  is the slower of the two histories, so the tables are an upper bound of the delay whatever
  came before: pessimistic for setup, which must never be optimistic. The kit's Liberty
  states a ramp driver (`driver_model : "ramp"`) and no history convention, so it gives no
  reason to do otherwise. The price is on the min side: a hold check on these tables can be
  optimistic by the history effect, at most 15 % of a stkinv arc (tests/26-history.test
  bounds it: after an opposite edge 2, 10 or 100 ns earlier the arc is no slower than the
  table and at most 15 % faster, at the smallest and the middle grid point); a hold analysis
  on our cells should derate their early delays by that much (e.g. `set_timing_derate
  -early -cell_delay 0.85`).
- Timing tables: worst (max) over the side-input states that sensitise the arc; a non-unate
  pin gets one timing group per side state with `when`. Power tables: mean over states.
- internal_power: energy drawn from VPWR+VPB over the edge (ramp start to 8 output RC later)
  minus C_load*VDD^2/2, i.e. without the energy the load takes; this is the switching power
  split model, which the Liberty states as the kit does:
  `define(switching_power_split_model,library,string);` and
  `switching_power_split_model : "true";`.
- `in_place_swap_mode : "match_footprint"` (as the kit): cells that share a `cell_footprint`
  (stkinv_1 and stkinv_2, from the table's `footprint`) swap in place.
- Pin capacitance: input charge from ramp start to ramp end + 1 ns, / VDD, at the middle slew
  and the smallest load; rise and fall each the largest over the side-input states that
  sensitise the pin (one state for an inverter; lab 2's inputs differ by up to 4 % between
  states); `capacitance` = mean of rise and fall.
- Leakage per `when` state: DC operating point, sum over supply pins of V*I; `cell_leakage_power`
  = mean of the states (as the kit). Split (datasheet): drain-body = VDD*(I into VPB + I out of
  VNB), channel = the rest (the cell engineer's split in labs/01_stkinv/spice/sizing.md). Each
  pin's current is read from an operating point where that pin's node is at 0 V: once with
  ground at 0 V (VGND, VNB), once with every source lowered by VDD (VPWR, VPB). At 1.8 V,
  double precision resolves the current through a rail's sub-ohm extracted resistance only
  to 2^-49 A (1.8 fA), as much as stkinv_2's whole leakage in state !A at tt; at 0 V the
  same current is exact. (The bench takes the total from the ground pins instead, by
  Kirchhoff the same current, read the other way.)
- ngspice: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>` once per deck,
  `gmin=1e-18` (the default 1e-12 S adds VDD*1 pA of junction leakage that is not there),
  one thread per run, at most 3 runs at a time.
- Time step: at most tau/50 (tau = rdrive x (load + 2 fF), the output's rough RC), never above
  200 ps; the input ramp's corners are breakpoints. A cap of 20 ps and a step tied to the
  input ramp (min(ramp, tau)/50) held 60-ns windows to sub-ps steps for nothing: the tables
  moved by under 0.1 % when both went, and lab 2's decks ran 10 times faster.
- Timing decks use ngspice's KLU solver (`.option klu`): half the time of the default on an
  R-C extraction, tables equal to 0.1 %. The leakage of all states is a deck of its own with
  the default solver: at gmin 1e-18 KLU let operating points of the six-cell kit circuit
  (below) fall back to source stepping, which the characteriser refuses.
- The simulation netlist (grader/rcmerge.tcl) splits each C-only capacitor over the R nodes
  of its two nets in n_a + n_b - 1 pieces (each node's share as the product split gave it)
  and puts a supply or well net's side on its port node: the product split made lab 2's
  matrix dense (6,000 capacitors on 150 nodes, 30 times the C-only netlist's time per step).
  stkinv's tables moved by under 0.2 % (its committed Liberty was made before).
- A cell of several inputs costs one deck per sensitising side state of each arc (lab 2's
  cells: 25 each, about 23 CPU minutes per cell and corner); `make lib` runs them 3 at a time.

## The comparator rule (libcompare.tcl)

A number fails when |regenerated - committed| > 1 % of |committed| AND > the floor of its kind:
time 0.5 ps, capacitance 0.01 fF, internal energy 0.01 fJ, leakage 0.1 fW (1e-7 nW), other 1e-9.
Strings must be equal; a figure present on one side only is a finding.

## Bench tolerances (bench.tcl)

Cells of several inputs (lab 2's) are held to the same tolerances, checked per arc: the bench
finds each arc's sensitising side states and its sense with its own function evaluator, takes
the max over those states of every timing entry and the mean of the energies, the largest pin
charge over the pin's states, all 32 leakage states, and refuses a `when` that selects a state
that does not sensitise its arc. History: core5_1's B, C, E and D-fall arcs (its stacked
inverters' middle nodes) are up to 7 % faster after an opposite edge in their slowest state
(12 % in one state of D fall) and are checked by tests/26 with stkinv's bounds; prim5_1 moves
by 2 % at most and A and D rise by 0.3 %, so they are not.

Arc (cell_rise/fall, rise/fall_transition, on the grid and bilinear between grid points):
max(5 %, 2 ps). internal_power: max(5 %, 0.1 fJ). Pin caps: 2 %. Leakage per state and
cell_leakage_power: max(2 %, 1e-7 nW). timing_sense and function: equal. Area 0.1 %.
Operating-condition voltage/temperature: equal to the corner. `default_max_transition` and the
input and output `max_transition`: equal to 1.5 ns. `max_capacitance`: against the bench's own
inverse interpolation of the written transition tables, 0.1 %; and simulated (maxcap.sp) at
the largest slew into it, the larger of the rise and fall transitions against the output's
`max_transition`, max(5 %, 2 ps). History (history.sp, tt): the table at the smallest point
against the from-DC arc, max(5 %, 2 ps); after an opposite edge 2, 10, 100 ns earlier, at
the smallest and the middle point, table >= after-edge arc >= 85 % of the table.
Datasheet: the stated point (slew, load) against the bench's on-grid point of both cells,
0.1 %.

The bench's decks carry at most two copies of the cell each: with more, ngspice's DC
solution at gmin 1e-15 (arc) or 1e-18 (leakage, history) fails for stkinv_2, and a deck that
falls back past source stepping is refused (its starting state is unknown).

A note on OpenSTA (tests/21-liberty.test): `report_check_types -violators` compares a slack
with 1e-15 in SI units, so it does not list a max_capacitance excess below 1 fF (1.1 % over
our 27-84 fF limits is 0.3-0.9 fF); the test reads the full listing (`-max_count`), whose
MET/VIOLATED is slack >= 0.
