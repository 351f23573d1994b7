# Plug-in segments

The Taylor core of exp_cell stays within 0.5 dB of (I0/8) exp(x) over about 17 dB at the worst corner (`doc/exp_cell.md`). Plug-in segments extend that range as in "Design of a range-segmented CMOS current-mode exponential circuit" (Section 3). Each segment adds a correction current where the core leaves the bound, and `segment` chooses them one at a time by simulating real copies and mirrors at tt, ss and ff. The segmented design is the cell exp_seg. It has a schematic and Rajex's netlist, which netgen matches, but no layout yet.

## Circuit

All segments share one scaled pair on X. MSP (pfet, gate X) sources s_p I_rise into the nfet diode MDR, and MSN (nfet, gate X) sinks s_p I_fall from the pfet diode MDF, with s_p = 8/14 of M1 and M2. Segment i copies both diodes into its own node z_i, where they meet a threshold copied from the bias branch. The current I_seg - s Iin therefore flows into z_i, with s = 8/14.

| Device | Kind | Gate | Drain | Units | Role |
|---|---|---|---|---|---|
| MSP | pfet | X | sr | 8 | copies I_rise, on X |
| MSN | nfet | X | sf | 8 | copies I_fall, on X |
| MDR | nfet diode | sr | sr | 8 | carries s_p I_rise |
| MDF | pfet diode | sf | sf | 8 | carries s_p I_fall |
| MR_i | nfet | sr | z_i | 8 | sinks s I_rise |
| MF_i | pfet | sf | z_i | 8 | sources s I_fall |
| MT_i | pfet (I_seg > 0) or nfet (I_seg < 0) | bias | z_i | n_t | threshold, I_seg = n_t I0/32 |
| MA_i | pfet diode | z_i | z_i | | upper-side diode |
| MB_i | nfet diode | z_i | z_i | | lower-side diode |
| MO_i | kind of the side's diode | z_i | iout or t_i | | output copy, s1 = MO_i/diode |
| MD_i, ME_i | turning mirror | t_i | t_i, iout | 4 | only where the direction needs the other kind |

A linear segment has one diode at z_i. On the upper side it is MA_i, which carries max(0, s Iin - I_seg), and on the lower side MB_i, which carries max(0, I_seg - s Iin). A quadratic segment has both, so z_i is a second quadratic cell with I0a = (n_q/32) I0 for Ma = Mb = n_q units. Its upper output copies MA_i, which carries I0a (1 - u/4)^2 with u = (I_seg - s Iin)/I0a. It is zero for u above 4, so the knee sits at s Iin = I_seg - 4 I0a, and it turns linear for u below -4. The lower output is the mirror image through MB_i. Upper flow-in and lower flow-out segments reach iout directly. The other two directions pass through the turning mirror.

Every device is made of the core's unit fingers (pfet 5.06 um, nfet 1.13 um, L = 1.8 um), so I_seg/I0 and s1 are ratios of whole unit counts, and the thresholds and I0a follow I0 over the corners. Segment devices may have odd counts. How they are split for the layout is left to the next part.

A linear segment's diode carries no standing current. In this topology a current drawn from z_i only moves the threshold, and taking a constant back out of iout would need another matched copy. The quadratic type carries I0a in both diodes at its threshold. The loop instead rejects candidates that are slow at mid-range (see below).

## The selection loop

`tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5` reads `design/sky130/core.tcl` and runs the loop once for each variant. The mixed variant may choose either type at each step, and the all-linear and all-quadratic variants have the type forced.

1. Sweep the current design at tt, ss and ff. I0 is read from the bias branch at Iin = 0, and x runs from -3.5 to 5 in steps of 0.02, with iout held at 0.9 V and iref at 0.75 V.
2. Score a design by its smallest contiguous range over the three corners, measured by `rajex::measure::range` against the bound less a 0.1 dB guard band (0.4 dB).
3. Take the worst corner's interval. On each side that does not touch the end of the sweep, look at the point just outside it. A low output (or one at or below zero) gets flow-in candidates, and a high one gets flow-out candidates.
4. Build the coarse grid of each side and type. Thresholds are taken at every third count (linear) or every fourth (quadratic) in a window that starts 0.6 (linear) or 1.0 (quadratic, at the knee) inside the edge and ends 0.1 outside it. s1 takes six values spread in log over the drawable ratios from 1/16 to 4 (output 1 to 16 units over a diode of 1 to 8 units, or over n_q), and n_q is 2, 4 or 8.
5. Refine around the best of each side and type for up to four rounds, one threshold count and one ratio step either way.
6. Reject a candidate whose largest vdd plus vddb current at ff within its ff interval passes 0.9 mA. Also reject one whose pair loads X beyond the segments' share, which is half of the capacitance that gives X a 25 MHz pole at ss, taken from derive's predicted pole and capacitance (1,258 fF). Then run the ac bench at ss on the best candidates in turn and keep the first whose mid-range bandwidth is 25 MHz or more.
7. Stop after -maxseg segments, or when no candidate adds 0.01 dB.

