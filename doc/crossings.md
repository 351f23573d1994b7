# Crossing study of quad_cell, exp_cell and the segmented cell

quad_cell stacks a pfet diode (M1) on an nfet diode (M2) across the supply, so its current, its X pole and its copies (M5, M6) follow the overdrive V0 = (VDD - |Vtp| - Vtn)/2. exp_cell is built on the same core and adds the falling mirror (M11, M7) and the iref copy (M8). The binding rows hold both cells at tt, ss and ff at 27 C and 1.8 V. The specification's stretch rows allow -40 to 125 C and 1.71 to 1.89 V, and the kit's corners allow res and cap each low or high. Before the corners count as closed we ran the quad bench and exp_cell's dc, ac and mc benches at the crossings of these ranges, with every row judged.

## Crossings

`signoff/crossings_sky130.toml` holds the crossings. CI never runs it, and it includes no locked file. It copies the specification's limits for range_db, bandwidth_mhz, supply_ma and mc_sigma_pct_1 to 5, and takes exp_cell's cells and [spice] block (KLU, one thread) from `signoff/exp_sky130.toml`.

| Corner | Process | Temp (C) | VDD (V) | res, cap | Crossing |
|---|---|---|---|---|---|
| ss_cold | ss | -40 | 1.8 | high | slow and cold |
| ss_cold_low | ss | -40 | 1.71 | high | slow and cold at low supply |
| ff_hot_low | ff | 125 | 1.71 | low | fast and hot at low supply |
| ss_rc_low | ss | 27 | 1.8 | low | slow transistors, low R and C |
| ff_rc_high | ff | 27 | 1.8 | high | fast transistors, high R and C |
| tt | tt | 27 | 1.8 | kit default | reference only |

The slow and fast crossings take res and cap as the ss and ff corners of `signoff/exp_sky130.toml` do. The file holds tt because an analog configuration needs a typical corner, and tt serves as the reference column below. `signoff validate` accepts the file.

## What was run

`make crossings` ran the following commands on 2026-12-23, on the design of `doc/derive.md` (L = 1.8 um, k = 32/14, M6 of 2 units, falling weight (2/14)(2/26) = 1/91 through M11 and M7), each on 2 cores. It took 6 min 47 s and exited non-zero because rows miss.

    signoff sim signoff/crossings_sky130.toml quad -j 2 --corner tt,ss_cold,ss_cold_low,ff_hot_low,ss_rc_low,ff_rc_high --samples 0
    signoff sim signoff/crossings_sky130.toml quad -j 2 --corner ss_cold --samples 100 --out build/signoff/crossings_sky130.mc.quad
    signoff sim signoff/crossings_sky130.toml quad -j 2 --corner ss_rc_low --samples 100 --out build/signoff/crossings_sky130.mc_ref.quad
    signoff sim signoff/crossings_sky130.toml dc ac -j 2 --corner tt,ss_cold,ss_cold_low,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 --out build/signoff/crossings_sky130.sim.exp
    signoff sim signoff/crossings_sky130.toml mc -j 2 --corner ss_cold --samples 30 --out build/signoff/crossings_sky130.mc.exp
    signoff sim signoff/crossings_sky130.toml mc -j 2 --corner ss_rc_low --samples 30 --out build/signoff/crossings_sky130.mc_ref.exp

The tables below name each run as follows.

| Run | Command | Output in build/signoff/ | Time |
|---|---|---|---|
| quad nominal | first | crossings_sky130.sim.quad | 7 s |
| quad mc | second | crossings_sky130.mc.quad | 63 s |
| quad mc ref | third | crossings_sky130.mc_ref.quad | 64 s |
| exp nominal | fourth | crossings_sky130.sim.exp | 3 min 44 s |
| exp mc | fifth | crossings_sky130.mc.exp | 25 s |
| exp mc ref | sixth | crossings_sky130.mc_ref.exp | 24 s |

