# Plug-in segments

The Taylor core of exp_cell stays within 0.5 dB of (I0/8) exp(x) over about 17 dB at the worst corner (`doc/exp_cell.md`). Plug-in segments extend that range as in "Design of a range-segmented CMOS current-mode exponential circuit" (Section 3). Each segment adds a correction current where the core leaves the bound, and `segment` chooses them one at a time by simulating real copies and mirrors at tt, ss and ff. The core with its segments is exp_cell, the cell that is laid out and signed off (`doc/exp_cell.md`).

## Circuit

All segments share one scaled pair on X. MSP (pfet, gate X) sources s_p I_rise into the nfet diode MDR, and MSN (nfet, gate X) sinks s_p I_fall from the pfet diode MDF, with s_p = 8/14 of M1 and M2. Segment i copies both diodes into its own node z_i, where they meet a threshold copied from the bias branch. The current I_seg - s Iin therefore flows into z_i, with s = 8/14.

| Device | Kind | Gate | Drain | Units | Role |
|---|---|---|---|---|---|
| MSP | pfet | X | sr | 8 | copies I_rise, on X |
| MSN | nfet | X | sf | 8 | copies I_fall, on X |
| MDR | nfet diode, L = 3.89 um | sr | sr | 8 | carries s_p I_rise |
| MDF | pfet diode | sf | sf | 8 | carries s_p I_fall |
| MR_i | nfet, L = 3.89 um | sr | z_i | 8 | sinks s I_rise |
| MF_i | pfet | sf | z_i | 8 | sources s I_fall |
| MT_i | pfet (I_seg > 0) or nfet (I_seg < 0) | bias | z_i | n_t | threshold, I_seg = n_t I0/32 |
| MA_i | pfet diode | z_i | z_i | | upper-side diode |
| MB_i | nfet diode | z_i | z_i | | lower-side diode |
| MO_i | kind of the side's diode | z_i | iout or t_i | | output copy, s1 = MO_i/diode |
| MD_i, ME_i | turning mirror | t_i | t_i, iout | 4 | only where the direction needs the other kind |

A linear segment has one diode at z_i. On the upper side it is MA_i, which carries max(0, s Iin - I_seg), and on the lower side MB_i, which carries max(0, I_seg - s Iin). A quadratic segment has both, so z_i is a second quadratic cell with I0a = (n_q/32) I0 for Ma = Mb = n_q units. Its upper output copies MA_i, which carries I0a (1 - u/4)^2 with u = (I_seg - s Iin)/I0a. It is zero for u above 4, so the knee sits at s Iin = I_seg - 4 I0a, and it turns linear for u below -4. The lower output is the mirror image through MB_i. Upper flow-in and lower flow-out segments reach iout directly. The other two directions pass through the turning mirror.

Every device is made of the core's unit fingers (pfet 5.06 um, nfet 1.13 um, L = 1.8 um), so I_seg/I0 and s1 are ratios of whole unit counts, and the thresholds and I0a follow I0 over the corners. The rising side's nfets MDR and MR_i are the one exception. They keep the unit's width but take a 3.89 um channel (`length_rise` in the segment file), because at the top of the range their copy error sets most of the Monte Carlo spread, and at a fixed current a copy's error falls with its length and not with its width (`doc/attempts.md`). 3.89 um is twice the unit's finger pitch less the gap between fingers, so their stubs keep to the layout's line grid. Segment devices may have odd counts, and `doc/exp_cell.md` gives how the layout splits them.

A linear segment's diode carries no standing current. In this topology a current drawn from z_i only moves the threshold, and taking a constant back out of iout would need another matched copy. The quadratic type carries I0a in both diodes at its threshold. The loop instead rejects candidates that are slow at mid-range (see below).

## The selection loop

`tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5` reads `design/sky130/core.tcl` and runs the loop once for each variant. The mixed variant may choose either type at each step, and the all-linear and all-quadratic variants have the type forced.

1. Sweep the current design at tt, ss and ff. I0 is read from the bias branch at Iin = 0, and x runs from -3.5 to 5 in steps of 0.02, with iout held at 0.9 V and iref at 0.75 V.
2. Score a design by its smallest contiguous range over the three corners, measured by `rajex::measure::range` against the bound less a 0.1 dB guard band (0.4 dB).
3. Take the worst corner's interval. On each side that does not touch the end of the sweep, look at the point just outside it. A low output (or one at or below zero) gets flow-in candidates, and a high one gets flow-out candidates.
4. Build the coarse grid of each side and type. Thresholds are taken at every third count (linear) or every fourth (quadratic) in a window that starts 0.6 (linear) or 1.0 (quadratic, at the knee) inside the edge and ends 0.1 outside it. s1 takes six values spread in log over the drawable ratios from 1/16 to 4 (output 1 to 16 units over a diode of 1 to 8 units, or over n_q), and n_q is 2, 4 or 8.
5. Refine around the best of each side and type for up to four rounds, one threshold count and one ratio step either way.
6. Reject a candidate whose largest vdd plus vddb current at ff within its ff interval passes 0.9 mA. Also reject one whose pair loads X beyond the segments' share, which is half of the capacitance that gives X a 25 MHz pole at ss, taken from derive's predicted pole and capacitance (1,258 fF). Then run the ac bench at ss on the best candidates in turn and keep the first whose mid-range bandwidth is 22 MHz or more. The ac deck carries a wiring allowance, a capacitor to vss on each inner node: 160 fF on iin, 110 fF on sr, 170 fF on sf, 110 fF on fall, and 75, 125 and 150 fF on z1, z2 and z3 (later segments take the last). These are about 1.2 times the wiring that `signoff run` extracted from the drawn three-segment cell (133, 88, 139, 94, 60, 102 and 124 fF).
7. Stop after -maxseg segments, or when no candidate adds 0.01 dB.

