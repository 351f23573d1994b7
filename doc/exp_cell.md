# exp_cell after extraction

exp_cell is the positive Taylor core alone, the block that users place. Its devices and the reasons for its falling-term mirror and for having no constant copy are in `doc/design.md`, and its sizes come from the `derive` run in `doc/derive.md`.

## The cell

![exp_cell schematic](exp_cell_schematic.svg)

The schematic is drawn by `draw` (`xschem/sky130/exp_cell.sch`), with nets named on every terminal. The picture is made by `make plots` with xschem.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V |
| vddb | supply | bias branch supply, tied to vdd in use |
| vss | ground | substrate and every nfet source |
| iin | input | node X, the input current is drawn out of it |
| iout | output | sources Iout = (I0/8) exp(Iin/I0) into a load near VDD/2 |
| iref | output | sources I_ref, a copy of I0, held between 0.6 and 0.9 V |

| Device | Kind | Drain | Gate | Source | Units | W/L (um) |
|---|---|---|---|---|---|---|
| M1 | pfet | iin | iin | vdd | 14 | 70.84/1.8 |
| M2 | nfet | iin | iin | vss | 14 | 15.82/1.8 |
| M3 | pfet | bias | bias | vddb | 32 | 161.92/1.8 |
| M4 | nfet | bias | bias | vss | 32 | 36.16/1.8 |
| M5 | pfet | iout | iin | vdd | 4 | 20.24/1.8 |
| M6 | nfet | fall | iin | vss | 2 | 2.26/1.8 |
| M11 | pfet | fall | fall | vdd | 26 | 131.56/1.8 |
| M7 | pfet | iout | fall | vdd | 2 | 10.12/1.8 |
| M8 | pfet | iref | bias | vdd | 32 | 161.92/1.8 |

## Layout

The Magic Tcl generator draws exp_cell whole from the unit fingers (pfet 5.06 um, nfet 1.13 um, L = 1.8 um). Each device is split into two halves of equal fingers, and each array has a dummy at both ends of each row.

| Array | Upper row | Lower row | Fingers a half |
|---|---|---|---|
| pfet mirror | M11 M7 | M7 M11 | M11 13, M7 1 |
| pfet core | M8 M1 M5 M3 | M3 M5 M1 M8 | M8 16, M1 7, M5 2, M3 16 |
| nfet core | M4 M2 M6 | M6 M2 M4 | M4 16, M2 7, M6 1 |

The rows are point-symmetric, so every device of an array shares its centroid. Both pfet arrays sit in one nwell inside an n+ ring to vdd, and a p+ ring to vss encloses everything. The rings are the only ties. The cell is 106.4 by 47.7 um (5,070 um2), and `signoff run` extracts 763 fF of wiring in all.

## Benches

`draw` writes the benches into `benches/sky130/`, and `signoff run` runs them on the RC-extracted cell at tt, ss and ff. Each deck reads I0 as the vddb current at Iin = 0, holds iout at VDD/2 through a voltage source with 100 fF to vss, and computes its figures in ngspice's control language.

| Bench | What it does |
|---|---|
| dc | iref at 0.75 V; sweeps Iin from -4 I0 to 8 I0 in steps of I0/100; range, supply and V(iin) over the longest in-bound interval |
| dc_iref | the same sweep with Iin = x I_ref, iref held at 0.6 and 0.9 V by a source whose current the driver copies |
| ac | biases Iin at the middle of the in-bound range in x and runs AC from 1 kHz to 10 GHz |
| mc | one mismatch sample a run, five inputs from the design file, input drawn from iref at 0.75 V |

A point with Iout at or below zero is out of bound before any logarithm. The dc deck writes its sweep to dc.txt, and `tclsh rajex.tcl crosscheck` runs after it and measures the same sweep with `rajex::measure::range`.

## Results