The nominal runs take every crossing without mismatch. The mismatch runs take the slow and cold crossing, and the same seeds at ss, 27 C and 1.8 V as a reference (100 samples for quad_cell, 30 for exp_cell). Every run simulates the RC netlists that signoff extracts from `build/sky130/layout/quad_cell.gds` and `build/sky130/layout/exp_cell.gds`, with the benches in `build/sky130/benches/`.

For the analysis we also ran three small sets of ngspice decks outside signoff, with signoff's .spiceinit (one thread, ngbehavior=hsa).

- **Diode deck (10 s).** M1 and M2 as lone diodes of 14 fingers each at the drawn finger size (pfet 5.06 um, nfet 1.13 um, L = 1.8 um, no wiring), in each crossing's model section, temperature and supply. It fits Vt at 5 and 20 uA and reads gm/Id at the core current I0c that quad nominal printed for that crossing. A stacked copy of the same fingers on one node reads the conductance on X from a step of 1% of I0 in the input, at Iin = 0 and at the ac bench's x_mid.
- **X pole deck (about 4 s a deck).** exp nominal's ac decks at tt, ss_rc_low and ss_cold_low with the bench's control block replaced by an ac sweep of 100 points a decade. It reads the -3 dB frequency of v(iin) and of the output current at Iin = 0 and at the bench's x_mid.
- **Res/cap swap (1 min 46 s).** exp nominal's dc and ac decks at ss_rc_low rerun with the res high, cap high includes, and those at ff_rc_high with the res low, cap low includes, each beside an unchanged rerun.

## Results

Misses are marked. A mismatch row was run only where a value is given.

quad_cell (quad nominal, quad mc and quad mc ref):

| Figure | Limit | tt (ref) | ss_cold | ss_cold_low | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| drain_rise_out_pct (%) | at most 1 | 0.566 | 0.627 | 0.722 | 0.661 | 0.549 | 0.585 |
| drain_fall_out_pct (%) | at most 1 | 0.206 | 0.489 | 0.615 | 0.060 | 0.212 | 0.202 |
| x_pole_mhz (MHz) | at least 50 | 93.20 | 31.07 miss | 12.81 miss | 127.98 | 78.77 | 108.74 |
| copy_rise_pct, sigma of 100 (%) | at most 2 | not run | 2.71 miss | not run | not run | 1.79 | not run |
| copy_fall_pct, sigma of 100 (%) | at most 4 | not run | 5.08 miss | not run | not run | 3.18 | not run |
| replica_pct, sigma of 100 (%) | at most 1.5 | not run | 1.15 | not run | not run | 0.75 | not run |

exp_cell (exp nominal). x_lo, x_hi, x_mid and I0 have no row.

| Figure | Limit | tt (ref) | ss_cold | ss_cold_low | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| range_db (dB) | at least 30 | 18.17 miss | 12.79 miss | 10.60 miss | 12.99 miss | 17.14 miss | 19.05 miss |
| x_lo | | -1.219 | -0.531 | -0.296 | -0.547 | -1.088 | -1.335 |
| x_hi | | 0.988 | 1.056 | 1.040 | 0.949 | 1.001 | 0.974 |
| bandwidth_mhz (MHz) | at least 20 | 195.72 | 41.87 | 16.10 miss | 189.39 | 142.47 | 279.61 |
| x_mid | | -0.116 | 0.262 | 0.372 | 0.201 | -0.043 | -0.180 |
| supply_ma (mA) | at most 1 | 0.136 | 0.027 | 0.009 | 0.281 | 0.108 | 0.170 |
| I0 (uA) | | 39.73 | 7.61 | 2.69 | 83.23 | 31.30 | 49.77 |

exp_cell's mismatch rows (exp mc and exp mc ref, 30 samples each, limit 4% for every row). The mean is the mean relative error of the same samples, which no row judges.

