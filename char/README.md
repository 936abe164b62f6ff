# char/: Liberty characterisation, independent bench, datasheet

| file | what |
|---|---|
| `cells.tcl` | data: one dict per cell (layout, pins, function, `when` states, grid, peer) and the corners |
| `char.tcl` | characteriser: extract (grader/magic/extract.tcl, `ARLUNE_MODE=sim`), ngspice decks, NLDM tables |
| `liberty.tcl` | Liberty writer (`::char::liberty::write`) |
| `libread.tcl` | Liberty reader (`::libread::`): the parser libcompare.tcl and views/verilog/ use |
| `libcompare.tcl` | committed vs regenerated comparator, prints `LIBDIFF <cell> <pin> <group> <index> <committed> <regenerated>` |
| `magic/area.tcl` | placement area from the layout's `FIXED_BBOX` |
| `bench/arc.sp`, `bench/leak.sp` | hand-written decks of the independent bench |
| `bench/bench.tcl` | bench runner, its own Liberty reader and interpolation, Liberty and datasheet checks |
| `datasheet.tcl` | `views/datasheets/<cell>.md`: our cell beside the kit peer, both characterised here |
| `char.mk` | `make lib`, `lib-check`, `lib-all-corners`, `datasheet`, `bench` |

Tests: `tests/21-liberty.test`, `tests/23-datasheet.test`, `tests/24-independent.test`;
damaged inputs `tests/cases/char/*.case` (made at test time by `tests/cases/char/damage.tcl`,
each with a `# breaks:` line).

## Conventions (the kit's, from sky130_fd_sc_hd__tt_025C_1v80.lib)

- Units: ns, pF, V, mA, kohm, nW; internal energy in pJ. Templates `del_1_<slews>_<loads>`,
  `power_outputs_1` (7x7) / `power_outputs_<slews>_<loads>`.
- Thresholds: delay 50 % in to 50 % out; transition 20-80 %, `slew_derate_from_library` 1.0;
  the table index is the 20-80 % input transition of a linear ramp (full ramp = slew / 0.6).
- Grid: the kit's x1 grid (slews 0.01-1.5 ns, loads 0.0005-0.181 pF, 7x7) for inv_1; the
  stacked inverter stops one load earlier (7x6, 0.068 pF), where its rise transition is
  about what inv_1's is at 0.18 pF. `max_capacitance` = last load, output `max_transition` =
  largest table transition (as the kit).
- Every edge is its own transient from the DC state (no history from an earlier edge: the
  stack's floating mid node settles for ns, which moved the stkinv rise delay by 2.5 %).
- Timing tables: worst (max) over the side-input states that sensitise the arc; a non-unate
  pin gets one timing group per side state with `when`. Power tables: mean over states.
- internal_power (switching_power_split_model, like the kit): energy drawn from VPWR+VPB over
  the edge (ramp start to 8 output RC later) minus C_load*VDD^2/2.
- Pin capacitance: input charge from ramp start to ramp end + 1 ns, / VDD, at the middle slew
  (0.1225 ns) and the smallest load; `capacitance` = mean of rise and fall.
- Leakage per `when` state: DC operating point, sum over supply pins of V*I; `cell_leakage_power`
  = mean of the states (as the kit). Split (datasheet): drain-body = VDD*(I into VPB + I out of
  VNB), channel = the rest (the cell engineer's split in labs/01_stkinv/spice/sizing.md).
- ngspice: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>` once per deck,
  `gmin=1e-18` (the default 1e-12 S adds VDD*1 pA of junction leakage that is not there),
  one thread per run, at most 3 runs at a time.

## The comparator rule (libcompare.tcl)

A number fails when |regenerated - committed| > 1 % of |committed| AND > the floor of its kind:
time 0.5 ps, capacitance 0.01 fF, internal energy 0.01 fJ, leakage 0.1 fW (1e-7 nW), other 1e-9.
Strings must be equal; a figure present on one side only is a finding.

## Bench tolerances (bench.tcl)

Arc (cell_rise/fall, rise/fall_transition, on the grid and bilinear between grid points):
max(5 %, 2 ps). internal_power: max(5 %, 0.1 fJ). Pin caps: 2 %. Leakage per state and
cell_leakage_power: max(2 %, 1e-7 nW). timing_sense and function: equal. Area 0.1 %.
Operating-condition voltage/temperature: equal to the corner.
