# exp_cell after extraction

exp_cell is the block that users place: the positive Taylor core with its output, the falling-term mirror and the iref pin, the shared pair on X and two plug-in segments. The core's devices and the reasons for its falling-term mirror are in `doc/design.md`, its sizes come from the `derive` run in `doc/derive.md`, and the segments from the `segment` run in `doc/segment.md`. `draw` writes the cell from `design/sky130/core.tcl` and `design/sky130/segments.tcl` together.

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
| MSP | pfet | sr | iin | vdd | 8 | 40.48/1.8 |
| MSN | nfet | sf | iin | vss | 8 | 9.04/1.8 |
| MDR | nfet | sr | sr | vss | 8 | 9.04/3.89 |
| MDF | pfet | sf | sf | vdd | 8 | 40.48/1.8 |
| MR1, MR2 | nfet | z1, z2 | sr | vss | 8 | 9.04/3.89 |
| MF1, MF2 | pfet | z1, z2 | sf | vdd | 8 | 40.48/1.8 |
| MT1 | pfet | z1 | bias | vdd | 17 | 86.02/1.8 |
| MA1 | pfet | z1 | z1 | vdd | 5 | 25.30/1.8 |
| MO1 | pfet | iout | z1 | vdd | 2 | 10.12/1.8 |
| MT2 | pfet | z2 | bias | vdd | 37 | 187.22/1.8 |
| MA2 | pfet | z2 | z2 | vdd | 2 | 10.12/1.8 |
| MB2 | nfet | z2 | z2 | vss | 2 | 2.26/1.8 |
| MO2 | pfet | iout | z2 | vdd | 4 | 20.24/1.8 |

Segment 1 is linear and turns on at x = 0.93, and segment 2 is quadratic with its knee at x = 1.59. Both are upper-side and flow into iout.

## Layout

![exp_cell layout](exp_cell_layout.png)

The Magic Tcl generator draws exp_cell whole from the unit fingers (pfet 5.06 um, nfet 1.13 um, L = 1.8 um). MDR and the copies MR1 and MR2 keep the nfet unit's width with a 3.89 um channel. The picture is made by `make plots` with the klayout module of `$PYTHON_EXE` and the kit's layer colours.

Every array has two rows. The second row holds the first row's devices in reverse order, rotated by 180 degrees, so each device's two halves lie point-symmetric about the array's centre, and each row has a dummy at both ends. A device of an odd count cannot be split equally. One half gets the extra finger, half a for the first odd device of its array and half b for the second, so that the two rows stay about equally long. Odd counts are placed next to the middle of the row, where an extra finger moves the centroid least. MT1 (17) is split 9 and 8, MA1 (5) 2 and 3, and MT2 (37) 19 and 18. A layout whose centroids fall more than one finger pitch from their array's centre is not drawn.

| Array | Kind | Devices, fingers of half a and half b |
|---|---|---|
| mirror | pfet | M11 13/13, M7 1/1 |
| core pfet | pfet | M8 16/16, M1 7/7, M5 2/2, MSP 4/4, MDF 4/4, M3 16/16 |
| segment 2 | pfet | MF2 4/4, MT2 19/18, MA2 1/1, MO2 2/2 |
| segment 1 | pfet | MF1 4/4, MT1 9/8, MA1 2/3, MO1 1/1 |
| rising | nfet, L = 3.89 um | MDR 4/4, MR1 4/4, MR2 4/4 |
| segment nfets | nfet | MB2 1/1 |
| core nfet | nfet | M4 16/16, M2 7/7, MSN 4/4, M6 1/1 |

The arrays are listed from the top. All pfet arrays sit in one nwell inside an n+ ring to vdd, and a p+ ring to vss encloses everything. The rings are the only ties. Each segment's pfets fill an array of their own, with segment 1's next to the well edge and the rising nfets just below it, so that the lines of z1 and z2 stay short. MDR sits at both ends of its rows and MR1 mid-row.

Nets run on metal2 tracks beside and between the rows, and each net has one vertical metal3 line. vdd and vss also have metal3 straps about 8 um apart across the whole width, tied to every rail track, and a metal4 plane over the pfet and the nfet region, tied to the straps and the line between every two rail tracks. Without the straps and planes, the first extraction of the three-segment cell lost 8 dB of range at tt (33.37 against 41.48 dB on the schematic), because the drop along the vdd and vss lines moved each copy against its diode (L1 in `doc/design_review.rst`).

The cell is 127.3 by 103.5 um (13,159 um2).

Magic writes the cell's LEF abstract (`lef/sky130/exp_cell.lef`) in the same run that writes the GDS. The macro is a block (CLASS BLOCK) with no site. Each pin holds every shape of its net from li1 to metal4, and vdd's also holds the nwell. Obstructions cover the shapes of the inner nets, so no metal lies outside a pin or an obstruction. The pins are the symbol's, with its directions.

