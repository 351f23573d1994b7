# Crossing study of the extracted exp_cell

exp_cell is the segmented cell as laid out, simulated on the RC netlist that signoff extracts from its layout. The positive core stacks a pfet diode on an nfet diode across the supply, so I0 follows the overdrive V0 = (VDD - |Vtp| - Vtn)/2 and moves with supply and temperature. Segment 1 (linear) turns on at x = 0.93 and segment 2 (quadratic) has its knee at x = 1.59, and both thresholds follow I0. The binding rows hold the cell at tt, ss and ff at 27 C and 1.8 V. The specification's stretch rows allow -40 to 125 C and 1.71 to 1.89 V. We ran exp_cell's dc and ac benches at every crossing of process, temperature and supply, with quad_cell's bench and the mismatch runs beside them, and judged every row at each crossing.

## Crossings

`signoff/crossings_sky130.toml` holds the crossings. CI never runs it, and it includes no locked file. It copies the specification's limits for range_db, bandwidth_mhz, supply_ma and mc_sigma_pct_1 to 5, keeps quad_cell's rows, and takes the cells and the [spice] block (KLU, one thread) from `signoff/exp_sky130.toml`. `signoff validate` accepts it.

| Process | res, cap | Temperatures (C) | Supplies (V) |
|---|---|---|---|
| tt | kit default | -40, 27, 125 | 1.71, 1.8, 1.89 |
| ss | high | -40, 27, 125 | 1.71, 1.8, 1.89 |
| ff | low | -40, 27, 125 | 1.71, 1.8, 1.89 |

A crossing is named by process, temperature and supply, with m40 for -40 C and the supply in tens of millivolts, so ss_m40_171 is ss at -40 C and 1.71 V. The typical crossing at 27 C and 1.8 V keeps the name tt, because an analog configuration needs a typical corner, and it is the reference column below. res and cap are taken as the ss and ff corners of `signoff/exp_sky130.toml` take them. Two more crossings set the passives against the transistors at 27 C and 1.8 V: ss_rc_low (ss transistors, res and cap low) and ff_rc_high (ff transistors, res and cap high).

## What was run

After `tclsh rajex.tcl draw -kit sky130` (4 s), `make crossings` ran the following commands on 2026-12-24, 4 ngspice runs at a time with one thread each. The sources were those of commit 6482e95 with the crossing file and target of commit c02b670, which were committed unchanged after the run. The target took 59 min 50 s and exited non-zero because rows miss.

    signoff sim signoff/crossings_sky130.toml dc ac -j 4 --corner tt_m40_171,tt_m40_180,tt_m40_189,tt_27_171,tt,tt_27_189,tt_125_171,tt_125_180,tt_125_189,ss_m40_171,ss_m40_180,ss_m40_189,ss_27_171,ss_27_180,ss_27_189,ss_125_171,ss_125_180,ss_125_189,ff_m40_171,ff_m40_180,ff_m40_189,ff_27_171,ff_27_180,ff_27_189,ff_125_171,ff_125_180,ff_125_189,ss_rc_low,ff_rc_high --samples 0 --out build/signoff/crossings_sky130.sim.exp
    signoff sim signoff/crossings_sky130.toml quad -j 4 --corner (the same 29 crossings) --samples 0 --out build/signoff/crossings_sky130.sim.quad
    signoff sim signoff/crossings_sky130.toml quad -j 4 --corner ss_m40_180 --samples 100 --out build/signoff/crossings_sky130.mc.quad
    signoff sim signoff/crossings_sky130.toml quad -j 4 --corner ss_27_180 --samples 100 --out build/signoff/crossings_sky130.mc_ref.quad
    signoff sim signoff/crossings_sky130.toml mc -j 4 --corner ss_m40_180 --samples 30 --out build/signoff/crossings_sky130.mc.exp
    signoff sim signoff/crossings_sky130.toml mc -j 4 --corner ss_27_180 --samples 30 --out build/signoff/crossings_sky130.mc_ref.exp

The times below run from the creation of each output folder to its last file.

