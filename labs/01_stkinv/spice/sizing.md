# sky130_ar_sc_hd__stkinv_1: sizing for leakage

**Chosen sizes:** 2x `nfet_01v8` W=0.42 L=0.18 and 2x `pfet_01v8_hvt` W=1.0 L=0.25.
The cell is 1.84 um wide (4 unithd sites).

Reproduce the tables (about 30 s, one ngspice thread). First extract both cells with the
grader's Magic script (the devices with their junction areas, as the grader's leakage bench
uses them), then run the sweep:

    mkdir -p build/sizing/ext && cd build/sizing/ext
    cp $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag \
       ../../../labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag .
    for c in sky130_fd_sc_hd__inv_1 sky130_ar_sc_hd__stkinv_1; do
        ARLUNE_CELL=$c ARLUNE_MODE=lvs magic -dnull -noconsole -rcfile \
            $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../grader/magic/extract.tcl </dev/null
    done
    cd ../../.. && tclsh labs/01_stkinv/spice/sweep.tcl build/sizing/sweep \
        build/sizing/ext/sky130_fd_sc_hd__inv_1.spice build/sizing/ext/sky130_ar_sc_hd__stkinv_1.spice

`tclsh tests/14-lab1-sizing.test` checks the bold row and the gmin 1e-18 rows of the
last table against the grader's own bench (`check.spice`) on the extracted layout.

The sweep's own candidates use the junction areas of `ref/draw.tcl`: each contacted end
is 0.265 um long, and each device gets half of the shared middle node, as in Magic's
extraction. At the chosen size the devices and areas are the same as the extracted layout's.

## How the leakage is measured

- ngspice with the kit's start-up file (`spinit`: `ngbehavior=hsa`, how the models read
  W and nf), which the sweep copies to `.spiceinit` in its run folder, plus
  `set num_threads=1`. Without it the ss and ff figures are wrong (ss A=0 of our cell:
  0.962 pA instead of 1.01 pA); tt does not change.
- DC operating point with A = 0 and A = VDD. Options: `gmin` only (1e-12 or 1e-18).
- Each cell has its own VPWR, VPB, VGND and VNB sources.
- supply = I(VPWR) + I(VPB).
- In the off stack, the current at the rail side is the channel part:
  - A=0: I(VGND) is the channel part, I(VNB) the drain-to-body part.
  - A=1: I(VPWR) is the channel part, I(VPB) the drain-to-body part.

**GMIN sets a floor.** The measured "~1.8 pA drain-to-body current, whatever the size"
does not come from the devices. ngspice puts GMIN (1e-12 S by default) across every
BSIM4 junction. The drain-to-body part therefore has a floor of 1e-12 x VDD:

| corner | VDD | floor |
|---|---|---|
| tt | 1.8 V | 1.80 pA |
| ss | 1.6 V | 1.60 pA |
| ff | 1.95 V | 1.95 pA |

The difference between the gmin=1e-12 and gmin=1e-18 runs below equals this floor for
inv_1 in every corner and for the stack at tt and ss. At ff the stack's middle node adds
a little: 2.01 pA at A=0, 1.96 pA at A=1. Both inv_1 and the stack have exactly one junction
reverse-biased to the full VDD (the NMOS drain on Y at A=0). So under the default GMIN,
the best possible A=0 ratio at tt is 1.80/1.914 = 0.940.

The lab bench `check.spice` uses `gmin=1e-18`, which shows the real device currents.
Both settings are reported below.

## Sweep: ratio to extracted inv_1 (A=0 / A=1)

The NMOS rows keep the PMOS at 2x 1.0/0.25. The PMOS rows keep the NMOS at 2x 0.42/0.18.

The bold rows (the chosen size) are the extracted layout against the extracted inv_1,
as the grader measures them, not the sweep's candidate. The candidate has the same
devices and gives the same figures. The grader simulates leakage on the extracted devices
without their parasitic R: at fA the R network drops less than a pV, but ngspice solves
the current through a sub-ohm supply resistor only to about eps x VDD / R (3 fA for 0.13 ohm),
which at tt A=0 (0.001 pA) moved the ratio to 0.010.

