# derive on SKY130

These figures come from one run of `tclsh rajex.tcl derive -kit sky130 -vdd 1.8 -i0 40u -o design`, which wrote `design/sky130/core.tcl`. CI repeats the run into build/ and `signoff run` compares the two files.

## Fit and bias currents

Vt and K come from a square-law fit of each diode at I0/4 and I0 (10 and 40 uA), at the drawn geometry of the bias devices (58 fingers, L = 2 um), at 1.8 V and 27 C. The widths were set at tt so that K V0^2 = I0 and then held. I0sim and I0c_sim are the simulated currents of the drawn bias and core stacks at each corner.

| Corner | Vtn (V) | abs(Vtp) (V) | Kn (mA/V2) | Kp (mA/V2) | V0 (V) | I0sim (uA) | I0c_sim (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.5343 | 0.9218 | 1.3527 | 1.3486 | 0.1719 | 39.91 | 13.76 |
| ss | 0.5530 | 0.9330 | 1.2757 | 1.3422 | 0.1570 | 31.18 | 10.73 |
| ff | 0.5159 | 0.9106 | 1.4236 | 1.3549 | 0.1867 | 50.33 | 17.39 |

The least V0 is at ss. The bias current of one sizing moves from 31.2 to 50.3 uA over the corners, which is why exp_cell gets the iref pin (`doc/design.md`).

These V0 values are higher than those in the plan's headroom table (0.116 to 0.145 V), which were fitted on a single-finger device at L = 0.8 um. The fit depends on the geometry and the current density, so derive fits at the drawn geometry.

## Drawn ratios

k is drawn as 58/20 = 2.9, the ratio of whole unit counts at or above 2 sqrt(2) that best holds both k and the rising weight, with every nfet finger at least 0.5 um wide. For k = 2.9 the rising weight is 0.2974, drawn as 6/20 = 0.300 (+0.9%), the falling weight is 0.0474, and the bias branch must add 0.0488 of I0/8. The ratio of the simulated bias and core currents is 2.900 at tt, 2.906 at ss and 2.895 at ff, from the I0sim and I0c_sim columns above.

| Device | Kind | Units | Finger w (um) | L (um) | W (um) |
|---|---|---|---|---|---|
| M1 | pfet | 20 | 4.05 | 2 | 81.0 |
| M2 | nfet | 20 | 0.55 | 2 | 11.0 |
| M3 | pfet | 58 | 4.05 | 2 | 234.9 |
| M4 | nfet | 58 | 0.55 | 2 | 31.9 |
| M5 | pfet | 6 | 4.05 | 2 | 24.3 |
| M6 | nfet | 20 | 0.55 | 2 | 11.0 |

The length is fixed at 2 um in this first form, which keeps the nfet out of the model bin with L from 4 to 8 um.