| Run | Command | Output in build/signoff/ | Time |
|---|---|---|---|
| exp nominal | first | crossings_sky130.sim.exp | 55 min 42 s |
| quad nominal | second | crossings_sky130.sim.quad | 21 s |
| quad mc | third | crossings_sky130.mc.quad | 60 s |
| quad mc ref | fourth | crossings_sky130.mc_ref.quad | 57 s |
| exp mc | fifth | crossings_sky130.mc.exp | 51 s |
| exp mc ref | sixth | crossings_sky130.mc_ref.exp | 57 s |

exp nominal spent its first 3 minutes extracting both cells. Each of its 58 runs then took about 4 minutes, because the ac bench sweeps the input in dc to find mid-range before its ac analysis. The mismatch runs take the slow and cold crossing at 1.8 V, and the same seeds at ss, 27 C and 1.8 V as a reference.

Two checks were made outside signoff on exp nominal's files. `tclsh rajex.tcl crosscheck FOLDER` measured the range again from each crossing's dc sweep and agreed with range_db to 0.0000 dB at all 29 crossings. A short Python script read the error table below from each crossing's dc sweep (dc.txt), and recomputed the mismatch sigmas of the exp mc runs from the samples' logs, which agreed with signoff's to every printed digit.

## Results

Misses are marked. x_lo, x_hi, x_mid and I0 have no row.

exp_cell (exp nominal):

| Crossing | range_db (dB) | x_lo | x_hi | bandwidth_mhz (MHz) | x_mid | supply_ma (mA) | I0 (uA) |
|---|---|---|---|---|---|---|---|
| tt_m40_171 | 11.14 miss | 1.600 | 2.998 | 4.90 miss | 2.299 | 0.049 | 3.93 |
| tt_m40_180 | 15.27 miss | -0.583 | 1.175 | 25.91 | 0.296 | 0.070 | 10.82 |
| tt_m40_189 | 34.35 | -1.100 | 2.970 | 1.87 miss | 0.935 | 0.322 | 26.17 |
| tt_27_171 | 30.45 | -0.684 | 2.937 | 10.71 miss | 1.127 | 0.248 | 20.46 |
| tt (ref) | 34.26 | -1.214 | 2.845 | 57.41 | 0.815 | 0.461 | 39.65 |
| tt_27_189 | 27.61 miss | -0.533 | 2.645 | 18.20 miss | 1.056 | 0.732 | 68.77 |
| tt_125_171 | 21.30 miss | -0.609 | 1.843 | 76.87 | 0.617 | 0.553 | 70.30 |
| tt_125_180 | 18.57 miss | -0.450 | 1.688 | 97.14 | 0.619 | 0.766 | 103.46 |
| tt_125_189 | 17.10 miss | -0.383 | 1.586 | 117.21 | 0.602 | 1.023 miss | 143.84 |
| ss_m40_171 | 10.99 miss | 1.616 | 2.996 | 3.59 miss | 2.306 | 0.034 | 2.69 |
| ss_m40_180 | 13.58 miss | -0.432 | 1.132 | 19.04 miss | 0.350 | 0.049 | 7.60 |
| ss_m40_189 | 33.21 | -0.955 | 2.984 | 7.46 miss | 1.015 | 0.239 | 19.29 |
| ss_27_171 | 16.28 miss | -0.558 | 1.316 | 29.80 | 0.379 | 0.105 | 15.56 |
| ss_27_180 | 33.56 | -1.082 | 2.897 | 46.75 | 0.908 | 0.371 | 31.25 |
| ss_27_189 | 28.85 miss | -0.571 | 2.750 | 17.56 miss | 1.089 | 0.624 | 56.11 |
| ss_125_171 | 22.99 miss | -0.683 | 1.963 | 68.24 | 0.640 | 0.486 | 59.07 |
| ss_125_180 | 19.16 miss | -0.463 | 1.744 | 87.86 | 0.640 | 0.672 | 88.68 |
| ss_125_189 | 17.51 miss | -0.385 | 1.631 | 107.40 | 0.623 | 0.909 | 125.38 |
| ff_m40_171 | 11.35 miss | 1.575 | 2.997 | 6.51 miss | 2.286 | 0.071 | 5.70 |
| ff_m40_180 | 17.14 miss | -0.727 | 1.247 | 34.61 | 0.260 | 0.100 | 15.17 |
| ff_m40_189 | 35.37 | -1.236 | 2.951 | 58.28 | 0.858 | 0.425 | 34.84 |
| ff_27_171 | 31.38 | -0.821 | 2.906 | 9.67 miss | 1.043 | 0.317 | 26.56 |
| ff_27_180 | 34.61 | -1.330 | 2.769 | 68.48 | 0.719 | 0.557 | 49.66 |
| ff_27_189 | 26.26 miss | -0.509 | 2.514 | 15.75 miss | 1.002 | 0.840 | 83.32 |
| ff_125_171 | 20.24 miss | -0.566 | 1.764 | 85.94 | 0.599 | 0.633 | 83.01 |
| ff_125_180 | 18.05 miss | -0.441 | 1.637 | 107.01 | 0.598 | 0.869 | 119.85 |
| ff_125_189 | 16.70 miss | -0.382 | 1.541 | 127.35 | 0.579 | 1.147 miss | 164.05 |
| ss_rc_low | 33.56 | -1.082 | 2.897 | 46.75 | 0.908 | 0.371 | 31.25 |
| ff_rc_high | 34.61 | -1.330 | 2.769 | 68.48 | 0.719 | 0.557 | 49.66 |

