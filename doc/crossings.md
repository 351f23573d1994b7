# Crossing study of quad_cell

quad_cell stacks a pfet diode (M1) on an nfet diode (M2) across the supply, so its current, its X pole and its copies (M5, M6) follow the overdrive V0 = (VDD - |Vtp| - Vtn)/2. The binding rows hold it at tt, ss and ff at 27 C and 1.8 V. The specification's stretch rows allow -40 to 125 C and 1.71 to 1.89 V, and the kit's corners allow res and cap each low or high. Before the corners count as closed we ran the quad bench once at the crossings of these ranges, with every quad row judged.

## Crossings

`signoff/crossings_sky130.toml` holds the crossings. CI never runs it, and it includes no locked file.

| Corner | Process | Temp (C) | VDD (V) | res, cap | Crossing |
|---|---|---|---|---|---|
| ss_cold | ss | -40 | 1.8 | high | slow and cold |
| ss_cold_low | ss | -40 | 1.71 | high | slow and cold at low supply |
| ff_hot_low | ff | 125 | 1.71 | low | fast and hot at low supply |
| ss_rc_low | ss | 27 | 1.8 | low | slow transistors, low R and C |
| ff_rc_high | ff | 27 | 1.8 | high | fast transistors, high R and C |
| tt | tt | 27 | 1.8 | kit default | reference only |

The slow and fast crossings take res and cap as the ss and ff corners of `signoff/exp_sky130.toml` do. `signoff validate` refused the file without a typical corner ("the [[corner]] entries need a typical corner and two different extremes of process"), so it also holds tt, which serves as the reference column below. signoff accepted every crossing's temperature, supply and res/cap.

## What was run

`make crossings` ran the following commands on 2026-12-23, on the design of `doc/derive.md` (L = 1.8 um, k = 34/14), each on 2 cores. It took 4 min 34 s.

    signoff sim signoff/crossings_sky130.toml quad -j 2 --corner tt,ss_cold,ss_cold_low,ff_hot_low,ss_rc_low,ff_rc_high --samples 0
    signoff sim signoff/crossings_sky130.toml quad -j 2 --corner ss_cold --samples 100 --out build/signoff/crossings_sky130.mc.quad
    signoff sim signoff/crossings_sky130.toml quad -j 2 --corner ss_rc_low --samples 100 --out build/signoff/crossings_sky130.mc_ref.quad

The first runs every crossing without mismatch. The second runs the three mismatch rows at the slow and cold crossing. The third runs the same 100 seeds at ss, 27 C and 1.8 V as a reference. Every run simulates the RC netlist that signoff extracts from `build/sky130/layout/quad_cell.gds`, with the bench `build/sky130/benches/quad_cell.sp`. `make crossings` exits non-zero because rows miss.

For the analysis we also ran a small ngspice deck outside signoff. It holds M1 and M2 as lone diodes (14 fingers each, as drawn, no wiring) in each crossing's model section and temperature, fits Vt at 5 and 20 uA, and reads gm/Id at the core current that the bench printed for that crossing.

## Results

Misses are marked. A mismatch row was run only where a value is given.

| Figure | Limit | tt (ref) | ss_cold | ss_cold_low | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| drain_rise_out_pct (%) | at most 1 | 0.565 | 0.608 | 0.698 | 0.684 | 0.543 | 0.590 |
| drain_fall_out_pct (%) | at most 1 | 0.290 | 0.718 | 0.913 | 0.090 | 0.298 | 0.281 |
| x_pole_mhz (MHz) | at least 50 | 78.88 | 26.16 miss | 10.79 miss | 108.65 | 66.45 | 92.29 |
| copy_rise_pct, sigma of 100 (%) | at most 2 | not run | 2.67 miss | not run | not run | 1.77 | not run |
| copy_fall_pct, sigma of 100 (%) | at most 4 | not run | 2.30 | not run | not run | 1.44 | not run |
| replica_pct, sigma of 100 (%) | at most 1.5 | not run | 1.25 | not run | not run | 0.81 | not run |

