# Lab 1: two-high stacked inverters, `_1` and `_2`

Draw two cells, Y = !A:

- `sky130_ar_sc_hd__stkinv_1`: two `nfet_01v8` in series from Y to VGND and two `pfet_01v8_hvt`
  in series from Y to VPWR, all four gates on A;
- `sky130_ar_sc_hd__stkinv_2`: about twice the drive, two such stacks side by side (eight
  devices; the two stacks may share their Y drain),

so that each leaks less than the kit's `sky130_fd_sc_hd__inv_1` with A = 0 and with A = 1. The
schematics `xschem/sky130_ar_sc_hd__stkinv_1.sch` and `xschem/sky130_ar_sc_hd__stkinv_2.sch`
are the source of truth: each layout is compared with its own. Hand in both `.mag` files in one
folder; each item is graded per cell, each cell worth half the lab. A missing cell loses its
items.

Start from the stubs in `stub/` (boundary, rails and pin labels) and keep:

- the height 2.72 um, the width a whole number of 0.46 um sites, the origin at 0,0;
- the met1 rails VPWR and VGND 0.48 um wide on y = 2.72 and y = 0, across the whole cell;
- A and Y as ports on li1, each with at least two places where a router can drop an mcon on the
  met1 tracks (x = 0.17 + 0.34 i, y = 0.17 + 0.34 j um) without coming within 0.14 um of other met1;
- std-cell devices (`scnmos`, `scpmoshvt` in Magic), so that the GDS carries areaid.standardc;
- no taps: `sky130_fd_sc_hd__tapvpwrvgnd_1` provides them next to your cell;
- the stub's `MASKHINTS_HVTP`, `MASKHINTS_NSDM` and `MASKHINTS_PSDM` properties. Magic draws
  the implants (hvtp, nsdm, psdm) in the GDS only around each device; each MASKHINTS property
  is a rectangle (x1 y1 x2 y2, internal units of 5 nm) that Magic fills with that implant when
  it writes GDS, so the implants run edge to edge like the kit's cells. Without them the gaps
  between devices fail the kit's KLayout rules hvtp.2, nsdm.1 and psdm.1, which Magic's own DRC
  does not check. If you change the cell's width, set them again, e.g.
  `property MASKHINTS_HVTP {0 250 460 544}` for a 5-site cell.

You may draw a cell with child cells: hand them in beside it (`CHILD.mag` in the same folder);
the grader flattens them. A cell of the kit placed in yours (`getcell`), or copied and renamed,
is not your layout and scores nothing. Keep within the lab's limits (`lab.tcl`, `limit`
lines): at most 1 MB per file, 20,000 shapes per layer, labels of at most 32 characters that
are plain node names (no spaces or quotes), everything within 50 um of the origin, and no
wider than the reference plus one site for the `area` item.

Grade yourself (from the top of the repository):

    ./arlune grade labs/01_stkinv path/to/your/folder --png cell.png

`--png` draws each cell with every DRC marker (pink) and every place a router can drop an mcon
on its pins (blue).

Each line is one item of `lab.tcl` for one cell, `cell.id score/max reason`. The grader places
each cell between taps and in abutting rows beside itself, the kit's inv_1 and inv_2 and the
lab's reference of the other cell for Magic's and KLayout's DRC, extracts
it for netgen LVS against the schematic, and simulates the extracted cell (with its parasitics)
at tt and ss for the function and at tt for the leakage against inv_1 extracted the same way.
Two hints for the sizing. The kit's models are binned: the leakage of a device moves more with
the bin its W and L fall in than with W and L themselves, so sweep. And ngspice's default gmin
(1e-12 S) sits across every junction, adding 1.8 pA per reverse-biased junction at 1.8 V, more
than the leakage you are trying to cut: simulate leakage with `.option gmin=1e-18`, and start
ngspice with the kit's `libs.tech/ngspice/spinit` as `.spiceinit`, as the grader does.
At 100 C the drains' junctions leak more than the channels: keep the drain area on Y small
(`_2`'s two stacks can share one Y drain). (`spice/sizing.md` is the reference's sizing
report: instructors' material, not in the handout.)