quad_cell (quad nominal). I0c is the core's current at Iin = 0, and no row judges it.

| Crossing | x_pole_mhz (MHz) | drain_rise_out_pct (%) | drain_fall_out_pct (%) | I0c (uA) |
|---|---|---|---|---|
| tt_m40_171 | 17.93 miss | 0.703 | 0.588 | 1.72 |
| tt_m40_180 | 41.66 miss | 0.619 | 0.464 | 4.74 |
| tt_m40_189 | 80.23 | 0.577 | 0.365 | 11.47 |
| tt_27_171 | 59.54 | 0.570 | 0.254 | 8.96 |
| tt (ref) | 93.20 | 0.566 | 0.206 | 17.38 |
| tt_27_189 | 129.33 | 0.580 | 0.162 | 30.17 |
| tt_125_171 | 114.88 | 0.628 | 0.060 | 30.83 |
| tt_125_180 | 140.71 | 0.666 | 0.048 | 45.40 |
| tt_125_189 | 164.57 | 0.709 | 0.049 | 63.15 |
| ss_m40_171 | 12.81 miss | 0.722 | 0.615 | 1.18 |
| ss_m40_180 | 31.07 miss | 0.627 | 0.489 | 3.33 |
| ss_m40_189 | 63.95 | 0.570 | 0.384 | 8.45 |
| ss_27_171 | 48.14 miss | 0.561 | 0.260 | 6.81 |
| ss_27_180 | 78.77 | 0.549 | 0.212 | 13.70 |
| ss_27_189 | 113.29 | 0.557 | 0.167 | 24.61 |
| ss_125_171 | 102.34 | 0.598 | 0.059 | 25.90 |
| ss_125_180 | 127.70 | 0.631 | 0.047 | 38.90 |
| ss_125_189 | 151.33 | 0.670 | 0.043 | 55.03 |
| ff_m40_171 | 24.84 miss | 0.685 | 0.559 | 2.49 |
| ff_m40_180 | 54.66 | 0.615 | 0.440 | 6.65 |
| ff_m40_189 | 98.43 | 0.587 | 0.348 | 15.28 |
| ff_27_171 | 72.48 | 0.581 | 0.248 | 11.64 |
| ff_27_180 | 108.74 | 0.585 | 0.202 | 21.78 |
| ff_27_189 | 146.12 | 0.605 | 0.157 | 36.57 |
| ff_125_171 | 127.98 | 0.661 | 0.060 | 36.42 |
| ff_125_180 | 154.17 | 0.703 | 0.048 | 52.61 |
| ff_125_189 | 178.22 | 0.749 | 0.056 | 72.04 |
| ss_rc_low | 78.77 | 0.549 | 0.212 | 13.70 |
| ff_rc_high | 108.74 | 0.585 | 0.202 | 21.78 |

Mismatch rows (quad mc and quad mc ref with 100 samples, exp mc and exp mc ref with 30). The mean is the mean relative error of the same samples, which no row judges.