The loop keeps one ngspice session for each group of candidates and each corner. A group is the candidates that share a netlist (type, side, direction and the kind of threshold device). In the session's netlist every device is one kit instance with m set to its unit count, and the candidate's counts are parameters changed with alterparam and reset. Without mismatch this simulates as the finger form does, and the fresh review's sweeps of the chosen design in both forms gave the same ranges at tt, ss and ff to 0.01 dB. The sessions run in a fixed order, at most -jobs at once, each in its own run folder, and every result is kept in the order of its candidate, so the choice does not depend on timing.

The chosen design is then swept again from x = -4 to 8 in steps of 0.01. This uses the netlist that `draw` writes, every finger its own device, and is judged against the 0.5 dB bound itself. These are the ranges that the segment files record.

## Segments chosen

Run: `taskset -c 0,1,2,6,7 tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5 -jobs 5 -o design`, on 2026-12-24 on five cores of this machine (`design/sky130/segments.tcl`).

| # | Type | Side | Direction | I_seg/I0 | s1 | Units (copy, threshold, diode, output) | Starts at x |
|---|---|---|---|---|---|---|---|
| 1 | linear | upper | flow-in | 17/32 | 2/5 | 8, 17, MA 5, MO 2 | 0.93 |
| 2 | quadratic | upper | flow-in | 37/32 | 4/2 | 8, 37, Ma = Mb 2, MO 4 | 1.59 (knee) |

| Step | Candidates | Least range at 0.4 dB | Worst corner | ff supply (mA) | ss bandwidth with the allowance (MHz) |
|---|---|---|---|---|---|
| core | | 16.57 dB | ss | | |
| 1 | 265 | 23.56 dB | ss | 0.326 | 54.8 |
| 2 | 276 | 32.95 dB | ss | 0.552 | 49.3 |
| 3 | 274 | none kept | | | |

At step 3 the five best candidates gave 13.5 to 15.2 MHz at ss with the wiring allowance, under the 22 MHz floor. A third segment moves mid-range onto segment 1 or 2 near its threshold, where the slow node sr (the long MDR and MR_i) and the z nodes set the pole. With unit-length copies the loop kept a third segment (53/32, Ma = Mb 2, MO 8) and reached 40.9 dB at ss, but its Monte Carlo sigma at the 90% input passed the 4% rows on the extracted cell, and `doc/attempts.md` records why and what was tried. Every step widened the upper side, because the lower-side candidates gained less. The core's own lower edge (x = -1.08 at ss) stays the end of the range.

## Ranges of the three variants

Run: the same `segment` run. Ranges against the 0.5 dB bound on the finger-form netlist, as the files record them.

| Corner | mixed | all-linear | all-quadratic |
|---|---|---|---|
| tt | 34.12 dB, x -1.21 to 2.83 | 34.14 dB, x -1.21 to 2.83 | 26.76 dB, x -1.21 to 1.98 |
| ss | 33.45 dB, x -1.08 to 2.88 | 33.82 dB, x -1.08 to 2.93 | 25.97 dB, x -1.08 to 2.02 |
| ff | 34.44 dB, x -1.33 to 2.75 | 34.15 dB, x -1.33 to 2.72 | 27.30 dB, x -1.33 to 1.93 |
| segments | 2 | 3 | 2 |
| ss bandwidth with the allowance | 49.3 MHz | 36.5 MHz | 47.4 MHz |
| guard-banded score | 32.95 dB | 33.40 dB | 25.11 dB |

This time the all-linear variant scores 0.45 dB above the mixed one with the guard band, because the mixed loop's quadratic second segment left no third segment above the bandwidth floor. The all-linear design has 1-unit devices in its second segment (MA 1, MO 1), which the layout cannot split into halves. The variants gate nothing, and the mixed design is the one drawn. The all-quadratic variant stops at two segments, because no third candidate extends its guard-banded range.

![gain error and supply](segment_error.png)

The figure shows the mixed design's gain error and supply current against x at tt, ss and ff, from the sweeps of `segment -check` on the finger-form netlist (run by `make plots`). Segment 1's threshold shows as the kink at x = 0.93, and segment 2's knee near x = 1.6.