| Pin | LEF direction | Use |
|---|---|---|
| vdd | inout | power |
| vddb | inout | power |
| vss | inout | ground |
| iin | input | signal |
| iout | output | signal |
| iref | output | signal |

Magic's own box of the cell leaves out the p+ implant that the GDS grows 0.125 um around the tap ring, so the abstract's outline is widened to the GDS bounding box (127.255 by 103.41 um). We did not use `lef write -hide`, which gives one obstruction a layer. It leaves 0.2 to 0.4 um of each pin's metal3 line outside both the pin and the obstruction, and its metal3 and metal4 obstructions close every pin in.

Run: `signoff run signoff/exp_sky130.toml --only lef` on 2026-12-24, on commit 6bebc3f. The lef check passed the outline (127.255 by 103.41 um), the six pins and the cover (no metal outside a PIN or OBS). `--only drc,lvs` passed on the same build, and `--only rebuilt` (after `derive`) found the committed LEF equal to the built one.

## Benches

`draw` writes the benches into `benches/sky130/`, and `signoff run` runs them on the RC-extracted cell at tt, ss and ff. Each deck reads I0 as the vddb current at Iin = 0, holds iout at VDD/2 through a voltage source with 100 fF to vss, and computes its figures in ngspice's control language.

| Bench | What it does |
|---|---|
| dc | iref at 0.75 V; sweeps Iin from -4 I0 to 8 I0 in steps of I0/25, and of I0/100 where the error crosses the bound, comes within 0.1 dB of it or holds an mc input; range, supply and V(iin) over the longest in-bound interval |
| dc_iref | the same sweep with Iin = x I_ref, iref held at 0.6 and 0.9 V by a source whose current the driver copies |
| ac | biases Iin at the middle of the in-bound range in x and runs AC from 1 kHz to 10 GHz |
| ac_inputs | the same AC run at each of the five mc inputs; no row judges it, and `signoff run` leaves it out |
| ac_sweep | the same AC run from x = -1.5 to 3 in steps of 0.025 at 20 points a decade, then around the least in-bound bandwidth at a quarter and a sixteenth of the step (for the datasheet, left out of `signoff run`) |
| outcomp | Iin at each of the five mc inputs while iout sweeps from 0 V to VDD in steps of 10 mV, giving the interval around VDD/2 where all five stay within 0.5 dB (for the datasheet, left out of `signoff run`) |
| settle | a transient with Iin stepped across segment 1's threshold and back (x = 0.77 to 1.09), then by as much within its on region and short of segment 2's knee (1.09 to 1.41), with 1 ns edges held 500 ns, giving the settling to 1% from the middle of each edge (for the datasheet, left out of `signoff run`) |
| mc | one mismatch sample a run; I0 from the sample's bias branch at Iin = 0, then Iin = x I0 at the five inputs, each judged against (I0/8) exp(x) |

The mc inputs lie at 10, 30, 50, 70 and 90% of the tt range that `segment` recorded: x = -0.808, 0.000, 0.809, 1.617 and 2.426.

The source vout holds iout at VDD/2 with no ac part, so the 100 fF load carries no signal current and changes no figure. The bandwidth is that of the output current into a short, and the three ac decks say so under their title line.

A point with Iout at or below zero is out of bound before any logarithm. The dc deck writes its sweep to dc.txt, and `tclsh rajex.tcl crosscheck` runs after it and measures the same sweep with `rajex::measure::range`.

The mc bench draws the input from the sample's own I0, as the specification defines the error. Until this change it drew Iin as x times the iref current, which put iref's mismatch times x into every figure. The test bench-exp-run-5.0 compares the bench with a second deck of the same netlist and seed at the 90% input (Iin set by hand to x I0 and the output read), within 0.01 points.

## Results

Run: `taskset -c 0-6 signoff run signoff/exp_sky130.toml` on 2026-12-24, on the design and views of this change (the run of `.ci/run` repeats it). The mc rows take 30 samples at each corner.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| range_db (dB) | at least 30 | 34.26 | 33.56 | 34.61 | met |
| bandwidth_mhz (MHz) | at least 20 | 57.42 | 46.76 | 68.51 | met |
| supply_ma (mA) | at most 1 | 0.461 | 0.371 | 0.557 | met |
| mc_sigma_pct_1 (%) | at most 4 | 1.66 | 1.74 | 1.58 | met |
| mc_sigma_pct_2 (%) | at most 4 | 1.47 | 1.55 | 1.39 | met |
| mc_sigma_pct_3 (%) | at most 4 | 1.11 | 1.20 | 1.02 | met |
| mc_sigma_pct_4 (%) | at most 4 | 1.06 | 1.17 | 0.97 | met |
| mc_sigma_pct_5 (%) | at most 4 | 1.48 | 1.65 | 1.31 | met |
| area_um2 (um2) | at most 20,000 | 13,159 | | | met |
| range_db_iref, iref 0.6 V (dB) | at least 30 | 33.99 | 33.38 | 34.26 | met |
| range_db_iref, iref 0.9 V (dB) | at least 30 | 33.55 | 32.88 | 33.86 | met |
| mc_relerr_worst_pct (%) | at most 15 | 6.62 | 6.77 | 7.42 | met |
| crosscheck_range_db (dB) | at most 0.2 | 0.0000 | 0.0000 | 0.0000 | met |
| range_db_40 (dB, stretch) | at least 40 | 34.26 | 33.56 | 34.61 | missed |
| range_db_temperature, -40 C / 125 C (dB, stretch) | at least 30 | 15.27 / 18.57 | 13.58 / 19.16 | 17.14 / 18.05 | missed |
| range_db_supply, 1.71 V / 1.89 V (dB, stretch) | at least 30 | 30.45 / 27.61 | 16.28 / 28.85 | 31.38 / 26.26 | missed at five of six |

