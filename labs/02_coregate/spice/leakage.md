# Lab 2: leakage of both reference cells over the 32 input patterns, after extraction

The lab's lesson (issue 7, the paper's Fig. 2): the CoreGate cell `sky130_ar_sc_hd__core5_1`
leaks less than the primitive-gates cell `sky130_ar_sc_hd__prim5_1` in every one of the 32
input patterns, at tt (25 C, 1.8 V) and at ss (100 C, 1.6 V). **With the layouts as drawn it
does, at both corners, in all 32 patterns; the margin at tt is thin: 1.6 % in pattern 11011.**

For the datasheet comparison the bench also builds the same function from the kit's cells
(the circuit `kit`: Fig. 1(b) gate for gate from `sky130_fd_sc_hd__inv_1`, `o21ai_1` and
`nand2_1`; [below](#kit-cells-the-same-function-from-sky130_fd_sc_hd-cells)). core5_1 leaks
less than it too, in all 32 patterns at both corners (tt worst 0.924 in 11011, ss worst
0.468). That is a comparison, not the lesson: the kit circuit is not below prim5_1 everywhere
(at tt it leaks less than prim5_1 in 01100 to 01111).

Reproduce (about 15 s, one ngspice thread per corner):

    tclsh labs/02_coregate/spice/leak.tcl build/lab2leak/run

`tests/18-lab2-leak.test` runs it and holds every figure below to it.

## How it is measured

- Both references extracted by the grader's Magic script, `grader/magic/extract.tcl` with
  `ARLUNE_MODE=lvs`: the devices with the junction areas of the layout, no R or C (lab 1's
  leakage bench does the same; at fA the R network drops nothing, and a sub-ohm resistor in
  series with a supply quantises the current ngspice solves).
- `spice/leak.spice`, one deck per corner (the models loaded once), the kit's `spinit` as
  `.spiceinit` plus `set num_threads=1`, `gmin=1e-18` (the default 1e-12 S would add VDD x 1 pA
  per reverse-biased junction), `abstol=1e-18 reltol=1e-4 itl1=1000`, as lab 1's bench.
- Each cell on a supply of its own (VPB on VPWR: the figure is I(VPWR) + I(VPB)), VGND and VNB
  at 0, the five inputs set to 0 or VDD by `alter`, one cell powered per operating point.
  Every point here was found by plain Newton iteration: the runner refuses a point ngspice
  reached by gmin or source stepping, as `grader/sim.tcl` does, and none was refused.
- The function at the same operating points: Y > 0.9 VDD where f = a'(b + c') + d'e is 1,
  Y < 0.1 VDD where it is 0. **Both cells: 0 errors at tt and at ss.**
- Patterns are `ABCDE`, A the first digit; Y is f. The ratio is core5_1 / prim5_1; kit is
  the kit-cell circuit (below) and core5_1 / kit its own ratio.
- The kit circuit is a third circuit in the same deck, on a supply of its own, measured and
  checked the same way (its own operating point per pattern, plain Newton, none refused).
  **Its function: 0 errors at tt and at ss.** Adding it moved some of the two cells' figures
  in the fifth digit (ngspice starts each point from the previous one and stops at
  reltol 1e-4); the tables below are the run with it.

## Summary

| corner | mean prim5_1 (pA) | mean core5_1 (pA) | ratio of means | mean ratio | worst ratio | worst pattern | margin |
|---|---|---|---|---|---|---|---|
| tt 25C 1.8V | 5.341 | 2.526 | 0.473 | 0.448 | 0.984 | 11011 | 1.6 % |
| ss 100C 1.6V | 10.12 | 5.744 | 0.568 | 0.574 | 0.871 | 00101 | 12.9 % |

Means are over the 32 patterns, equally likely; the worst ratio is the largest of the 32; the
margin is 1 - worst ratio. Ratio range: tt 0.019 to 0.984, ss 0.347 to 0.871. The issue's
schematic-level netlists gave 0.03 to 0.96 at tt (a 4 % margin) and 0.11 to 0.73 at ss; the
extracted devices have the same W and L, and differ from those netlists only in the junction
areas and perimeters of the layout.

## tt (25 C, 1.8 V)

| pattern ABCDE | Y | prim5_1 (pA) | core5_1 (pA) | ratio | kit (pA) | core5_1 / kit |
|---|---|---|---|---|---|---|
| 00000 | 1 | 1.690 | 0.05965 | 0.035 | 3.491 | 0.017 |
| 00001 | 1 | 4.582 | 1.477 | 0.322 | 6.308 | 0.234 |
| 00010 | 1 | 3.111 | 0.05965 | 0.019 | 4.804 | 0.012 |
| 00011 | 1 | 3.139 | 1.524 | 0.486 | 4.909 | 0.311 |
| 00100 | 0 | 4.560 | 0.2052 | 0.045 | 4.998 | 0.041 |
| 00101 | 1 | 4.560 | 1.515 | 0.332 | 4.998 | 0.303 |
| 00110 | 0 | 5.981 | 1.599 | 0.267 | 6.311 | 0.253 |
| 00111 | 0 | 6.009 | 3.068 | 0.511 | 6.415 | 0.478 |
| 01000 | 1 | 3.084 | 1.504 | 0.487 | 3.488 | 0.431 |
| 01001 | 1 | 5.976 | 2.941 | 0.492 | 6.304 | 0.466 |
| 01010 | 1 | 4.505 | 1.504 | 0.334 | 4.801 | 0.313 |
| 01011 | 1 | 4.533 | 2.968 | 0.655 | 4.905 | 0.605 |
| 01100 | 1 | 4.530 | 1.531 | 0.338 | 3.447 | 0.444 |
| 01101 | 1 | 7.422 | 2.941 | 0.396 | 6.264 | 0.470 |
| 01110 | 1 | 5.951 | 1.531 | 0.257 | 4.760 | 0.322 |
| 01111 | 1 | 5.979 | 2.996 | 0.501 | 4.864 | 0.616 |
| 10000 | 0 | 4.523 | 1.550 | 0.343 | 4.941 | 0.314 |
| 10001 | 1 | 4.524 | 1.517 | 0.335 | 4.941 | 0.307 |
| 10010 | 0 | 5.944 | 2.944 | 0.495 | 6.254 | 0.471 |
| 10011 | 0 | 5.972 | 4.413 | 0.739 | 6.358 | 0.694 |
| 10100 | 0 | 5.944 | 1.546 | 0.260 | 6.234 | 0.248 |
| 10101 | 1 | 5.944 | 1.517 | 0.255 | 6.235 | 0.243 |
| 10110 | 0 | 7.365 | 2.941 | 0.399 | 7.547 | 0.390 |
| 10111 | 0 | 7.393 | 4.410 | 0.597 | 7.651 | 0.576 |
| 11000 | 0 | 4.524 | 3.014 | 0.666 | 4.941 | 0.610 |
| 11001 | 1 | 4.524 | 2.981 | 0.659 | 4.941 | 0.603 |
| 11010 | 0 | 5.944 | 4.409 | 0.742 | 6.254 | 0.705 |
| 11011 | 0 | 5.972 | 5.878 | 0.984 | 6.358 | 0.925 |
| 11100 | 0 | 5.965 | 3.014 | 0.505 | 6.331 | 0.476 |
| 11101 | 1 | 5.965 | 2.982 | 0.500 | 6.331 | 0.471 |
| 11110 | 0 | 7.385 | 4.409 | 0.597 | 7.644 | 0.577 |
| 11111 | 0 | 7.413 | 5.878 | 0.793 | 7.748 | 0.759 |

## ss (100 C, 1.6 V)

| pattern ABCDE | Y | prim5_1 (pA) | core5_1 (pA) | ratio | kit (pA) | core5_1 / kit |
|---|---|---|---|---|---|---|
| 00000 | 1 | 8.453 | 4.380 | 0.518 | 23.27 | 0.188 |
| 00001 | 1 | 8.780 | 5.383 | 0.613 | 19.01 | 0.283 |
| 00010 | 1 | 8.960 | 4.380 | 0.489 | 19.41 | 0.226 |
| 00011 | 1 | 8.975 | 5.396 | 0.601 | 21.37 | 0.252 |
| 00100 | 0 | 9.126 | 7.134 | 0.782 | 24.35 | 0.293 |
| 00101 | 1 | 9.126 | 7.949 | 0.871 | 24.35 | 0.326 |
| 00110 | 0 | 9.634 | 6.706 | 0.696 | 20.48 | 0.327 |
| 00111 | 0 | 9.648 | 7.897 | 0.819 | 22.45 | 0.352 |
| 01000 | 1 | 7.909 | 4.711 | 0.596 | 23.08 | 0.204 |
| 01001 | 1 | 8.236 | 5.722 | 0.695 | 18.81 | 0.304 |
| 01010 | 1 | 8.416 | 4.711 | 0.560 | 19.22 | 0.245 |
| 01011 | 1 | 8.431 | 5.726 | 0.679 | 21.18 | 0.270 |
| 01100 | 1 | 9.261 | 4.725 | 0.510 | 21.71 | 0.218 |
| 01101 | 1 | 9.588 | 5.727 | 0.597 | 17.45 | 0.328 |
| 01110 | 1 | 9.768 | 4.725 | 0.484 | 17.85 | 0.265 |
| 01111 | 1 | 9.783 | 5.741 | 0.587 | 19.81 | 0.290 |
| 10000 | 0 | 10.80 | 4.355 | 0.403 | 20.89 | 0.208 |
| 10001 | 1 | 10.80 | 7.954 | 0.736 | 20.89 | 0.381 |
| 10010 | 0 | 11.31 | 3.928 | 0.347 | 17.03 | 0.231 |
| 10011 | 0 | 11.32 | 5.119 | 0.452 | 18.99 | 0.270 |
| 10100 | 0 | 10.30 | 4.291 | 0.417 | 17.74 | 0.242 |
| 10101 | 1 | 10.30 | 7.955 | 0.773 | 17.74 | 0.448 |
| 10110 | 0 | 10.80 | 3.864 | 0.358 | 13.88 | 0.278 |
| 10111 | 0 | 10.82 | 5.054 | 0.467 | 15.84 | 0.319 |
| 11000 | 0 | 10.80 | 5.371 | 0.497 | 20.89 | 0.257 |
| 11001 | 1 | 10.80 | 8.397 | 0.777 | 20.89 | 0.402 |
| 11010 | 0 | 11.31 | 4.943 | 0.437 | 17.03 | 0.290 |
| 11011 | 0 | 11.33 | 6.134 | 0.542 | 18.99 | 0.323 |
| 11100 | 0 | 11.99 | 5.371 | 0.448 | 19.16 | 0.280 |
| 11101 | 1 | 11.99 | 8.969 | 0.748 | 19.16 | 0.468 |
| 11110 | 0 | 12.50 | 4.943 | 0.395 | 15.30 | 0.323 |
| 11111 | 0 | 12.52 | 6.134 | 0.490 | 17.26 | 0.355 |

## Kit cells: the same function from sky130_fd_sc_hd cells

The issue's datasheet comparison: f = a'(b + c') + d'e as Fig. 1(b), each gate a kit cell,
all on one supply of their own (VPB on VPWR, as for the two cells):

- `sky130_fd_sc_hd__inv_1` three times, on a, c and d;
- `sky130_fd_sc_hd__o21ai_1` for n1 = !((b + c') a'): the kit's function is
  Y = !((A1 + A2) B1) (its Liberty `(!A1&!A2) | (!B1)`, its Verilog `or(A2, A1)` into
  `nand(B1, .)`), so A1 = b, A2 = c', B1 = a';
- `sky130_fd_sc_hd__nand2_1` twice: n2 = !(A B) with A = d', B = e, and Y with A = n1, B = n2.

Each kit cell is extracted once per run from the kit's own `.mag`
(`libs.ref/sky130_fd_sc_hd/mag`, copied into the run folder only) by `grader/magic/extract.tcl`
with `ARLUNE_MODE=lvs`, as the two references are: devices with their junctions, no R or C.
The kit's devices are wider than the references' (nfets W 0.65, pfets `pfet_01v8_hvt`
W 1.0 and 0.7 in o21ai_1, all L 0.15, against 0.42 and 0.84): the comparison is of cells as
the kit ships them, not of circuit form at equal sizes. The kit column and core5_1 / kit of
the two tables above are per pattern; over the 32:

| corner | circuit | mean (pA) | highest (pA) | its pattern |
|---|---|---|---|---|
| tt | core5_1 | 2.526 | 5.878 | 11011 |
| tt | prim5_1 | 5.341 | 7.422 | 01101 |
| tt | kit | 5.680 | 7.748 | 11111 |
| ss | core5_1 | 5.744 | 8.969 | 11101 |
| ss | prim5_1 | 10.12 | 12.52 | 11111 |
| ss | kit | 19.55 | 24.35 | 00100 |

| corner | mean core5_1 / kit | worst core5_1 / kit | worst pattern | margin | patterns prim5_1 >= kit |
|---|---|---|---|---|---|
| tt | 0.428 | 0.924 | 11011 | 7.6 % | 01100 01101 01110 01111 |
| ss | 0.295 | 0.468 | 11101 | 53.2 % | none |

The highest figure is the largest of the 32 patterns; the margin is 1 - worst core5_1 / kit.
**core5_1 leaks less than the kit circuit in every one of the 32 patterns at both corners**
(`KITCMP` in the runner: 0 patterns at or above 1). prim5_1 against the kit circuit is mixed
at tt: prim5_1 is the higher in the four patterns 01100 to 01111 (a = 0, b = c = 1) and the
lower in the other 28; at ss the kit circuit is 1.2 to 2.9 times prim5_1 in every pattern
(its devices are wider; which of them carries the difference is not measured here). The lesson of the lab stays core5_1 against
prim5_1, the same sizes in two circuit forms.

## Where core5_1 leaks: the CoreGate and its two stacked inverters (the paper's Fig. 4)

Measured by the same deck on a copy of the extracted core5_1 whose eight devices gated by B
and E (the two stacked inverters: B and E drive nothing else, and no diffusion is shared
between the inverters and the CoreGate) sit on rails of their own at the same voltages
(`VPWRI`, `VPBI`, `VGNDI`, `VNBI`): the same circuit, its supply current split in two. The two
parts add up to the cell's own figure within 0.3 % in every pattern.

| corner | pattern | why | core5_1 (pA) | CoreGate (pA) | inverters (pA) | inverters' share |
|---|---|---|---|---|---|---|
| tt | 11011 | worst ratio, highest core5_1 | 5.878 | 2.943 | 2.935 | 0.499 |
| tt | mean | 32 patterns | 2.526 | 1.056 | 1.470 | 0.582 |
| ss | 00101 | worst ratio | 7.949 | 4.885 | 3.064 | 0.385 |
| ss | 11101 | highest core5_1 | 8.969 | 4.889 | 4.080 | 0.455 |
| ss | mean | 32 patterns | 5.744 | 2.679 | 3.064 | 0.534 |

## What decides it

- **tt: the pfets' GIDL, counted pfet by pfet.** Every pfet of both cells is `pfet_01v8_hvt`
  W 0.84 L 0.15 (the size `spice/gates.tcl` gives every gate), a bin that carries GIDL: an
  off pfet with its gate at VDD and a diffusion at 0 V draws about 1.47 pA at tt from its
  n-well, whatever stands in series with it (lab 1's sweep, `labs/01_stkinv/spice/sizing.md`, row P 0.84/0.15:
  0.975 x 1.50 pA). Counting those pfets at switch level (`grader/paths.tcl eval` on the
  netlists), each cell's tt leakage is 1.47 pA times the count plus 0 to 0.22 pA, in all 32
  patterns of both cells. core5_1's count is below prim5_1's in every pattern but one: in
  11011 both have four (core5_1: the top pfet of both inverters, the A and D pfets on Y;
  prim5_1: the pfets of the A and D inverters, both pfets on Y), and the CoreGate wins only
  by prim5_1's 0.09 pA of other leakage: 0.984. A stacked inverter leaks 1.470 pA with its
  input high and 0.003 pA with it low: stacking does nothing against GIDL, and the inverters
  carry 58 % of core5_1's mean tt leakage.
- **ss: the junctions.** At 100 C the drain junctions carry most of the current (lab 1's
  sizing.md), spread over every reverse-biased diffusion; the ratios sit between 0.35 and 0.87
  and resizing the pfets hardly moves them (below).

## Margin: resizing proposed (not needed for the lesson)

The lesson holds as drawn, but a 1.6 % margin at tt is inside what a redraw or a model update
can move, and inside what a student's correct layout can move: lab 2 grades the student's
core5_1 against the student's prim5_1 in every pattern, so one with a little more drain area on
the A or D pfet fails `leakage.tt`. `UNMET.md` holds it (worst ratio <= 0.90 at tt) until
core5_1 is redrawn. The inverters of core5_1 are lab 1's stacked
inverters in topology, not in size: lab 1 chose nfet 0.42/0.18 and pfet_hvt 1.0/0.25 precisely
because the W < 1.0 and L < 0.25 pfet bins carry GIDL. A quick sweep on the extracted core5_1
netlist (devices resized in the netlist, junction areas scaled with W, prim5_1 as drawn; not a
layout, so indicative only; a scratch script through `leak.spice`, not kept in the tree, and
this table is not checked by the test), all points by plain Newton:

| core5_1 variant | tt mean ratio | tt worst (pattern) | ss mean ratio | ss worst (pattern) |
|---|---|---|---|---|
| as drawn | 0.448 | 0.984 (11011) | 0.574 | 0.871 (00101) |
| inverters at stkinv_1's sizes (N 0.42/0.18, P 1.0/0.25) | 0.177 | 0.500 (11011) | 0.539 | 0.832 (00101) |
| the same, and the CoreGate's pfets 1.0/0.25 | 0.012 | 0.033 (00000) | 0.513 | 0.832 (00101) |
| the same, the CoreGate's pfets 0.84/0.25 | 0.024 | 0.052 (11011) | 0.489 | 0.832 (00101) |

Proposal: redraw core5_1's two inverters at stkinv_1's sizes (tt margin 1.6 % -> 50 %), which
is what "lab 1's stacked inverters" says; lengthening the CoreGate's pfets to L 0.25 as well
takes tt to 0.05 or below but makes the comparison one of device sizes rather than of circuit
form (prim5_1 would then deserve the same pfets). ss is junction-bound and moves little
either way. The layouts and schematics are unchanged here.
