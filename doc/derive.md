# derive on SKY130

These figures come from one run of `tclsh rajex.tcl derive -kit sky130 -vdd 1.8 -i0 40u -o design`, which wrote `design/sky130/core.tcl`. CI repeats the run into build/ and `signoff run` compares the two files. The run takes about 7 minutes with two ngspice runs at a time.

Every simulation in derive writes each finger as a device of its own, as Magic extracts the drawn cell. The kit picks its model bin from each device's W and L and draws mismatch for each device, so a single instance with the total width gave another bin and a lower mismatch than the extracted cell. Finger widths within half a grid step of a bin edge (0.42, 0.55, 1, 3, 5 and 7 um) are moved one step above it, and the lengths tried avoid the edges at 1, 2, 4 and 8 um.

## Channel length

For each length, derive settles the bias widths at tt for I0 = 40 uA with K_p = K_n and draws the unit counts. It then predicts the X pole at ss from the operating point at Iin = 0 (gm + gds of M1 and M2 over the gate capacitance of M1, M2, M5 and M6, less the diodes' own gate-drain charge, plus their drain junctions) with 200 fF of wiring added. Two extracted layouts of quad_cell added 130 and 190 fF to X, so the allowance is on the safe side.

X must keep its pole at ss at or above 25 MHz once the segments' shared pair is on it, which is the limit the segment loop applies to the ac bench. The core may take half of X's capacitance, so its own pole must reach 50 MHz, and derive asks for 5% more. Among the lengths that meet this and avoid the nfet bin with L from 4 to 8 um at a finger of 7 um or more, derive takes the one with the least sigma of the output at x = 0 (30 samples of the whole cell with the tt_mm models).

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

At the chosen length derive tries K_p/K_n of 0.8, 1, 1.25, 1.6 and 2. Each ratio's widths come from the K_p = K_n fits, and a ratio whose X pole at ss falls under 52.5 MHz is dropped. The others are swept at tt, ss and ff with the copies held at VDD/2. For each ratio, derive searches the bias half count c (so k = c/a from 2 to 4), M5's half count within one of the square law's value for that k, a falling weight p/q (p of 1 or 2, q up to 60, at most 0.15), and a constant of whole bias units up to a quarter of I0/8. It scores each choice by its least range over the three corners (0.5 dB bound, longest contiguous interval).

| K_p/K_n | X pole at ss (MHz) | Least range (dB) | State |
|---|---|---|---|
| 0.8 | 59.0 | 15.45 | chosen |
| 1.0 | 56.0 | 15.24 | kept |
| 1.25 | 52.3 | | slow |
| 1.6 | 48.2 | | slow |
| 2.0 | 44.0 | | slow |

The search gave k = 34/14 = 2.43, below the square law's 2 sqrt(2). At that k the square law would need a negative constant. The real devices leave square law near both ends of the core's range, and the trimmed weights need no constant at all. A whole pair of bias units would be 8/c = 0.47 of I0/8, far more than any trim asks for. The widths of the chosen ratio were then scaled together until the bias branch carried I0 at tt within 0.5%.

## Fit and bias currents

Vt and K come from a square-law fit of each diode at I0/4 and I0 (10 and 40 uA) at the drawn geometry of the bias devices, at 1.8 V and 27 C. I0sim and I0c_sim are the simulated currents of the drawn bias and core stacks.

| Corner | Vtn (V) | abs(Vtp) (V) | Kn (mA/V2) | Kp (mA/V2) | V0 (V) | I0sim (uA) | I0c_sim (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.5203 | 0.9295 | 1.3614 | 1.2514 | 0.1751 | 39.98 | 16.46 |
| ss | 0.5405 | 0.9411 | 1.3155 | 1.2438 | 0.1592 | 31.35 | 12.91 |
| ff | 0.5002 | 0.9180 | 1.4055 | 1.2588 | 0.1909 | 50.33 | 20.72 |

The least V0 is at ss. The bias current of one sizing moves from 31.4 to 50.3 uA over the corners, which is why exp_cell gets the iref pin (`doc/design.md`). The fitted Kp/Kn is 0.92 at tt where the search set 0.8. The search scaled each width by the K per width of the K_p = K_n fit, and K of a narrow nfet finger does not grow in proportion to its width. The ranges above and the predictions below are those simulated with the drawn widths.

## Drawn sizes and weights

| Device | Kind | Units | Finger w (um) | L (um) | W (um) |
|---|---|---|---|---|---|
| M1 | pfet | 14 | 4.75 | 1.8 | 66.50 |
| M2 | nfet | 14 | 1.06 | 1.8 | 14.84 |
| M3 | pfet | 34 | 4.75 | 1.8 | 161.50 |
| M4 | nfet | 34 | 1.06 | 1.8 | 36.04 |
| M5 | pfet | 4 | 4.75 | 1.8 | 19.00 |
| M6 | nfet | 14 | 1.06 | 1.8 | 14.84 |

The rising weight is M5/M1 = 4/14 = 0.286, the falling weight is 1/57 and the constant is zero. exp_cell draws the falling weight with M6 and the M11/M7 mirror.

## Predictions

These figures are for the drawn design, simulated in the finger form without extraction. The X pole includes the 200 fF wiring allowance. The core range holds the copies at VDD/2 and sums I_M5 + I_M6/57. Sigma is taken over 100 samples at x = 0 with each corner's mismatch models.

| Corner | X pole (MHz) | C on X (fF) | Core range (dB) | x_lo | x_hi | M5/M1 sigma (%) | M6/M2 sigma (%) | Replica sigma (%) | Output sigma (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 71.8 | 986 | 15.94 | -1.015 | 0.936 | 1.63 | 1.59 | 0.75 | 1.64 |
| ss | 60.3 | 975 | 15.40 | -0.936 | 0.952 | 1.72 | 1.69 | 0.80 | 1.74 |
| ff | 84.2 | 996 | 16.44 | -1.089 | 0.919 | 1.54 | 1.49 | 0.71 | 1.55 |

`doc/quad_cell.md` sets the measured figures of the extracted cell beside these.