| Row | Limit (%) | Sigma at ss_m40_180 (%) | Sigma at ss_27_180 (%) | Mean at ss_m40_180 (%) | Mean at ss_27_180 (%) |
|---|---|---|---|---|---|
| quad_sigma_copy_rise_pct | at most 2 | 2.71 miss | 1.79 | | |
| quad_sigma_copy_fall_pct | at most 4 | 5.08 miss | 3.18 | | |
| quad_sigma_replica_pct | at most 1.5 | 1.15 | 0.75 | | |
| mc_sigma_pct_1 (x = -0.81) | at most 4 | 2.64 | 1.74 | 15.96 | 0.85 |
| mc_sigma_pct_2 (x = 0.00) | at most 4 | 2.31 | 1.55 | 5.08 | 3.81 |
| mc_sigma_pct_3 (x = 0.81) | at most 4 | 2.07 | 1.20 | 1.98 | -0.90 |
| mc_sigma_pct_4 (x = 1.62) | at most 4 | 2.24 | 1.17 | 5.41 | 1.99 |
| mc_sigma_pct_5 (x = 2.43) | at most 4 | 3.43 | 1.65 | 5.08 | 2.00 |

The output's error against (I0/8) exp(x) in dB, read from exp nominal's dc sweeps at the sweep point nearest each x, with the pieces of the sweep that stay within the 0.5 dB bound (sweep points, 0.01 apart in x):

| Crossing | x = -1.5 | x = -1 | x = 1.3 | x = 2.5 | In-bound pieces longer than 0.05 |
|---|---|---|---|---|---|
| tt_m40_171 | +5.76 | +2.84 | +0.72 | +0.35 | 0.55 to 1.08, 1.61 to 2.99 |
| tt_m40_180 | +4.05 | +1.54 | +0.58 | +0.34 | -0.58 to 1.17, 1.50 to 2.99 |
| tt_m40_189 | +2.21 | +0.25 | +0.41 | +0.27 | -1.10 to 2.97 |
| tt_27_171 | +3.44 | +1.19 | +0.44 | +0.20 | -0.68 to 2.93 |
| tt (ref) | +1.73 | +0.00 | +0.31 | +0.06 | -1.21 to 2.84 |
| tt_27_189 | +0.11 | -1.16 | +0.21 | -0.24 | -1.56 to -1.37, -0.53 to 2.64 |
| tt_125_171 | +0.31 | -0.90 | +0.14 | -1.49 | -1.53 to -1.30, -0.60 to 1.84 |
| tt_125_180 | -1.05 | -1.99 | +0.05 | -2.64 | -1.71 to -1.59, -0.45 to 1.68 |
| tt_125_189 | -2.14 | -3.00 | -0.05 | -3.95 | -1.80 to -1.71, -0.38 to 1.58 |
| ss_m40_171 | +6.21 | +3.21 | +0.74 | +0.34 | 0.60 to 1.07, 1.62 to 2.99 |
| ss_m40_180 | +4.58 | +1.92 | +0.64 | +0.36 | -0.43 to 1.13, 1.55 to 3.00 |
| ss_m40_189 | +2.76 | +0.61 | +0.48 | +0.31 | -0.95 to 2.98 |
| ss_27_171 | +3.91 | +1.51 | +0.50 | +0.25 | -0.55 to 1.31, 1.36 to 2.95 |
| ss_27_180 | +2.20 | +0.31 | +0.36 | +0.13 | -1.08 to 2.89 |
| ss_27_189 | +0.50 | -0.90 | +0.25 | -0.08 | -1.49 to -1.26, -0.57 to 2.74 |
| ss_125_171 | +0.68 | -0.66 | +0.18 | -1.08 | -1.46 to -1.16, -0.68 to 1.96 |
| ss_125_180 | -0.76 | -1.78 | +0.10 | -2.08 | -1.68 to -1.55, -0.46 to 1.74 |
| ss_125_189 | -1.94 | -2.85 | +0.01 | -3.44 | -1.78 to -1.69, -0.38 to 1.63 |
| ff_m40_171 | +5.27 | +2.46 | +0.68 | +0.35 | -0.13 to 0.10, 0.47 to 1.10, 1.58 to 2.99 |
| ff_m40_180 | +3.51 | +1.16 | +0.52 | +0.32 | -0.72 to 1.24, 1.42 to 2.98 |
| ff_m40_189 | +1.69 | -0.08 | +0.35 | +0.23 | -1.23 to 2.95 |
| ff_27_171 | +2.97 | +0.88 | +0.39 | +0.15 | -0.82 to 2.90 |
| ff_27_180 | +1.28 | -0.29 | +0.26 | -0.05 | -1.33 to 2.76 |
| ff_27_189 | -0.25 | -1.39 | +0.17 | -0.47 | -1.62 to -1.46, -0.50 to 2.51 |
| ff_125_171 | -0.03 | -1.14 | +0.09 | -1.95 | -1.59 to -1.40, -0.56 to 1.76 |
| ff_125_180 | -1.32 | -2.18 | -0.00 | -3.20 | -1.74 to -1.63, -0.44 to 1.63 |
| ff_125_189 | -2.32 | -3.14 | -0.11 | -4.39 | -1.81 to -1.72, -0.38 to 1.54 |
| ss_rc_low | +2.20 | +0.31 | +0.36 | +0.13 | -1.08 to 2.89 |
| ff_rc_high | +1.28 | -0.29 | +0.26 | -0.05 | -1.33 to 2.76 |

