# The grader against the number of shapes

`make bench-shapes` (`tclsh grader/bench/shapes.tcl DIR 1000 10000 100000`), run on
2026-12-17 on an 8-core machine, one grading at a time, KLayout 0.30.8. Lab 1's `stkinv_1`
reference plus N li1 boxes of 0.03 x 0.03 um:

- **apart**: a grid on a 0.06 um pitch from the origin, off the cell's own li1, so each box is a
  net of its own; it fills the cell and grows past it in rows and columns.
- **touch**: zigzag chains left of the cell, each box sharing a 0.015 um edge with the next,
  all joined to pin A's li1: pin A is one polygon of about 2N vertices.

CPU is user + system seconds; memory is the peak RSS of the largest process
(`/usr/bin/time -f '%e %U %S %M'`).

| variant | N | geometry.py alone | grader, access + rails | grader, every item of the cell |
|---|---|---|---|---|
| apart | 1,000 | 0.18 s, 90 MB | 1.8 s, 96 MB | 4.6 s, 381 MB |
| touch | 995 | 0.17 s, 90 MB | 1.5 s, 96 MB | 14.6 s, 381 MB |
| apart | 10,000 | 0.19 s, 91 MB | 2.4 s, 96 MB | 15.7 s, 382 MB |
| touch | 9,945 | 0.24 s, 95 MB | 2.1 s, 96 MB | 28.4 s, 382 MB |
| apart | 100,000 | 0.49 s, 116 MB | 0.02 s, 6 MB | 0.03 s, 6 MB |
| touch | 99,909 | 0.92 s, 131 MB | 0.02 s, 6 MB | 0.03 s, 6 MB |

At 100,000 boxes the lab's limits (`file_bytes` 1 MB, `shapes_per_layer` 20,000) refuse the
hand-in before any tool runs, with the limit's reason; geometry.py alone still shows how the
geometry scales. Below the limits the grader's whole run is bounded by what the limits let
through: the apart hand-ins have more nets than the bench simulates (`nets` 200) and more Magic
error areas than the KLayout deck is given (`magic_drc_areas` 1000), both lost with their
reasons; the touch hand-ins are simulated. Past 5,000 shapes Magic lists its DRC errors in
1 um windows: the 10,000 touching boxes make 1.1 million error boxes, which listed at once took
556 MB and now take no more than a window's (the 381 MB is KLayout's start-up, `klayout -b`). The references themselves take about 20 s of CPU and 0.4 GB per
cell, so every hand-in stays inside Gradescope's defaults (768 MB, 10 minutes on half a vCPU).

The Tcl geometry this replaced (union-find over every pair of shapes, every via pad against
every met1 shape) took 210 s at 10,000 apart boxes and 200 s at 9,945 touching ones, against
2.3 s and 2.2 s for the Magic GDS write and geometry.py together, with identical metrics and
reasons on all of these.
