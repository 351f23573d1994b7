# derive on SKY130

These figures come from one run of `tclsh rajex.tcl derive -kit sky130 -vdd 1.8 -i0 40u -o design`, which wrote `design/sky130/core.tcl`. CI repeats the run into build/ and `signoff run` compares the two files. The run took 6 min 21 s on this machine with two ngspice runs at a time.

Every simulation in derive writes each finger as a device of its own, as Magic extracts the drawn cell. The kit picks its model bin from each device's W and L and draws mismatch for each device, so a single instance with the total width gave another bin and a lower mismatch than the extracted cell. Finger widths within half a grid step of a bin edge (0.42, 0.55, 1, 3, 5 and 7 um) are moved one step above it, and the lengths tried avoid the edges at 1, 2, 4 and 8 um.

## Channel length

For each length, derive settles the bias widths at tt for I0 = 40 uA with K_p = K_n and draws the unit counts. It then predicts the X pole at ss from the operating point at Iin = 0 (gm + gds of M1 and M2 over the gate capacitance of M1, M2, M5 and M6, less the diodes' own gate-drain charge, plus their drain junctions) with 200 fF of wiring added. Two extracted layouts of quad_cell added 130 and 190 fF to X, so the allowance is on the safe side.

X must keep its pole at ss at or above 25 MHz once the segments' shared pair is on it, the figure from which the segment loop takes the pair's share of X. The core may take half of X's capacitance, so its own pole must reach 50 MHz, and derive asks for 5% more. Among the lengths that meet this and avoid the nfet bin with L from 4 to 8 um at a finger of 7 um or more, derive takes the one with the least sigma of the output at x = 0 (30 samples of the whole cell with the tt_mm models).

| L (um) | X pole at ss (MHz) | Output sigma at x = 0, tt (%) | State |
|---|---|---|---|
| 1.2 | 94.0 | 2.03 | kept |
| 1.5 | 72.3 | 1.31 | kept |
| 1.8 | 55.9 | 1.06 | chosen |
| 2.2 | 39.9 | | slow |
| 2.6 | 30.5 | | slow |
| 3.0 to 6.0 | 23.7 to 6.4 | | slow |

The plan's "about 1,100 um2 of gate on X for 20 MHz" was reckoned with 0.92 mS on X at ss. The positive core's stack carries I0/k, and its conductance on X is about 0.31 mS at ss, so the same bandwidth allows far less gate. derive works from the simulated conductance, not from a fixed area.

## K_p/K_n, k and the branch weights

At the chosen length derive tries K_p/K_n of 0.8, 1, 1.25, 1.6 and 2. Each ratio's widths come from the K_p = K_n fits, and a ratio whose X pole at ss falls under 52.5 MHz is dropped. The others are swept at tt, ss and ff with the copies held at VDD/2. For each ratio, derive searches the bias half count c (so k = c/a from 2 to 4), M5's half count within one of the square law's value for that k, a falling weight that whole units can draw, and a constant of whole bias units up to a quarter of I0/8. It scores each choice by its least range over the three corners (0.5 dB bound, longest contiguous interval).

The falling weight is drawn in two steps. M6 takes n6 of M2's 14 units and feeds the pfet diode M11 of n11 units, which M7 of n7 units mirrors into the output, so the weight is (n6/14)(n7/n11). Every count is even, so that each device has one half on each side of its array. The search takes n7 = 2, n6 up to 14 and n11 up to 32, which gives weights from 1/112 to 0.15. Where two drawings give one weight, the one with more M6 units is kept.

| K_p/K_n | X pole at ss (MHz) | Least range (dB) | State |
|---|---|---|---|
| 0.8 | 59.0 | 17.29 | chosen |
| 1.0 | 56.0 | 16.54 | kept |
| 1.25 | 52.3 | | slow |
| 1.6 | 48.2 | | slow |
| 2.0 | 44.0 | | slow |

The search gave k = 32/14 = 2.29, below the square law's 2 sqrt(2). At that k the square law would need a negative constant (1 - 8/k^2 = -0.53 of I0/8), which the positive core cannot draw. The real devices leave square law near both ends of the core's range, and the trimmed weights need no constant at all. The one constant tried, a pair of bias units, would be 8/c = 0.25 of I0/8 and scored lower. The widths of the chosen ratio were then scaled together until the bias branch carried I0 at tt within 0.5%.

An earlier run allowed only falling weights p/q with p of 1 or 2 and q up to 60. Its least weight was 1/60, and it chose k = 34/14 with a weight of 1/57 for 15.40 dB at ss. That weight needed a 57:1 mirror with one unit in M7, which cannot be split into halves. The drawable weights reach lower, and the search now finds 17.29 dB.

## Fit and bias currents

Vt and K come from a square-law fit of each diode at I0/4 and I0 (10 and 40 uA) at the drawn geometry of the bias devices, at 1.8 V and 27 C. I0sim and I0c_sim are the simulated currents of the drawn bias and core stacks.

| Corner | Vtn (V) | abs(Vtp) (V) | Kn (mA/V2) | Kp (mA/V2) | V0 (V) | I0sim (uA) | I0c_sim (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.5202 | 0.9310 | 1.3782 | 1.2548 | 0.1744 | 39.97 | 17.49 |
| ss | 0.5400 | 0.9426 | 1.3349 | 1.2482 | 0.1587 | 31.45 | 13.76 |
| ff | 0.5004 | 0.9194 | 1.4198 | 1.2614 | 0.1901 | 50.14 | 21.94 |

The least V0 is at ss. The bias current of one sizing moves from 31.5 to 50.1 uA over the corners, which is why exp_cell gets the iref pin (`doc/design.md`). The fitted Kp/Kn is 0.91 at tt where the search set 0.8. The search scaled each width by the K per width of the K_p = K_n fit, and K of a narrow nfet finger does not grow in proportion to its width. The ranges above and the predictions below are those simulated with the drawn widths.

## Drawn sizes and weights

| Device | Kind | Units | Finger w (um) | L (um) | W (um) |
|---|---|---|---|---|---|
| M1 | pfet | 14 | 5.06 | 1.8 | 70.84 |
| M2 | nfet | 14 | 1.13 | 1.8 | 15.82 |
| M3 | pfet | 32 | 5.06 | 1.8 | 161.92 |
| M4 | nfet | 32 | 1.13 | 1.8 | 36.16 |
| M5 | pfet | 4 | 5.06 | 1.8 | 20.24 |
| M6 | nfet | 2 | 1.13 | 1.8 | 2.26 |
| M11 | pfet | 26 | 5.06 | 1.8 | 131.56 |
| M7 | pfet | 2 | 5.06 | 1.8 | 10.12 |
| M8 | pfet | 32 | 5.06 | 1.8 | 161.92 |

The rising weight is M5/M1 = 4/14 = 0.286, the falling weight is (2/14)(2/26) = 1/91 and the constant is zero. M8 is the iref copy of M3.

## Predictions

These figures are for the drawn design, simulated in the finger form without extraction. The X pole includes the 200 fF wiring allowance. The core range holds the copies at VDD/2 and sums I_M5 + I_M6/13, the ideal sum of the falling term. Sigma is taken over 100 samples at x = 0 with each corner's mismatch models. The output sigma counts M5, M6 and the replica, not the M11/M7 mirror.

| Corner | X pole (MHz) | C on X (fF) | Core range (dB) | x_lo | x_hi | M5/M1 sigma (%) | M6/M2 sigma (%) | Replica sigma (%) | Output sigma (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 82.8 | 911 | 18.05 | -1.203 | 0.990 | 1.43 | 2.99 | 0.75 | 1.48 |
| ss | 69.8 | 901 | 17.02 | -1.072 | 1.003 | 1.51 | 3.19 | 0.79 | 1.56 |
| ff | 96.9 | 920 | 18.94 | -1.319 | 0.976 | 1.35 | 2.80 | 0.70 | 1.40 |

## The Taylor core on the schematic

derive then sweeps the Taylor core alone, the netlist taylor_core (every finger a device, the M11/M7 mirror real, iout held at VDD/2 and iref at 0.75 V) from -4 I0 to 8 I0 in steps of I0/100, and measures its range with `rajex::measure::range`. derive writes five inputs at 10, 30, 50, 70 and 90% of this tt range into the design file as `mc_inputs`. The core alone has no bench of its own now, and `draw` gives the mc bench of the segmented exp_cell the same parts of the segments' tt range instead.

| Corner | Range (dB) | x_lo | x_hi | I0 (uA) |
|---|---|---|---|---|
| tt | 18.13 | -1.213 | 0.990 | 40.01 |
| ss | 17.10 | -1.082 | 1.003 | 31.49 |
| ff | 19.02 | -1.328 | 0.976 | 50.19 |

The core's inputs are x = -0.992, -0.552, -0.111, 0.329 and 0.770.

`doc/quad_cell.md` sets the measured figures of the extracted quad_cell beside the predictions, and `doc/exp_cell.md` those of the extracted exp_cell.