Other dc figures: x_lo and x_hi are -1.214 and 2.845 at tt, -1.082 and 2.897 at ss, and -1.330 and 2.769 at ff. No interval touches an end of the sweep. V(iin) stays between 0.48 and 0.81 V over the in-bound range at every corner, which is the driver's output compliance. The output at Iin = 0 is 0.32 dB above I0/8 at each corner. The mid-range lies at x = 0.82, 0.91 and 0.72, just below segment 1's threshold, so the ac bench sees the core's own pole. The mean error of the 30 samples at the 90% input is 1.14, 2.00 and 0.03% at tt, ss and ff.

## Bandwidth at the five inputs

Run: `signoff sim signoff/exp_sky130.toml ac_inputs --corner tt,ss,ff -j 3` on 2026-12-24, on the extracted cell of this change. These figures gate nothing. Only the mid-range bandwidth is a row.

| Input | x | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|---|
| 10% | -0.808 | none (floor -1.05 dB) | none (floor -0.87 dB) | none (floor -1.23 dB) |
| 30% | 0.000 | 68.3 | 57.3 | 80.2 |
| 50% | 0.809 | 57.5 | 48.4 | 67.2 |
| 70% | 1.617 | 21.5 | 18.8 | 24.5 |
| 90% | 2.426 | 20.0 | 17.4 | 22.8 |

At the first input the response levels off about 1 dB down and never falls 3 dB by 10 GHz, because feedthrough from X to iout is as large as the small gain there, so no bandwidth is printed (L5 in `doc/design_review.rst`). Above segment 1's threshold the segment nodes set the bandwidth, and at the top two inputs it falls under 20 MHz at ss (L6). A VGA working near the top of the range must allow for that.

## From schematic to extraction

The schematic figures are those of the finger form, every finger its own device as Magic extracts it, from the `segment` run of `doc/segment.md` (range and supply), from `rajex::segment::bandwidth` on the finger form with and without the loop's wiring allowance, and from `tclsh rajex.tcl segment -mismatch -kit sky130 -samples 100 -corner ss -seed 1 -jobs 2` (sigma). The extracted figures are those of the results above.

| Figure | Schematic | Extracted |
|---|---|---|
| range_db at tt / ss / ff (dB) | 34.12 / 33.45 / 34.44 | 34.26 / 33.56 / 34.61 |
| supply_ma at tt / ss / ff (mA) | 0.463 / 0.373 / 0.561 | 0.461 / 0.371 / 0.557 |
| bandwidth_mhz at ss (MHz) | 53.7 bare, 49.3 with the allowance | 46.8 |
| sigma at the 90% input at ss (%) | 2.10 (100 samples) | 1.65 (30 samples) |
| worst sigma of the five inputs at ss (%) | 2.10 | 1.74 |

The range moved up by about 0.1 dB and the supply down by less than 1%. The wiring took 6.9 MHz off the mid-range bandwidth at ss, 2.5 MHz more than the loop's allowance predicted. The two sigmas come from different samples (the extracted runs set ngbehavior=hsa and draw other values from one seed), so their difference is within what 30 samples allow and says nothing about the layout.

## Gain error and output at tt

![exp_cell gain error and output at tt](exp_cell_dc_tt.png)

The plot is made by `make plots` (`doc/plots/exp_cell_dc.gp`, gnuplot) from the dc bench's sweep of the extracted cell at tt, run by `signoff sim signoff/exp_sky130.toml dc --corner tt`. The error stays within the 0.5 dB bound from x = -1.21 to 2.85. Segment 1's threshold shows as the kink at x = 0.93. Below the range the falling term and the square law's departure at cut-off hold the output up, and above it the segments grow only as fast as their own law.

## Notes on the measurements

- Both range measurements take the interval of the largest output range in dB. The range row's own description names the longest interval, and the two can differ when two intervals are within about 0.115 in x of each other. No such case arose here.
- The mc rows judge the sigma about the mean. The row mc_relerr_worst_pct makes every sample's error count too.
- `signoff run` runs ngspice with ngbehavior=hsa, and the finger-form runs of `segment -mismatch` do not. One seed draws a different sample in each, so the two sets of figures are not sample for sample alike (`doc/attempts.md`).