## Misses

The range holds 30 dB at every crossing whose I0 lies between 19.29 and 49.66 uA, and misses at every crossing outside it (I0 of 15.56 uA and below, or 56.11 uA and above). Across the 27 crossings I0 runs from 2.69 uA (ss_m40_171) to 164.05 uA (ff_125_189), while the binding corners span 31.25 to 49.66 uA. Supply and temperature move I0 more than process does, so the misses follow them. Eight crossings and the two passives crossings meet the range, 11 miss the bandwidth and 2 miss the supply. quad_cell misses its X pole at 6 crossings and two of its mismatch rows at ss_m40_180. exp_cell's mismatch rows hold.

- **Range at low I0 (C8).** tt_m40_171, tt_m40_180, ss_m40_171, ss_m40_180, ss_27_171, ff_m40_171 and ff_m40_180 keep 10.99 to 17.14 dB, with I0 from 2.69 to 15.56 uA. The core's overdrive is low there (C1), and the output lies above exp(x) at the low end (+1.16 to +3.21 dB at x = -1, against +0.31 dB at ss_27_180). Between segment 1's threshold and segment 2's knee the error peaks near x = 1.32 at +0.50 to +0.74 dB, against +0.36 dB at ss_27_180, so the in-bound interval breaks there. At 1.8 V and at ss_27_171 the longest piece lies below the break (x_hi 1.13 to 1.32). At 1.71 V and -40 C it lies above it (x_lo 1.58 to 1.62).
- **Range at high I0 (C9).** Every 125 C crossing and the three 1.89 V crossings at 27 C keep 16.70 to 28.85 dB, with I0 from 56.11 to 164.05 uA. The output falls below exp(x) at both ends, by 0.66 to 3.14 dB at x = -1 and by 0.08 to 4.39 dB at x = 2.5, so x_lo rises to between -0.68 and -0.38. At 125 C x_hi also falls to between 1.54 and 1.96, near segment 2's knee. Temperature counts beyond I0. tt_27_189 and tt_125_171 both run near 70 uA and keep 27.61 and 21.30 dB.
- **Supply at 125 C and 1.89 V (C10).** tt_125_189 draws 1.023 mA and ff_125_189 1.147 mA within the range, against 1 mA. I0 is 143.84 and 164.05 uA there, 3.6 and 4.1 times tt's, so the supply exceeds the limit although the range ends at x = 1.59 and 1.54. ss_125_189 draws 0.909 mA. Over the whole sweep the supply reaches 2.36 and 2.65 mA, but the row judges the in-bound range only.
- **Bandwidth with mid-range just above segment 1's threshold (C11).** At tt_m40_189, ss_m40_189, tt_27_171, ff_27_171, tt_27_189, ss_27_189 and ff_27_189 the range's middle lands at x = 0.935 to 1.127, where segment 1 has just turned on, and the bandwidth reads 1.87 to 18.20 MHz. The least is 1.87 MHz at tt_m40_189 (x_mid 0.935), the threshold case of V2 and C7. The X pole is not the cause, because quad_cell's pole reads 59.5 to 146.1 MHz at these crossings. Four of them hold the range (tt_m40_189, ss_m40_189, tt_27_171 and ff_27_171), so only mid-range's position fails them. At the binding corners mid-range lies at x = 0.908 (ss), 0.815 (tt) and 0.719 (ff), below the threshold.
- **Bandwidth above segment 2's knee at -40 C and 1.71 V (C12).** At tt_m40_171, ss_m40_171 and ff_m40_171 the longest in-bound piece is the one above the break of C8, so mid-range lands at x = 2.29 to 2.31, above segment 2's knee, where V1 finds the bandwidth under 20 MHz even at 27 C. With I0 at 2.69 to 5.70 uA the bandwidth reads 3.59 to 6.51 MHz.
- **Bandwidth at ss_m40_180 (C13).** Mid-range lies at x = 0.350, below both segments, and the bandwidth reads 19.04 MHz. quad_cell's X pole there is 31.07 MHz against 78.77 MHz at ss_27_180, with a core current of 3.33 against 13.70 uA, the cause of C1 and C3. At tt_m40_180 and ff_m40_180, with mid-range also low, the bandwidth holds at 25.91 and 34.61 MHz.
- **quad_cell's X pole (C1, C14).** The pole misses 50 MHz at ss_m40_180 (31.07 MHz) and ss_m40_171 (12.81 MHz), as in C1, and also at tt_m40_171 (17.93 MHz), tt_m40_180 (41.66 MHz), ff_m40_171 (24.84 MHz) and ss_27_171 (48.14 MHz). Their core currents are 1.18 to 6.81 uA, against 13.70 uA at ss_27_180, and the pole follows the core current. ff_m40_180, at 6.65 uA, holds with 54.66 MHz.
- **quad_cell's mismatch at ss_m40_180 (C2, C4).** The sigmas of M5 against M1 (2.71%) and of M6 against M2 (5.08%) miss their rows, 1.51 and 1.60 times the figures at ss_27_180. Both figures repeat those of the earlier study (C2, C4).

