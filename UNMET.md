# Figures not yet met

The one list of what Arlune does not meet yet: figures not met (this table) and parts of the
mission not built, with finds left to other issues (the table after it). CI prints it; no
release is cut while it holds a row. Nothing else may be skipped.

| figure | target | measured | where |
|---|---|---|---|
| Lab 2: core5_1 / prim5_1 leakage in the worst input pattern, tt 25 C (the margin a correct student layout has before `leakage.tt` fails) | <= 0.90 in every pattern | 0.984 (pattern 11011; ss 0.871) | `labs/02_coregate/spice/leakage.md`; redraw core5_1's B and E inverters at lab 1's sizes (the report's sweep: about 0.5) and regenerate its views |
| Characterisation cost per Liberty figure, the default method against the reference (the method the tables were first made with) | at least 20 times cheaper, every figure within 0.5 % or 0.2 ps | 5.3 times (1,345 against 7,185 CPU s for the four cells at tt and ss; prim5_1 4.9-5.2, core5_1 5.4-5.7, stkinv 9.7-14.9; `make bench-char`, commit 3a0f9d1); every figure within the rule (largest share of the tolerance 0.58, `make lib-reference`) | `char/README.md`, Methods: the fast method's time is Newton iterations on the transients the conventions ask for (two per grid point and side state, each edge from DC; power the mean over states); the levers left (a step cap following the edge or none, looser tolerances, fewer network nodes) were tried at commit 346e88a: at most 1.4 times more within the rule; 20 times needs a change of the rule or of the power convention (issue 12, marked blocked) |
| Side-input states screened on a few grid points, with a test that a screened table dropping the worst state fails | built and tested | not built: it saves no simulation while the power tables are the mean over every state (core5_1's state energies spread over 2.4 times their mean; prim5_1 would keep 20 of 25 states) | `char/README.md`, Methods |
| `make ff` (ff and other temperatures, by make): every cell at every corner of `char/corners.tcl` | written | stops: prim5_1's and core5_1's leakage operating points at ff_n40C_1v95, tt_n40C_1v80 and ss_n40C_1v60 fall back to source stepping, which the characteriser refuses (the leakage deck is the same DC circuit in both methods, and the reference method fails the same way at ff_n40C_1v95; seen while testing this issue, not fixed) | `char/corners.tcl` (gmin 1e-17 at -40 C), `char/char.tcl` leak_lines |
| CI on 2 cores | 20 min (the limit is 60) | 41 min 9 s (`.ci/run` on a clean clone under `taskset -c 0,1`, commit d53b054, the machine otherwise idle; 42 min before this issue); tests/21-liberty.test 15 min 2 s of it (5 min 11 s before) | tests/21-liberty.test regenerates every committed figure (about 7 min of the two cores) and runs the reference method at three grid points of every cell and state (about 5 min); issue 13 builds each product once |
| The grader's plain-Newton check (`::arlune::check::Stepped`, lab 1's `sim.tcl`, lab 2's `patterns.tcl` and `leak.tcl`): a point ngspice reached by gmin or source stepping is refused | every stepped point refused, the reason on the student's cell | unreliable: into a pipe ngspice writes stdout a block at a time and its stderr notes at once, so a note lands where a block of stdout ends, not after the OP line of its point (and can cut a line). In lab 1's damaged case y-ndiffc-removed every point stepped and all the notes fell under the student's first point: the kit peer's stepped points were taken as plain Newton. With stdout a line at a time (`::arlune::ngspice`, as the characteriser and the bench now run it) the check sees them, and lab 1's damaged case y-ndiffc-removed ends as a grader error: the kit peer's points step too, being in the student's circuit (CI run of commit 6f8d8cc). Seen in this issue, not fixed | `grader/sim.tcl`, `labs/01_stkinv/spice/check.spice` (the peer in its own deck); issues 14 and 16 |

## Parts of the mission not built yet, and finds left to other issues

Listed from the open issues (13, 14, 15, 16) and the tree as it stands; the finds were read there,
not checked again in this session unless said.

| part or find | state | where |
|---|---|---|
| Lab 3: the CoreGate's four orderings (Types 1-4), ranked after extraction | not built: `labs/` holds labs 1 and 2 | issue 15 builds the cells, a later issue the lab |
| Lab 4: dual-rail precharge (SABL) AND2/NAND2 with a fully connected pull-down, beside `nand2_1`, its damaged case with the cross-connect removed | not built | issue 13's list |
| About 20 more cells (dual-rail OR2, XOR2, AO21, MUX2 in _1/_2, a dual-rail clock buffer, CoreGate cells for cm82a's outputs, a lab on widening the worst-delay path) | not built: `cells.tcl` holds 4 cells | issue 13's list |
| LVS passes two ports swapped in a `.subckt` line; W or L just past netgen's tolerance held in CI for stkinv_1's L and the block's W only | find | issue 14 |
| A tool that did not run is a student's zero in lab 2; a cut KLayout report passes; the block gate passes missing or non-numeric findings; student inputs that end as a grader error | finds | issue 14 |
| Multi-cell labs: hierarchy, arrays, extraction faults, a partner that can be gamed, node names | finds | issue 16 |
| History tested at tt only and not for prim5_1; lab 1's leakage graded at tt only; Magic's simulation extraction not byte-reproducible (a capacitor's 8th digit) | finds | issue 13's list |
