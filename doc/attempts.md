# Attempts on the Monte Carlo margin and the bandwidth of exp_cell

Review item S1 asked for a sigma of relative output error of 3.0% or less at the 90% input (x = 3.19) at ss, on 100 samples of the segmented schematic, by raising the units of the devices off X while keeping every ratio. Review item S2 asked that the mid-range bandwidth at ss stay at 20 MHz or more after extraction, with room. The two pull against each other, because every unit added to a copy of the shared pair loads the slow nodes sr and z_i. This note records each attempt, its figures and the run that made them. The locked rows are 4% for every sigma and 20 MHz for the bandwidth, and neither changes.

No attempt on the three-segment design reached 3.0%. Extraction made it worse: the signoff run's 30 samples on the extracted three-segment cell gave 4.16, 4.68 and 3.66% at the 90% input at tt, ss and ff, over the 4% row. The design that is drawn now gives MDR and every MR a 3.89 um channel and keeps two segments (attempt 7). On 100 finger-form samples at ss its 90% input (x = 2.43) has a sigma of 2.10%, and the extracted rows read 1.65% at ss. The range falls from 40.9 to 33.5 dB at ss, which still meets the 30 dB row.

## Runs

Every Monte Carlo run is `segment -mismatch` on the finger form of the cell with the kit's mismatch models, 100 samples with one seed a sample (seeds 1 to 100), for example

    tclsh rajex.tcl segment -mismatch -kit sky130 -samples 100 -corner ss -seed 1 -jobs 3 -segments FILE

The attempt files of attempts 1 to 3 are copies of `design/sky130/segments.tcl` with `pair {units 8 diode D}` and `copy D` in every segment and nothing else changed, so they keep the thresholds that the loop chose for 8 units. Their bandwidth and ranges come from `rajex::segment::bandwidth` and `rajex::segment::figures` on the finger form, without the wiring allowance. Attempts 4 and 5 run the whole selection loop again with the rising side's nfets raised, `segment -variant mixed -rise N`, so that the thresholds are chosen for the new units.

## Results at ss

Sigma (%) of the relative output error at the five inputs at ss.

| Attempt | Units changed | x = -0.72 | 0.25 | 1.23 | 2.21 | 3.19 (90%) | Mean at 90% | ss bandwidth | Worst range |
|---|---|---|---|---|---|---|---|---|---|
| base | none (8) | 1.711 | 1.467 | 1.745 | 2.579 | 3.278 | 3.389 | 27.23 MHz | 40.93 dB |
| 1 | MDR, MDF, MR_i, MF_i at 16 | 1.711 | 1.467 | 1.490 | 2.475 | 3.229 | 5.292 | 24.86 MHz | 41.53 dB |
| 2 | the same at 24 | 1.711 | 1.467 | 1.496 | 2.712 | 3.298 | 5.836 | 9.35 MHz | 35.82 dB |
| 3 | the same at 32 | 1.711 | 1.467 | 1.318 | 2.473 | 3.141 | 6.884 | 4.39 MHz | 35.05 dB |

The first two inputs lie below the segments' thresholds, so they show the core alone and do not move. Attempts 1 to 3 add 4 (D - 8) nfet and as many pfet units. All three pass the 0.9 mA supply ceiling of the loop at ff (0.948, 0.967 and 0.976 mA against 0.882 mA), attempt 1 falls under the loop's bandwidth floor, and at 24 and 32 units the ss range ends below the 90% input.

| Attempt | Units changed | Loop result with the wiring allowance and a 23 MHz floor |
|---|---|---|
| 4 | MDR and MR_i at 16 | two linear segments, 30.51 dB at ss; every third segment tried was 13.4 to 15.0 MHz |
| 5 | MDR and MR_i at 24 | two linear segments, 30.58 dB at ss; every third segment tried was 6.4 to 7.9 MHz |
| 6 | none (8) | the base design's first two segments, 33.46 dB at ss; the best third segment was 22.3 MHz |

Attempts 4 to 6 were run in copies of the repository as `tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5 -variant mixed -jobs 2 -rise N`, at the code of this change with the floor at 23 MHz. Attempt 6 decided the floor (see below). The base design at tt and ff gives 2.897% and 2.533% at the 90% input (100 samples each).

## The long rising copies

