# Monte Carlo study of exp_cell

The `mc` study measures how mismatch spreads the output of the extracted exp_cell. Every sample is the dc bench's sweep of the RC-extracted cell with the kit's mismatch models, and the study reports the relative error at the five mc inputs, the worst sample, and how often a sample keeps the 30 dB range. The sign-off's mc rows judge the sigma on 30 fixed samples a corner. The study runs more samples, takes each sample's range, and splits the sigma into the devices that cause it.

## How a sample is run

| Item | Value |
|---|---|
| Netlist | `build/sky130/extracted/exp_cell.spice`, which `make extract` copies from `signoff extract signoff/exp_sky130.toml exp_cell`, the extraction that `signoff run` simulates. It holds 319 devices (the schematic's 291 fingers and 28 dummies), 17,527 wiring resistors and 236 wiring capacitors. |
| Models | `.lib sky130.lib.spice tt_mm`, `ss_mm` or `ff_mm`, under the kit's own `spinit` (ngbehavior=hsa), at 27 C and 1.8 V |
| Seeds | sample k has `.option seed=S+k-1` at every corner |
| Inputs | x = -0.80832, 0.00024, 0.8088, 1.61736 and 2.42592, at 10 to 90% of the tt range of the segments file |
| Sweep | the dc bench's, x = Iin/I0 from -4 to 8 in steps of 0.04 and in steps of 0.01 where the error crosses the bound, comes within 0.1 dB of it or holds an input, I0 read from the sample's bias branch at Iin = 0. The studies reported here were run with steps of 0.01 throughout, and `doc/ci.md` compares the two. |

The relative error at an input is Iout/((I0/8) exp(x)) - 1, interpolated linearly in x between the two sweep points on each side. The sample's range is taken within 0.5 dB of (I0/8) exp(x), as the dc bench takes it. Rajex's Tcl measures it from the sweep, and the deck also takes it in ngspice's control language. The study stops where the two differ by more than 0.2 dB. The range yield is the share of samples whose range is at least 30 dB. The 5th percentile is interpolated linearly between the sorted ranges, at rank 0.05 (n - 1) from the least.

Before it simulates, the study reads the netlist, checks that every device matches a device of the design file by model, gate, drain and source nets, width and length, and copies it into the run folder. Every deck reads that copy, so a new extraction during a study changes no sample. The report gives the netlist's MD5.

A seed gives the same mismatch draws at every corner and whatever `-jobs` is, because each sample is its own ngspice run. It also gives exactly the sample that signoff's mismatch run gives for that sample number. Under ngbehavior=hsa, `.option seed=N` draws other values than in ngspice's default mode, so the kit's own init file is used to keep the two alike. The test crosscheck-signoff in `tests/mc_sim.test` takes the four samples at ss of the study's short form (`make mc-check`, which CI runs before the tests) and signoff's mc bench on the same samples, and holds every relative error to signoff's within 0.01%.

### Contributors

With `-contributors C` the study runs the mc bench (operating points at the five inputs) once for each group of devices and sample at corner C. Every device outside the group gets `mult=1e12`. The kit's nfet_01v8 and pfet_01v8 models use mult only to divide the device's mismatch draw by sqrt(l w mult), and every device still draws in the same order, so the group keeps the draws that it has in the whole sample. A run with every device drawn gives the group "every", which must repeat the study's sigma. Devices are assigned to groups by matching the extracted devices to the design's as above.

| Group | Devices |
|---|---|
| core | M1, M2, M5 |
| falling | M6, M11, M7 |
| bias | M3, M4, M8 |
| pair | MSP, MSN |
| rising_copies | MDR, MR1, MR2 |
| falling_copies | MDF, MF1, MF2 |
| thresholds | MT1, MT2 |
| segment_outputs | MA1, MA2, MB2, MO1, MO2 |

### Run time

ngspice's HSPICE mode solves a full operating point at every point of a dc sweep, where its default mode starts from the point before (15 Newton iterations a point against 2.3, in a run of 101 points). One sample's sweep of the extracted cell took 196 s alone and about 4 minutes with eight at once (29 s in the default mode). Run A took 3 hours 24 minutes on three cores and run B 3 hours 9 minutes on five, side by side on eight cores, and for 83 minutes of that time beside a CI run.

## Runs

Both runs were made at commit 5fa7e10 on the same extracted netlist (MD5 6d929042c12943ac4106891786fddb26, extracted from the layout of the committed design). Their reports and samples are in runs/mc-sky130-11/ and runs/mc-sky130-1000/, which are not committed. The later changes to `lib/mc.tcl` (the netlist check and copy, the folder claim and the report's wording) change no figure.

| Run | Command | Samples |
|---|---|---|
| A | `tclsh rajex.tcl mc -kit sky130 -runs 40 -seed 11 -contributors ss -jobs 3` (`make mc` with JOBS=3) | 40 a corner at tt, ss and ff, seeds 11 to 50, and the contributors at ss |
| B | `tclsh rajex.tcl mc -kit sky130 -runs 200 -seed 1000 -corner ss -jobs 5` | 200 at ss, seeds 1000 to 1199 |

The sign-off column gives the mc rows of the `signoff run` in `doc/exp_cell.md` (30 samples at ss, seeds 1 to 30, the same extraction).

## Relative error

Mean / sigma (%) of the relative error at each input.

| Input | x | tt (A) | ss (A) | ff (A) | ss (B) | ss, sign-off rows |
|---|---|---|---|---|---|---|
| 1 | -0.80832 | -2.06 / 1.83 | +0.42 / 1.92 | -4.31 / 1.74 | +0.41 / 1.92 | 1.74 |
| 2 | 0.00024 | +3.48 / 1.58 | +3.45 / 1.67 | +3.52 / 1.49 | +3.63 / 1.67 | 1.55 |
| 3 | 0.8088 | -1.50 / 1.15 | -1.14 / 1.25 | -1.85 / 1.06 | -0.95 / 1.27 | 1.20 |
| 4 | 1.61736 | +1.16 / 1.11 | +1.79 / 1.22 | +0.54 / 1.00 | +1.77 / 1.46 | 1.17 |
| 5 | 2.42592 | +1.19 / 1.54 | +2.05 / 1.72 | +0.07 / 1.36 | +1.73 / 2.41 | 1.65 |

Every sigma lies well inside the 4% rows. The largest is 2.41% at the 90% input at ss over run B's 200 samples, where run A's 40 give 1.72% and the sign-off's 30 give 1.65%. The spread there has long tails (samples at +9.6% and -5.6%, `mc_relerr_200.png`), so 30 or 40 samples understate it. At the other inputs the three sample sets agree within 25%. The mean error is not zero. At x = 0 it is +3.5% (+0.30 dB) at every corner, as on the nominal cell, and at the low input it moves with the corner from +0.4% at ss to -4.3% at ff.

## Range yield

| Run | Corner | Yield | Least (dB) | 5th percentile (dB) | Mean (dB) | At a sweep end | Largest gap to the deck (dB) |
|---|---|---|---|---|---|---|---|
| A | tt | 87.5% (35 of 40) | 10.95 | 20.40 | 32.40 | 0 | 0.0000 |
| A | ss | 85.0% (34 of 40) | 10.89 | 12.23 | 31.01 | 0 | 0.0000 |
| A | ff | 80.0% (32 of 40) | 10.89 | 18.64 | 31.16 | 0 | 0.0000 |
| B | ss | 72.0% (144 of 200) | 8.28 | 11.98 | 29.02 | 0 | 0.0000 |

Between an eighth and more than a quarter of the samples lose the 30 dB range. A sample that misses seldom loses a little. In 17 of run A's 19 misses and 54 of run B's 56 the in-bound interval breaks in two and the longer part keeps less than 22 dB. The other four keep 25.7 to 29.98 dB. The nominal gain error peaks within about 0.1 dB of the 0.5 dB bound (design review S3 and V3), and a sigma of 1.2 to 2.4% moves the output by 0.1 to 0.2 dB, so a peak crosses the bound. No range touched an end of the sweep, and the deck's own range agreed with the study's to 0.0001 dB in every sample.

## Worst sample

| Run | Corner | Sample | Seed | Worst relative error (%) | At input | Range (dB) |
|---|---|---|---|---|---|---|
| A | tt | 27 | 37 | 10.386 | 2 | 10.95 |
| A | ss | 27 | 37 | 10.753 | 2 | 10.89 |
| A | ff | 27 | 37 | 10.036 | 2 | 10.89 |
| B | ss | 173 | 1172 | 9.623 | 5 | 9.04 |

Sample 27 of run A (seed 37) is the worst at every corner, at x = 0, and run B's worst lies at the 90% input. The project's row mc_relerr_worst_pct holds every sample to 15%, and the largest here is 10.75%.

## Contributors at ss

Sigma (%) of the relative error with the mismatch of one group at a time (run A, 40 samples at ss).

| Group | Devices | x = -0.80832 | x = 0.00024 | x = 0.8088 | x = 1.61736 | x = 2.42592 |
|---|---|---|---|---|---|---|
| core | M1, M2, M5 | 1.462 | 1.514 | 1.211 | 0.951 | 0.969 |
| falling | M6, M11, M7 | 0.698 | 0.166 | 0.032 | 0.006 | 0.001 |
| bias | M3, M4, M8 | 0.788 | 0.470 | 0.157 | 0.237 | 0.770 |
| pair | MSP, MSN | 0.001 | 0.001 | 0.007 | 0.462 | 1.024 |
| rising_copies | MDR, MR* | 0.000 | 0.001 | 0.006 | 0.337 | 0.748 |
| falling_copies | MDF, MF* | 0.001 | 0.001 | 0.003 | 0.052 | 0.033 |
| thresholds | MT* | 0.001 | 0.001 | 0.008 | 0.295 | 0.668 |
| segment_outputs | MA*, MB*, MO* | 0.000 | 0.002 | 0.012 | 0.370 | 0.568 |
| root sum of squares |  | 1.802 | 1.594 | 1.221 | 1.230 | 1.977 |
| every | every device | 1.923 | 1.665 | 1.250 | 1.221 | 1.724 |

The row every repeats the study's sigma from the sweeps to the third digit. Added in quadrature, the groups come within 6% of it at the first four inputs. At the 90% input they give 1.98% against 1.72%, so there the groups' errors partly cancel. Below the segments' thresholds (the first three inputs) the core (M1, M2 and M5) sets the spread, with the bias branch and the falling path next. At the first input, the worst of run A, the core gives 1.46%, the bias branch 0.79% and the falling path 0.70%. At the 90% input, the worst of run B, the shared pair gives 1.02%, the core 0.97%, the bias branch 0.77%, the rising copies 0.75% and the thresholds 0.67%. No one group dominates there, so a lower sigma would need more area in several places.

## Histograms

![Relative error, run A](mc_relerr_40.png)

![Relative error, run B](mc_relerr_200.png)

The pictures are copies of the runs' relerr_hist.png, which the `mc` command writes with gnuplot in bins of 0.5%.

## Findings

- The five sigma rows hold with room at every corner. The 90% input at ss reads 2.41% over 200 samples, and this is the figure to watch when the segments change.
- The range yield is the cell's weakness: 72% at ss over 200 samples, 80 to 87.5% at the three corners over 40. The sign-off judges the range on the nominal cell only, so it passes. The design review records this as M2, with the fixes proposed. `doc/attempts.md` says that none was tried here.
- The kit's corner files include `all.spice` by a relative name, and ngspice took a file of that name beside the study's netlist in place of the kit's (design review M1). The study names no file `all.spice` and refuses a netlist that lies beside one.