Run: `signoff run signoff/exp_sky130.toml` on 2026-12-23, on the design and views of this change (the run of `.ci/run` repeats it). The mc rows take 30 samples at each corner.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| range_db (dB) | at least 30 | 18.17 | 17.14 | 19.05 | missed, pending |
| bandwidth_mhz (MHz) | at least 20 | 195.8 | 142.5 | 279.9 | met |
| supply_ma (mA) | at most 1 | 0.136 | 0.108 | 0.170 | met |
| mc_sigma_pct_1 (%) | at most 4 | 1.88 | 1.99 | 1.77 | met |
| mc_sigma_pct_2 (%) | at most 4 | 1.79 | 1.87 | 1.70 | met |
| mc_sigma_pct_3 (%) | at most 4 | 1.68 | 1.77 | 1.59 | met |
| mc_sigma_pct_4 (%) | at most 4 | 1.52 | 1.62 | 1.42 | met |
| mc_sigma_pct_5 (%) | at most 4 | 1.33 | 1.44 | 1.23 | met |
| area_um2 (um2) | at most 20,000 | 5,070 | | | met |
| range_db_iref, iref 0.6 V (dB) | at least 30 | 18.14 | 17.14 | 19.01 | missed, pending |
| range_db_iref, iref 0.9 V (dB) | at least 30 | 17.94 | 16.88 | 18.86 | missed, pending |
| crosscheck_range_db (dB) | at most 0.2 | 0.0000 | 0.0000 | 0.0000 | met |
| range_db_40 (dB, stretch) | at least 40 | 18.17 | 17.14 | 19.05 | missed |
| range_db_temperature, -40 C / 125 C (dB, stretch) | at least 30 | 13.60 / 12.04 | 12.79 / 12.25 | 14.53 / 11.85 | missed |
| range_db_supply, 1.71 V / 1.89 V (dB, stretch) | at least 30 | 13.80 / 12.89 | 12.87 / 13.34 | 14.86 / 12.57 | missed |

The project row mc_relerr_worst_pct (every sample's largest error over the five inputs, at most 15%) was added after this run; its worst sample error in this run was 8.8% at ss.

Other dc figures: x_lo and x_hi are -1.219 and 0.988 at tt, -1.088 and 1.001 at ss, and -1.335 and 0.974 at ff. No interval touches an end of the sweep. V(iin) stays between 0.60 and 0.81 V over the in-bound range at every corner, which is the driver's output compliance. The output at Iin = 0 is 0.30 dB above I0/8 at each corner. The ac peaking is 0.28 to 0.32 dB.

The core alone holds 17.1 dB at its worst corner, against derive's 17.10 dB on the schematic, so the range row waits for the segments. The four other binding rows are met on the extracted cell.

## Gain error and output at tt

![exp_cell gain error and output at tt](exp_cell_dc_tt.png)

The plot is made by `make plots` (`doc/plots/exp_cell_dc.gp`, gnuplot) from the dc bench's sweep of the extracted cell at tt, run by `signoff sim signoff/exp_sky130.toml dc --corner tt`. The error stays within the 0.5 dB bound from x = -1.22 to 0.99. Below, the falling term and the square law's departure at cut-off hold the output up, and above, the rising branch grows only as a square.

## Notes on the measurements

- The ac bandwidth is not the pole of node X. A fresh review's schematic runs found that the drain share of M5's channel charge couples X into iout like 56 fF, which puts a zero near 175 MHz at tt, and the response levels off about 4 dB down above 1 GHz. The X pole itself was 104 MHz on the schematic at tt, and 79 MHz at ss on the extracted quad_cell.
- The 100 fF load sits across the ideal source that holds iout, so it does not change the figure.
- The M11/M7 mirror runs in weak inversion, and the review's runs put the pole of node fall at 9 to 19 MHz at ss over the range. That path carries 4 to 14% of the small-signal gain and shows as the peaking above.
- Both range measurements take the interval of the largest output range in dB. The range row's own description names the longest interval, and the two can differ when two intervals are within about 0.115 in x of each other. No such case arose here.
- The mc rows judge the sigma about the mean. The row mc_relerr_worst_pct makes every sample's error count too.