| Attempt | Design | Sigma at the 90% input at ss | Range at ss | Mid-range bandwidth at ss |
|---|---|---|---|---|
| 3-segment, unit copies, extracted | base | 4.68% (30 samples, signoff run) | 41.45 dB | 21.9 MHz |
| 2-segment, unit copies, extracted | attempt 6's segments | 4.14% (30 samples, signoff sim) | 33.56 dB | |
| 7: 2-segment, MDR and MR at 3.89 um, extracted | the design | 1.65% (30 samples, signoff run) | 33.56 dB | 46.8 MHz |

The first row's sigma is from a `signoff run` of the three-segment cell with the straps and planes, stopped after its mc samples, and its range and bandwidth from `signoff sim signoff/exp_sky130.toml dc ac --corner tt,ss,ff` of the same cell. The second from `signoff sim signoff/exp_sky130.toml mc --corner tt,ss,ff` in a copy of the repository holding attempt 6's segment file. Attempt 7's segments come from `segment -maxseg 5` with `length_rise` 3.89 um (`doc/segment.md`): the loop kept the same two segments and refused every third one on bandwidth (13.5 to 15.2 MHz with the allowance). Its figures are the sign-off run of `doc/exp_cell.md`.

On the finger form of the two-segment design at ss (100 samples, hsa as `signoff run` sets it, one-off runs), the copies made 1.95% of the 2.69% at the 90% input and the pair 1.05%. A copy's error from its threshold goes as one over its length, so 3.89 um in place of 1.8 um roughly halves the copies' part.

## Which devices set the error

We ran the mc bench with the mismatch of one group of devices at a time, 100 samples at ss on the base design. The other devices were given a mismatch scale so large that their draws vanish (the kit divides each draw by the square root of the instance's `mult`). These runs used a one-off script that is not kept in the repository. A second one-off script, which used copies of the kit's models with the mismatch switch at zero, gave the same figures to two digits.

| Group with mismatch | Devices | Sigma at 90% (%) |
|---|---|---|
| core | M1 to M8, M11 | 1.70 |
| pair | MSP, MSN | 1.56 |
| copies | MDR, MDF, MR_i, MF_i | 2.13 |
| thresholds | MT_i | 0.70 |
| diodes and outputs | MA_i, MB_i, MO_i | 0.48 |

They add in quadrature to 3.26%, against 3.28% with every device drawn. The copies are the largest part, yet 32 units leave it at 2.18%. At the 90% input each finger of MDR carries 7.1 uA at 8 units, in strong inversion (0.31 V overdrive, gm/Id of 5.8 /V), and 1.8 uA at 32 units (0.14 V, 11.4 /V). A copy's current error goes as gm/Id times the threshold sigma, which falls as one over the square root of the units, so (gm/Id)/sqrt(D) is 2.06 at 8 units and 2.02 at 32. At a fixed current and length, parallel fingers do not reduce it. A longer channel for the copies, or a smaller share of the output through the pair, would. Both change the unit device or the segments' scale, and neither was tried here.

## Extracted against finger form

The same two-segment design spread more after extraction. With ngbehavior=hsa, the output at x = 2.45 and ss had a sigma of 3.44% over 100 samples of the extracted netlist and 2.76% of the finger form, and 4.21% and 2.68% over the first 30 seeds (one-off runs of an operating-point deck). Without hsa the first 30 seeds gave 2.63% and 2.49%. The cause was not found (L2 in `doc/design_review.rst`).

## The bandwidth floor

The loop's ac check now adds a wiring allowance on iin, sr, sf, fall and each z node, about 1.2 times the wiring that `signoff run` extracts from the drawn cell (`doc/segment.md`). On the base design this check gives 22.3 MHz at ss, against 21.9 MHz on the extracted cell and 27.2 MHz on the bare schematic. With a 23 MHz floor the loop keeps only two segments (attempt 6, 33.46 dB at ss). A floor of 22 MHz keeps the base design's third segment and 40.9 dB at ss, with the extracted bandwidth 1.9 MHz above its 20 MHz row, so the floor is 22 MHz. With the long rising copies of attempt 7 the third segment falls under it anyway.

## Range under mismatch

The `mc` study (`doc/mc.md`) measured the range of every sample of the extracted cell. The range row (30 dB at tt, ss and ff) is met by the nominal cell, but 72.0% of 200 samples at ss keep 30 dB, with a least range of 8.28 dB (design review M2). No row judges the range under mismatch, and no design attempt on it was made in this change. The fixes proposed are those of S3: a guard band that covers the sigma at the error's peaks, or scoring the segments on a few mismatch samples. Each costs range, so it is left to a change of the segments.