| Figure (mixed) | tt | ss | ff |
|---|---|---|---|
| range_db | 34.12 | 33.45 | 34.44 |
| supply within the range (mA) | 0.463 | 0.373 | 0.561 |
| mid-range bandwidth with the allowance (MHz) | | 49.3 | |

The shared pair loads X with 416 fF at ss (gate capacitance of MSP and MSN at Iin = 0), against the segments' share of 1,258 fF.

## Simulations and time

Run: the `segment` run above, 5 ngspice sessions at once on five cores. It made 5,120 simulations in 616 s, of which 2,459 were for the mixed variant, 966 for the all-linear and 1,695 for the all-quadratic. The run before this one, at the earlier rules (unit-length copies and a 25 MHz floor on the bare schematic), took 26.5 min on two cores for 6,703 simulations. A full run on two cores therefore takes longer than the 20 minutes that CI allows for it, and CI runs `segment -check` instead, which sweeps the three committed files again at tt, ss and ff (see below).

The benchmark compares the loop with a plain grid search over the same drawable candidates. It was run once, at the earlier rules named above, and not again for this change. The grid search takes every threshold count in the same windows, every drawable ratio and every n_q, at each step, with the same rules and no refinement. Both ran one after the other in one run, `taskset -c 2-7 tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5 -variant mixed -benchmark 1 -jobs 6` (`make segment-benchmark` with JOBS=6), on 2026-12-23 on six cores of this machine, while the run above used the other two. It wrote build/sky130/segment_benchmark.txt.

| Search | Simulations | Time (s) | Least range at 0.4 dB | Segments kept |
|---|---|---|---|---|
| loop (coarse grid and refinement) | 3,172 | 280 | 40.46 dB | 3 |
| plain grid | 38,335 | 1,675 | 40.46 dB | 3 |
| ratio, loop over grid | 0.083 | 0.167 | | |

The two searches kept the same three segments. The loop needed a twelfth of the grid's simulations. Its share of the time is larger, because each session loads the models once (about 4 s for one session's deck, timed by hand while the loop was built) whether it then runs 20 candidates or 300, and because the ac runs at ss are the same for both.

## Check in CI

`tclsh rajex.tcl segment -check -kit sky130` reads the three segment files and makes the same three sweeps of each netlist. Rajex's range must repeat the recorded one within 0.05 dB. The dc bench (`benches/sky130/dc.sp`), which computes the range in ngspice's control language, must agree with Rajex's range within 0.2 dB, and its supply with Rajex's within 1%. These are the cross-check of the mixed, all-linear and all-quadratic designs.

Run: `taskset -c 7 tclsh rajex.tcl segment -check -kit sky130 -jobs 1` on 2026-12-24, 2 min 49 s on one core. Every row held.

| Variant | Corner | Recorded (dB) | Rajex (dB) | dc bench (dB) | Supply, Rajex and dc bench (mA) |
|---|---|---|---|---|---|
| mixed | tt | 34.115 | 34.115 | 34.115 | 0.4632 |
| mixed | ss | 33.446 | 33.446 | 33.446 | 0.3730 |
| mixed | ff | 34.442 | 34.442 | 34.442 | 0.5611 |
| all-linear | tt | 34.137 | 34.137 | 34.137 | 0.5219 |
| all-linear | ss | 33.819 | 33.819 | 33.819 | 0.4277 |
| all-linear | ff | 34.153 | 34.153 | 34.153 | 0.6222 |
| all-quadratic | tt | 26.760 | 26.760 | 26.760 | 0.3320 |
| all-quadratic | ss | 25.974 | 25.974 | 25.974 | 0.2661 |
| all-quadratic | ff | 27.302 | 27.302 | 27.302 | 0.4072 |

Both measurements read the same sweep points, so they agree to every printed digit.

## Known weaknesses

- The ranges in the segment files are for the finger-form netlist with nominal models. The extracted cell's figures are in `doc/exp_cell.md`.
- The wiring allowance was taken from the extraction of the three-segment cell, and the floor is set against it, so a layout with longer z or sr wiring would need the allowance renewed.
- A third segment is refused for bandwidth. With the long rising copies the node sr is about three times slower, and every candidate that moves mid-range onto a segment threshold falls under the floor.
- The guard band of 0.1 dB leaves little margin inside the interval. The review of the earlier design saw about one mismatch sample in five split its range under 30 dB (S3). No row judges the range under mismatch.
- The design review's D5 asked for a pole of at least 40 MHz on each segment path at ss. Only the whole cell's ac bench is checked.
- The lower side was never extended, so the lower end of the range is the core's. The driver cannot yet source current for x below zero (E10).
- `segment -mismatch` runs the finger form in ngspice's default mode, while `signoff run` runs the extracted netlist with ngbehavior=hsa. One seed draws a different sample in each, and the extracted netlist spreads more than the finger form (`doc/attempts.md`), so the finger-form sigma is a lower estimate.