| cand (W/L um) | tt 25C gmin 1e-12 | tt 25C gmin 1e-18 | ss 100C gmin 1e-18 | ff 100C gmin 1e-18 |
|---|---|---|---|---|
| N 0.42/0.15 | 0.952 / 0.551 | 0.027 / 0.014 | 0.255 / 0.728 | 0.095 / 0.010 |
| N 0.42/0.17 | 0.944 / 0.551 | 0.012 / 0.014 | 0.236 / 0.728 | 0.080 / 0.010 |
| **N 0.42/0.18 (layout)** | **0.942 / 0.551** | **0.009 / 0.014** | **0.247 / 0.728** | **0.050 / 0.010** |
| N 0.42/0.19 | 0.945 / 0.551 | 0.017 / 0.014 | 0.270 / 0.728 | 0.063 / 0.010 |
| N 0.42/0.20 | 0.949 / 0.551 | 0.034 / 0.014 | 0.305 / 0.728 | 0.081 / 0.010 |
| N 0.42/0.25 | 0.986 / 0.551 | 0.413 / 0.014 | 0.613 / 0.728 | 0.234 / 0.010 |
| N 0.42/0.50 | 0.972 / 0.551 | 0.411 / 0.014 | 0.610 / 0.728 | 0.126 / 0.010 |
| N 0.50/0.18 | 0.958 / 0.551 | 0.064 / 0.014 | 0.366 / 0.728 | 0.135 / 0.010 |
| N 0.55/0.15 | 0.962 / 0.551 | 0.058 / 0.014 | 0.522 / 0.728 | 0.097 / 0.010 |
| N 0.55/0.18 | 0.982 / 0.551 | 0.184 / 0.014 | 0.706 / 0.728 | 0.120 / 0.010 |
| N 0.65/0.15 | 0.968 / 0.551 | 0.087 / 0.014 | 0.569 / 0.728 | 0.135 / 0.010 |
| N 0.65/0.25 | 0.968 / 0.551 | 0.214 / 0.014 | 0.660 / 0.728 | 0.118 / 0.010 |
| P 0.42/0.15 | 0.942 / 1.226 | 0.008 / 1.495 | 0.246 / 0.720 | 0.043 / 0.074 |
| P 0.42/0.25 | 0.942 / 1.089 | 0.009 / 1.196 | 0.247 / 0.653 | 0.050 / 0.028 |
| P 0.55/0.25 | 0.942 / 0.973 | 0.009 / 0.940 | 0.247 / 0.754 | 0.050 / 0.019 |
| P 0.84/0.15 | 0.942 / 0.990 | 0.008 / 0.975 | 0.246 / 0.866 | 0.043 / 0.076 |
| P 0.84/0.25 | 0.942 / 0.585 | 0.009 / 0.088 | 0.247 / 0.668 | 0.050 / 0.010 |
| P 1.0/0.15 | 0.942 / 1.000 | 0.008 / 0.997 | 0.246 / 0.922 | 0.043 / 0.073 |
| P 1.0/0.18 | 0.942 / 0.645 | 0.008 / 0.219 | 0.246 / 0.781 | 0.045 / 0.024 |
| P 1.0/0.22 | 0.942 / 0.563 | 0.009 / 0.041 | 0.246 / 0.737 | 0.048 / 0.012 |
| **P 1.0/0.25 (layout)** | **0.942 / 0.551** | **0.009 / 0.014** | **0.247 / 0.728** | **0.050 / 0.010** |
| P 1.0/0.30 | 0.942 / 0.560 | 0.010 / 0.034 | 0.247 / 0.725 | 0.052 / 0.010 |
| P 1.0/0.35 | 0.942 / 0.574 | 0.010 / 0.063 | 0.247 / 0.729 | 0.055 / 0.010 |