The loop keeps one ngspice session for each group of candidates and each corner. A group is the candidates that share a netlist (type, side, direction and the kind of threshold device). In the session's netlist every device is one kit instance with m set to its unit count, and the candidate's counts are parameters changed with alterparam and reset. Without mismatch this simulates as the finger form does, and the fresh review's sweeps of the chosen design in both forms gave the same ranges at tt, ss and ff to 0.01 dB. The sessions run in a fixed order, at most -jobs at once, each in its own run folder, and every result is kept in the order of its candidate, so the choice does not depend on timing.

The chosen design is then swept again as the dc bench sweeps it (x from -4 to 8 in steps of 0.01). This uses the netlist that `draw` writes, every finger its own device, and is judged against the 0.5 dB bound itself. These are the ranges that the segment files record.

## Segments chosen

Run: `taskset -c 0,1 tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5 -jobs 2 -o design`, on 2026-12-23 on two cores of this machine (`design/sky130/segments.tcl`).

| # | Type | Side | Direction | I_seg/I0 | s1 | Units (copy, threshold, diode, output) | Starts at x |
|---|---|---|---|---|---|---|---|
| 1 | linear | upper | flow-in | 17/32 | 2/5 | 8, 17, MA 5, MO 2 | 0.93 |
| 2 | quadratic | upper | flow-in | 37/32 | 4/2 | 8, 37, Ma = Mb 2, MO 4 | 1.59 (knee) |
| 3 | quadratic | upper | flow-in | 53/32 | 8/2 | 8, 53, Ma = Mb 2, MO 8 | 2.46 (knee) |

| Step | Candidates | Least range at 0.4 dB | Worst corner | ff supply (mA) | ss bandwidth (MHz) |
|---|---|---|---|---|---|
| core | | 16.57 dB | ss | | |
| 1 | 265 | 23.54 dB | ss | 0.326 | 63.6 |
| 2 | 279 | 32.94 dB | ss | 0.567 | 43.9 |
| 3 | 266 | 40.46 dB | ss | 0.868 | 27.2 |
| 4 | 245 | none kept | | | |

At step 4, 62 candidates would have extended the range, but each drew more than 0.9 mA at ff, so the supply ceiling ends the range near x = 3.6 at ff. Every step widened the upper side, because the lower-side candidates gained less. The core's own lower edge (x = -1.08 at ss) stays the end of the range.

## Ranges of the three variants

Run: the same `segment` run. Ranges against the 0.5 dB bound on the finger-form netlist, as the files record them.

| Corner | mixed | all-linear | all-quadratic |
|---|---|---|---|
| tt | 41.48 dB, x -1.21 to 3.68 | 32.56 dB, x -1.21 to 2.65 | 38.61 dB, x -1.21 to 3.35 |
| ss | 40.93 dB, x -1.08 to 3.75 | 31.51 dB, x -1.08 to 2.66 | 38.02 dB, x -1.08 to 3.41 |
| ff | 41.63 dB, x -1.33 to 3.58 | 33.46 dB, x -1.33 to 2.64 | 38.85 dB, x -1.33 to 3.26 |
| segments | 3 | 2 | 5 |
| ss bandwidth | 27.2 MHz | 63.1 MHz | 26.5 MHz |
| guard-banded score | 40.46 dB | 31.06 dB | 25.64 dB |

The all-linear variant stopped at step 3 because the five best candidates had mid-range bandwidths of 19.5 to 21.1 MHz at ss, under the 25 MHz floor. This is the slow rectifier of the design review's P2. The all-quadratic variant scores only 25.64 dB with the guard band, although it holds 38.02 dB against the bound itself. From its third step the interval at ss splits at 0.4 dB while tt holds 37.9 dB, so scoring at tt alone would have misled it. With Ma and Mb at the smallest count (2 units) its segments have narrow knees. Like the paper's Table 6, the mixed design beats both forced variants.

![gain error and supply](segment_error.png)

The figure shows the mixed design's gain error and supply current against x at tt, ss and ff, from the sweeps of `segment -check` on the finger-form netlist (run by `make plots`). The supply at ff rises to 0.882 mA at the top of the ff interval (x = 3.58). At tt it reaches 0.736 mA and at ss 0.598 mA, all within the 1 mA row.

