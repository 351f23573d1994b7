# quad_cell after extraction

quad_cell holds the quadratic cell (M1 and M2 on node x), the bias branch (M3 and M4) and the two copies that feed exp_cell's output (M5 from M1, M6 from M2). Its devices, pins and layout are described in `doc/design.md`, and its sizes come from the `derive` run in `doc/derive.md` (L = 1.8 um, M1 and M2 14 units, M3 and M4 32, M5 4, M6 2).

## The bench

`draw` writes the bench from the design file (`benches/sky130/quad_cell.sp`). `signoff run` runs it on the extracted cell with wiring resistance and capacitance at tt, ss and ff, and the three mismatch rows with 100 samples at each corner. The bench feeds vdd and vddb from separate sources, so I0 is the vddb current at Iin = 0. The input current is drawn out of x, and irise and ifall are held at VDD/2. Every figure is computed in ngspice's control language, and the deck prints nothing unless all of its 14 analyses finished.

| Figure | Meaning |
|---|---|
| i0_ua, i0c_ua | bias branch current, and core stack current at Iin = 0 |
| rise_N, fall_N | I_rise/I0c and I_fall/I0c at x = -1, -0.5, 0, 0.5, 1 and 1.4 (N = 1 to 6) |
| rise_dev_N | I_rise/I0c less (1 + u/4)^2, in % of I0c, u = Iin/I0c |
| copy_rise_pct, copy_fall_pct | error of M5 against (n5/n1) I_rise, and of M6 against (n6/n2) I_fall, at x = 0 |
| replica_pct | error of I0c against (n1/n3) I0 at x = 0, the core-to-replica difference |
| drain_rise_pct, drain_fall_pct | change of each copy's ratio between its drain at V(x) and at VDD/2, at x = 0 |
| drain_rise_out_pct, drain_fall_out_pct | largest share of the output that this change moves, over the six points |
| x_pole_mhz | first -3 dB point of abs(V(x)) against its 1 kHz value, at Iin = 0 |

By KCL, I_rise - I_fall = Iin, and the two square laws also differ by exactly u. The falling branch's deviation therefore equals the rising one's at every point, and only one is shown.

## Measured and predicted

Measured: `signoff run signoff/exp_sky130.toml` on 2026-12-23 on the extracted cell (368.4 fF of wiring in all, area 2,208 um2), from the bench's run logs and `build/signoff/exp_sky130/spec/values.csv`. Predicted: the `derive` run of `doc/derive.md`, on the schematic in the finger form, with 200 fF of wiring added to X.

| Figure | tt derive | tt measured | ss derive | ss measured | ff derive | ff measured |
|---|---|---|---|---|---|---|
| I0 (uA) | 39.97 | 39.70 | 31.45 | 31.28 | 50.14 | 49.72 |
| I0c (uA) | 17.49 | 17.38 | 13.76 | 13.70 | 21.94 | 21.78 |
| X pole (MHz) | 82.8 | 93.2 | 69.8 | 78.8 | 96.9 | 108.7 |
| Sigma of M5/M1 (%) | 1.43 | 1.70 | 1.51 | 1.79 | 1.35 | 1.60 |
| Sigma of M6/M2 (%) | 2.99 | 2.99 | 3.19 | 3.18 | 2.80 | 2.81 |
| Sigma of the replica (%) | 0.75 | 0.71 | 0.79 | 0.75 | 0.70 | 0.67 |

The currents agree within 1%. The measured X pole is about 12% above the prediction, so the extraction added less to X than derive's 200 fF allowance. The sigmas of M6 and of the replica agree within 6%. The sigma of M5 is 18% above derive's prediction at every corner, about 2.5 times the standard error of a 100-sample sigma (7%). derive's and sign-off's runs draw different samples, and we have not traced the difference.

The project rows hold the core's share of X's budget and of the Monte Carlo rows:

| Row | Limit | Worst measured |
|---|---|---|
| quad_x_pole_mhz | at least 50 MHz | 78.8 MHz at ss |
| quad_sigma_copy_rise_pct | at most 2% | 1.79% at ss |
| quad_sigma_copy_fall_pct | at most 4% | 3.18% at ss |
| quad_sigma_replica_pct | at most 1.5% | 0.75% at ss |
| quad_drain_rise_out_pct | at most 1% | 0.58% at ff |
| quad_drain_fall_out_pct | at most 1% | 0.21% at ss |

M6 now has 2 units, so its sigma is about sqrt(7) times that of the earlier 14-unit copy. It carries a falling term of about 4% of the output, so its share of the output's sigma is about 0.13%.

The mismatch rows first ran with 30 samples. That run gave 2.03% for M5 at ss, over its 2% limit, where derive had predicted 1.72% with 100 samples. A 30-sample sigma has a standard error of about 13%, so the rows now take 100 samples, as derive does, and the limits are unchanged. That run gave 1.77%, and the current one gives 1.79%. M5's margin is 10%, and its sigma follows from M1's gate area, which the X pole limits (see `doc/design_review.rst`, D4).

## Copies and their drain voltages

At x = 0 the copies' own errors with their drains at VDD/2 are -0.47% for M5 and +1.76% for M6 at tt. Most of it is the drain voltage. Moving each drain from V(x) to VDD/2 changes M5's ratio by -0.42% and M6's by +1.70% at tt (-0.41% and +1.75% at ss, -0.42% and +1.65% at ff). The pfet diode sits at about 1.1 V of source-drain voltage and its copy at 0.9 V, while the nfet diode sits at about 0.7 V and its copy at 0.9 V.

M5 carries about 0.96 of the output and the falling branch about 0.04, so the largest share of the output that a drain error moves is 0.58% for M5 (ff) and 0.21% for M6 (ss). Both stay under the plan's 1% rule, so no cascode was added. The plan's R1 case (4.7 to 22.7 dB at x = 0) came from the subtractive forms, which multiply these errors.

## Square law

The deviation of I_rise/I0c from (1 + u/4)^2, in % of I0c (k = 2.29, so u = 2.29 x):

| x | u | tt | ss | ff |
|---|---|---|---|---|
| -1 | -2.29 | +8.56 | +9.87 | +7.36 |
| -0.5 | -1.14 | +2.56 | +3.16 | +2.02 |
| 0 | 0 | 0 | 0 | 0 |
| 0.5 | 1.14 | +3.28 | +3.50 | +3.02 |
| 1 | 2.29 | +9.19 | +10.01 | +8.34 |
| 1.4 | 3.20 | +11.69 | +12.76 | +10.61 |

Both diodes carry more than square law as either one nears cut-off, because they enter moderate and weak inversion, and most at ss, where V0 is least. This is why derive trims k and the weights by simulation instead of taking the square law's 2 sqrt(2), 0.302 and 0.052.

## Not measured here

quad_cell has no output sum, so its range is measured on exp_cell (`doc/exp_cell.md`). The crossing runs of this bench at -40 C, 125 C and 1.71 V are in `doc/crossings.md`.