exp_cell's mismatch rows hold at ss_m40_180, at most 3.43% at the 90% input, 1.5 to 2.1 times the figures at ss_27_180. The mean error at the first input is 15.96%, because the fixed inputs come from tt's range and x = -0.81 lies below ss_m40_180's x_lo of -0.43. The inputs at x = 1.62 and 2.43 lie above its x_hi of 1.13 (C5).

## Passives against transistors

ss_rc_low and ff_rc_high printed the same figures as ss_27_180 and ff_27_180 to every printed digit, for both benches, and ss_rc_low's dc sweep is identical byte for byte to ss_27_180's. Every crossing simulated the same extracted netlist of each cell (cells.spice in each run's folder), because the wiring is plain R and C elements with fixed values and a corner's res and cap select only the kit's resistor and capacitor models. The extracted exp_cell holds only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 devices besides its wiring. The crossing of wiring R and C against the transistors is therefore not studied for these cells.

## Notes on the benches

- bandwidth_mhz is read at the middle of the longest in-bound interval. Where the range breaks, mid-range jumps with it (to x = 2.3 at -40 C and 1.71 V), so the bandwidth misses of C12 follow from the range misses of C8.
- The benches hold iout at VDD/2, which is 0.855 V at 1.71 V and 0.945 V at 1.89 V.
- The ac bench repeats the dc bench's sweep to find mid-range, so an ac run takes as long as a dc run on the extracted cell.

## Earlier forms of the cell

On 2026-12-23 the earlier form of this study ran six crossings (tt, ss and ff at 27 C, ss at -40 C and 1.8 or 1.71 V, ff at 125 C and 1.71 V) on the extracted core-only exp_cell and on the schematic of the three-segment cell exp_seg. Both forms are gone and their runs were not repeated. Design review rows C1 to C7 come from that study and its forerunners, and give their own figures. quad_cell's figures at ss_m40_180 and ss_m40_171 above repeat those of that study at the same crossings (31.07 and 12.81 MHz, 2.71 and 5.08%).