| Figure (mixed) | tt | ss | ff |
|---|---|---|---|
| range_db | 41.48 | 40.93 | 41.63 |
| supply within the range (mA) | 0.736 | 0.598 | 0.882 |
| mid-range bandwidth (MHz) | | 27.2 | |

The shared pair loads X with 416 fF at ss (gate capacitance of MSP and MSN at Iin = 0), against the segments' share of 1,258 fF.

## Simulations and time

Run: the `segment` run above, 2 ngspice sessions at once on two cores. It made 6,703 simulations in 1,587 s (26.5 min), of which 3,176 were for the mixed variant, 698 for the all-linear and 2,829 for the all-quadratic. A full run therefore takes longer than the 20 minutes on 2 cores that CI allows for it. CI runs `segment -check` instead, which sweeps the three committed files again at tt, ss and ff in about 3 minutes on 2 cores (see below).

The benchmark compares the loop with a plain grid search over the same drawable candidates. The grid search takes every threshold count in the same windows, every drawable ratio and every n_q, at each step, with the same rules and no refinement. Both ran one after the other in one run, `taskset -c 2-7 tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5 -variant mixed -benchmark 1 -jobs 6` (`make segment-benchmark` with JOBS=6), on 2026-12-23 on six cores of this machine, while the run above used the other two. It wrote build/sky130/segment_benchmark.txt.

| Search | Simulations | Time (s) | Least range at 0.4 dB | Segments kept |
|---|---|---|---|---|
| loop (coarse grid and refinement) | 3,172 | 280 | 40.46 dB | 3 |
| plain grid | 38,335 | 1,675 | 40.46 dB | 3 |
| ratio, loop over grid | 0.083 | 0.167 | | |

The two searches kept the same three segments. The loop needed a twelfth of the grid's simulations. Its share of the time is larger, because each session loads the models once (about 4 s for one session's deck, timed by hand while the loop was built) whether it then runs 20 candidates or 300, and because the ac runs at ss are the same for both.

## Check in CI

`tclsh rajex.tcl segment -check -kit sky130` reads the three segment files and makes the same three sweeps of each netlist. Rajex's range must repeat the recorded one within 0.05 dB. The dc bench (`benches/sky130/seg_dc.sp`, the dc bench with exp_seg in place of exp_cell), which computes the range in ngspice's control language, must agree with Rajex's range within 0.2 dB, and its supply with Rajex's within 1%. These are the cross-check of the mixed, all-linear and all-quadratic designs.

Run: `taskset -c 0,1 tclsh rajex.tcl segment -check -kit sky130 -jobs 2` on 2026-12-23, 2 min 28 s on two cores. Every row held.

| Variant | Corner | Recorded (dB) | Rajex (dB) | dc bench (dB) | Supply, Rajex and dc bench (mA) |
|---|---|---|---|---|---|
| mixed | tt | 41.481 | 41.481 | 41.481 | 0.7359 |
| mixed | ss | 40.931 | 40.931 | 40.931 | 0.5982 |
| mixed | ff | 41.625 | 41.625 | 41.625 | 0.8824 |
| all-linear | tt | 32.559 | 32.559 | 32.559 | 0.4328 |
| all-linear | ss | 31.506 | 31.506 | 31.506 | 0.3425 |
| all-linear | ff | 33.461 | 33.461 | 33.461 | 0.5379 |
| all-quadratic | tt | 38.613 | 38.613 | 38.613 | 0.8046 |
| all-quadratic | ss | 38.016 | 38.016 | 38.016 | 0.6508 |
| all-quadratic | ff | 38.851 | 38.851 | 38.851 | 0.9748 |

Both measurements read the same sweep points, so they agree to every printed digit. The all-quadratic design draws 0.975 mA at ff within its range against the 0.9 mA ceiling that the loop applied within its guard-banded interval. That interval was narrower, and the full bound's interval at ff reaches higher x.

## Known weaknesses

- The ranges are for the schematic with nominal models. The layout of exp_seg, and so the extracted figures, are not built yet, and the range row of the signed-off cell (exp_cell) stays pending.
- The 25 MHz floor is checked on the schematic, and the mid-range of the mixed design sits 0.4 in x above segment 1's threshold (27.2 MHz). The fresh review of the segments (S2 in `doc/design_review.rst`) found 24.6 MHz with 50 fF on every inner node and 12.2 MHz if mid-range moved to x = 1.0.
- The guard band of 0.1 dB leaves 0.12 to 0.15 dB of margin inside the interval. In the review's mismatch sweeps about one sample in five split its range under 30 dB (S3).
- The design review's D5 asked for a pole of at least 40 MHz on each segment path at ss. Only the whole cell's ac bench is checked.
- The lower side was never extended, so the lower end of the range is the core's. The driver cannot yet source current for x below zero (E10).