The operating point explains the misses. I0 and I0c are the bench's figures, and the other columns come from the diode deck.

| Crossing | I0 (uA) | I0c (uA) | Vtn (V) | abs(Vtp) (V) | V0 (V) | gm/Id nfet (1/V) | gm/Id pfet (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 39.70 | 16.37 | 0.526 | 0.938 | 0.168 | 13.4 | 13.6 |
| ss, 27 C (ss_rc_low) | 31.18 | 12.86 | 0.546 | 0.949 | 0.152 | 14.2 | 14.4 |
| ss_cold | 7.60 | 3.13 | 0.607 | 1.081 | 0.056 | 22.5 | 21.7 |
| ss_cold_low | 2.70 | 1.11 | 0.607 | 1.081 | 0.011 | 25.4 | 22.2 |
| ff_hot_low | 83.44 | 34.42 | 0.425 | 0.736 | 0.275 | 8.7 | 9.1 |
| ff, 27 C (ff_rc_high) | 49.89 | 20.57 | 0.506 | 0.926 | 0.184 | 12.6 | 12.9 |

## Misses

Every miss is at -40 C. Both cold crossings miss the X pole, and ss_cold misses M5's mismatch row. The hot, passive and reference crossings meet every row.

- **X pole at ss_cold (26.2 MHz) and ss_cold_low (10.8 MHz).** At ss and -40 C, Vtn + abs(Vtp) is 1.69 V, so V0 falls to 0.056 V at 1.8 V and 0.011 V at 1.71 V, against 0.152 V at 27 C. The core current falls from 12.9 uA to 3.1 and 1.1 uA, and the core runs in weak inversion. The pole is (gm1 + gm2)/(2 pi C_x). Taking C_x from the ss, 27 C pole (about 880 fF), the diode deck's gm/Id and the bench's currents give 25.0 and 9.6 MHz, against 26.2 and 10.8 MHz simulated. Half of X's budget is left to the segments at 27 C; at -40 C the core alone is slower than the 20 MHz bandwidth row.
- **M5's mismatch at ss_cold (2.67%).** With the same 100 seeds at ss and 27 C the sigmas are 1.77, 1.44 and 0.81%, so the cold run is higher by 1.50 (M5 against M1), 1.60 (M6 against M2) and 1.54 (replica). A current's sigma from threshold mismatch is gm/Id times the sigma of Vt, and gm/Id rises by 1.51 for the pfet and 1.58 for the nfet. The devices match as well as at 27 C, and the weak-inversion gm/Id at -40 C makes the difference.

M6's own drain error at x = 0 grows from 1.60% at ss, 27 C to 3.51% at ss_cold and 4.46% at ss_cold_low, with M2's gm/Id. The falling branch carries about 0.06 of the output, so its row still holds (0.91%).

The plan expects the -40 C stretch row of the range to miss on SKY130 at 1.8 V for the same reason. The core's departure from the square law at x = -1 (rise_dev_1, no row) grows from 10.4% of I0c at ss, 27 C to 17.9% at ss_cold and 23.4% at ss_cold_low.

## Passives against transistors

ss_rc_low and ff_rc_high meet every row, but they do not vary quad_cell's wiring. The extracted netlist that signoff simulates is the same file at every corner, and its wiring R and C are fixed values. A corner's res and cap select only the kit's resistor and capacitor model parameters, and quad_cell has no kit resistor or capacitor. ss_rc_low gives an X pole of 66.44762 MHz, where the ss corner of `signoff run signoff/exp_sky130.toml` (res and cap high) gave 66.44739 MHz. The crossing of wiring R and C against the transistors is therefore not studied for this cell, and we did not scale the extracted values by hand.

## Notes on the bench

- The bench holds the copies' drains at VDD/2, which is 0.855 V at the 1.71 V crossings, while the rows' wording says 0.9 V.
- ff_hot_low gives the fastest pole (108.7 MHz). Its V0 of 0.275 V keeps the core in strong inversion.