| Row | Input x | Sigma at ss_cold (%) | Sigma at ss_rc_low (%) | Mean at ss_cold (%) | Mean at ss_rc_low (%) |
|---|---|---|---|---|---|
| mc_sigma_pct_1 | -0.992 | 3.17 | 1.99 | 23.47 | 3.83 |
| mc_sigma_pct_2 | -0.552 | 2.79 | 1.87 | 6.98 | 0.09 |
| mc_sigma_pct_3 | -0.111 | 2.64 | 1.77 | 3.50 | 2.99 |
| mc_sigma_pct_4 | 0.329 | 2.60 | 1.62 | 4.35 | 4.26 |
| mc_sigma_pct_5 | 0.770 | 2.48 | 1.44 | 0.52 | -0.69 |

The operating point explains the misses. I0, I0c and rise_dev_1 (the core's departure from the square law at x = -1, in % of I0c) are quad nominal's figures. The other columns come from the diode deck, and g is the conductance on X at Iin = 0.

| Crossing | I0 (uA) | I0c (uA) | Vtn (V) | abs(Vtp) (V) | V0 (V) | gm/Id nfet (1/V) | gm/Id pfet (1/V) | g (mS) | rise_dev_1 (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 39.70 | 17.38 | 0.524 | 0.937 | 0.170 | 13.5 | 13.7 | 0.474 | 8.56 |
| ss, 27 C (ss_rc_low) | 31.28 | 13.70 | 0.544 | 0.948 | 0.154 | 14.3 | 14.4 | 0.395 | 9.87 |
| ss_cold | 7.61 | 3.33 | 0.604 | 1.080 | 0.058 | 22.7 | 21.7 | 0.148 | 17.03 |
| ss_cold_low | 2.69 | 1.18 | 0.604 | 1.080 | 0.013 | 25.7 | 22.2 | 0.056 | 22.44 |
| ff_hot_low | 83.13 | 36.42 | 0.423 | 0.734 | 0.276 | 8.8 | 9.1 | 0.655 | 4.04 |
| ff, 27 C (ff_rc_high) | 49.72 | 21.78 | 0.504 | 0.925 | 0.185 | 12.7 | 12.9 | 0.560 | 7.36 |

## Misses

exp_cell's range misses 30 dB at every crossing, because the core alone holds about 17 dB. derive predicted 17.0 to 18.9 dB for the core at tt, ss and ff (`doc/derive.md`), and the crossings at 27 C give 17.14 to 19.05 dB. Every other miss is at -40 C. Both cold crossings miss quad_cell's X pole, ss_cold misses two of quad_cell's mismatch rows, and ss_cold_low misses exp_cell's bandwidth. supply_ma and exp_cell's mismatch rows hold at every crossing run.

- **Range at ss_cold (12.79 dB), ss_cold_low (10.60 dB) and ff_hot_low (12.99 dB).** x_hi stays between 0.95 and 1.06 at every crossing, and the loss is at the low end, where x_lo rises from between -1.34 and -1.09 at 27 C to -0.53, -0.30 and -0.55. In exp nominal's dc sweep the output's error at x = -1 is -0.01 dB at tt, +0.30 dB at ss and -0.31 dB at ff, against +1.82 dB at ss_cold, +2.82 dB at ss_cold_low and -1.18 dB at ff_hot_low. derive trimmed the weights on the devices' departure from the square law at 27 C, where rise_dev_1 is 7.4 to 9.9% of I0c. At -40 C the core runs in weak inversion (V0 of 0.058 and 0.013 V), M1's current falls off more slowly than the square law as x falls, and rise_dev_1 grows to 17.0 and 22.4%, so the output sits above exp(x). At ff_hot_low the core is deeper in strong inversion (V0 of 0.276 V), rise_dev_1 falls to 4.0%, and the output sits below exp(x).
- **quad_cell's X pole at ss_cold (31.07 MHz) and ss_cold_low (12.81 MHz).** At ss and -40 C, Vtn + abs(Vtp) is 1.68 V, so V0 falls to 0.058 V at 1.8 V and 0.013 V at 1.71 V, against 0.154 V at 27 C. The core current falls from 13.70 uA to 3.33 and 1.18 uA, and the conductance on X falls from 0.395 mS to 0.148 and 0.056 mS. The pole is g/(2 pi C_x). Taking C_x from the ss, 27 C pole (798 fF), the diode deck's g gives 29.6 and 11.3 MHz, against 31.07 and 12.81 MHz simulated. The difference is X's capacitance, which falls to 759 and 701 fF in weak inversion. derive asks X for 25 MHz at ss with the segments on it. At ss_cold the core alone gives 31 MHz, little above that, and at ss_cold_low the core alone is below it.
- **quad_cell's mismatch at ss_cold (copy_rise_pct 2.71%, copy_fall_pct 5.08%).** With the same 100 seeds at ss, 27 C and 1.8 V the sigmas are 1.79, 3.18 and 0.75%, so the cold run is higher by 1.51 (M5 against M1), 1.60 (M6 against M2) and 1.53 (replica). A current's sigma from threshold mismatch is gm/Id times the sigma of Vt, and gm/Id rises by 1.51 for the pfet and 1.59 for the nfet. The devices match as well as at 27 C, and the weak-inversion gm/Id at -40 C makes the difference. M6 now has 2 units, so its sigma at 27 C (3.18%) leaves a margin of only 1.26 to its 4% row, and the cold rise of 1.60 takes it past.
- **exp_cell's bandwidth at ss_cold_low (16.10 MHz).** The X pole deck gives X's own pole in exp_cell at x_mid as 78.99 MHz at ss_rc_low and 13.04 MHz at ss_cold_low, with the conductance on X at x_mid falling from 0.394 to 0.059 mS (diode deck). This is the same cause as quad_cell's pole miss. The output's -3 dB frequency lies above X's own pole (see the notes), by 1.80 times at ss_rc_low but only 1.23 times at ss_cold_low, so it lands at 16.10 MHz.

The mismatch rows of exp_cell hold at ss_cold (at most 3.17%), and the sigmas there are 1.49 to 1.72 times those at ss_rc_low, close to the gm/Id ratios of 1.51 and 1.59. The mean error at the first input is 23.5% at ss_cold, because x = -0.992 lies below the cold crossing's x_lo of -0.53. It is the dc sweep's +1.82 dB at x = -1, and it counts against the range, not against these rows.

M6's own drain error at x = 0 (drain_fall_pct, no row) grows from 1.75% at ss, 27 C to 3.55% at ss_cold and 4.46% at ss_cold_low, with M2's gm/Id. The falling branch carries about 0.04 of the output, so its row still holds (0.62%).

## The segmented cell

These runs are of the three-segment design that `segment` chose on 2026-12-23, before the segments were laid out, when it was the separate cell exp_seg with the benches seg_dc and seg_ac (both since removed). They ran on its schematic netlist. The command, which the old target `make crossings-segments` ran on 2026-12-23 on 2 cores, exited non-zero because rows miss. The crossing study of the extracted two-segment exp_cell is not run yet (`signoff/pending`).

    signoff sim signoff/crossings_sky130.toml seg_dc seg_ac -j 2 --corner tt,ss_cold,ss_cold_low,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 --schematic

| Figure | Limit | tt (ref) | ss_cold | ss_cold_low | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| range_db (dB) | at least 30 | 41.50 | 7.44 miss | 5.56 miss | 26.24 miss | 41.31 | 41.45 |
| x_lo | | -1.216 | 1.601 | 1.743 | -0.573 | -1.135 | -1.291 |
| x_hi | | 3.677 | 2.458 | 2.384 | 2.447 | 3.736 | 3.596 |
| bandwidth_mhz (MHz) | at least 20 | 28.90 | 10.87 miss | 4.76 miss | 8.75 miss | 27.00 | 29.47 |
| x_mid | | 1.231 | 2.030 | 2.063 | 0.937 | 1.301 | 1.152 |
| supply_ma (mA) | at most 1 | 0.735 | 0.095 | 0.033 | 0.945 | 0.613 | 0.865 |
| I0 (uA) | | 39.96 | 7.98 | 2.83 | 82.35 | 32.40 | 48.81 |

The schematic has no wiring, so ss_rc_low and ff_rc_high are the ss and ff corners of `doc/segment.md` with the kit's ss and ff models (41.31 and 41.45 dB against the 40.93 and 41.63 dB that segment recorded; the two runs differ in the kit's device-width corner offsets, because the schematic netlist gives each device as one nf= instance, see E8). At -40 C the core runs in weak inversion as above, and the segments, whose thresholds and I0a follow I0, cannot restore the core's shape there. The longest interval left lies between x = 1.6 and 2.5. At ff_hot_low the range ends at x = 2.45, where the output's error falls through the bound, and the supply reaches 0.945 mA inside it. Its mid-range falls at x = 0.94, on segment 1's threshold (x = 0.93), where segment 1's diode carries almost nothing and the bandwidth drops to 8.7 MHz. These misses are C6 and C7 in `doc/design_review.rst`.

## Passives against transistors

ss_rc_low and ff_rc_high meet every row but the range, and their figures match those of the binding ss and ff corners, because res and cap do not vary either cell's wiring. We checked this three ways.

- The netlist that each run simulates (cells.spice in each run's folder) is the same file at every crossing, for quad nominal and for each of exp nominal's benches.
- The extracted netlists hold only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 instances. The wiring is plain R and C elements with fixed values, and a corner's res and cap select only the parameters of the kit's resistor and capacitor models.
- In the res/cap swap, exp_cell's ss_rc_low decks with res and cap high and its ff_rc_high decks with res and cap low printed range_db, supply_ma and bandwidth_mhz identical to every printed digit, and wrote dc sweeps identical byte for byte. The unchanged reruns gave exp nominal's figures to every digit.

The crossing of wiring R and C against the transistors is therefore not studied for these cells, and we did not scale the extracted values by hand. Note that the run of `signoff run signoff/exp_sky130.toml` left in build/signoff/exp_sky130 (started 09:14, on the same layout) extracted an exp_cell netlist whose wiring pieces are numbered differently from the one that every `signoff sim` run above extracted, with the same 100 capacitors and 7297 resistors and the same sums. Its ss corner gave a bandwidth of 142.53 MHz against 142.47 MHz at ss_rc_low here, while range_db agreed to eight digits (17.139171 dB) and quad_cell's X pole agreed to eleven (78.774724895 MHz).

## Notes on the benches

- The benches hold the copies' drains and iout at VDD/2, which is 0.855 V at the 1.71 V crossings, while the quad rows' wording says 0.9 V.
- The ac bench's output falls more slowly than X above X's pole. In the X pole deck at ss_rc_low and x_mid, the output is 5.0 dB down at 1 GHz where v(iin) is 22.0 dB down. At tt the output's -3 dB frequency is 195.7 MHz against X's own pole of 93.5 MHz, which agrees with quad_cell's 93.20 MHz. The extracted capacitance between the iin and iout nets sums to 2.8 fF, so the wiring alone does not explain it, and we did not trace the path further. bandwidth_mhz therefore reads higher than X's pole at every crossing.
- The mc bench's inputs are fixed fractions of the tt range, so at ss_cold the first two (x = -0.992 and -0.552) lie below x_lo.
- ff_hot_low gives quad_cell's fastest pole (127.98 MHz) and exp_cell's largest supply current (0.281 mA). Its V0 of 0.276 V keeps the core in strong inversion.