## Why these sizes

tt 25 C is the graded corner: there no other candidate leaks less in both states.

- **NMOS 0.42/0.18.** The nfet's subthreshold leakage depends on its model bin and does
  not fall steadily with L. In the 0.18-0.25 bin at W=0.42, the channel part at tt is
  0.0003 pA. For the suggested 0.42/0.15 it is 0.002 pA, and it is 0.046 pA at L=0.25.
  L=0.18 is also the best NMOS choice at ff. At ss, L=0.17 is 4 % lower (0.236 against
  0.247).
  - L=0.17 and L=0.19 give similar results, so 0.18 is not a bin-edge spike.
  - Every wider NMOS leaks more than 0.42/0.18 in all three corners. Do not use
    W < 0.42: the model has no bin there.
- **PMOS 1.0/0.25.** The pfet_hvt bins with L < 0.25 and with W < 1.0 carry GIDL at the
  drain on Y (1.5 pA for inv_1's 1.0/0.15, 2.25 pA for 0.42/0.15). The W=1.0, L=0.25 bin
  has almost none, and it gives the lowest A=1 leakage at tt, 2.4x below the next
  (1.0/0.30). At ss, 0.42/0.25 and 0.84/0.25 are 8-10 % lower, and at ff 1.0/0.30 is 4 %
  lower (1.88 against 1.96 pA), but these leak 2.4x to 83x more at tt.
- **Drain junctions.** At 25 C the real junction leakage is only ~0.001 pA, so the drain
  area hardly matters there. At 100 C it dominates:
  - The NMOS drain on Y is 0.42 x 0.265 um (AD 0.111 um^2, against inv_1's 0.169), which
    gives A=0 drain-to-body 1.01 pA against 1.28 pA at ss.
  - The PMOS drain on Y already has the minimum length: licon plus the 0.25 um
    diffusion extension that poly.7 requires.

## Final layout, extracted, against extracted inv_1 (pA, supply = VPWR+VPB)

| corner | gmin | A=0 stkinv (chan / d-b) | A=0 inv_1 | ratio | A=1 stkinv (chan / d-b) | A=1 inv_1 | ratio |
|---|---|---|---|---|---|---|---|
| tt 25C 1.8V | 1e-18 | 0.0011 (0.0003 / 0.0008) | 0.114 | 0.009 | 0.0217 (0.00001 / 0.0217) | 1.50 | 0.014 |
| tt 25C 1.8V | 1e-12 | 1.80 (0.00002 / 1.80) | 1.91 | 0.942 | 1.82 (0 / 1.82) | 3.30 | 0.551 |
| ss 100C 1.6V | 1e-18 | 1.01 (0.0008 / 1.01) | 4.10 | 0.247 | 1.72 (0.0006 / 1.72) | 2.37 | 0.728 |
| ss 100C 1.6V | 1e-12 | 2.61 | 5.70 | 0.458 | 3.32 | 3.97 | 0.837 |
| ff 100C 1.95V | 1e-18 | 1.97 (0.437 / 1.53) | 39.8 | 0.050 | 1.96 (0.051 / 1.91) | 191 | 0.010 |
| ff 100C 1.95V | 1e-12 | 3.98 | 41.8 | 0.095 | 3.93 | 193 | 0.020 |

The input draws no current (the models have no gate leakage), so VGND and VNB carry the
same total as the supply, to within the simulator's noise (under 0.0001 pA).

**Margin at tt 25 C**

- Physical (gmin 1e-18): A=0 leaks about 100x less than inv_1 and A=1 69x less.
- Default GMIN: 5.8 % lower at A=0 (the floor allows at most 6.0 %) and 45 % lower at A=1.

**Cost:** the stack is slower than inv_1: about 2.6x on the rising output and 2.1x on the
falling one at tt (the datasheet `views/datasheets/sky130_ar_sc_hd__stkinv_1.md` has the
delays, both cells characterised the same way and checked against the independent bench).
