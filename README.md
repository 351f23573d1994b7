# Rajex

Rajex sizes, draws and signs off a range-segmented current-mode exponential cell on an open PDK. The cell follows "Design of a range-segmented CMOS current-mode exponential circuit" (Cheng, Lin and Chen, Sections 2 to 4), with a Taylor core whose branch weights are all positive. The first kit is SKY130 (sky130_fd_pr__nfet_01v8 and pfet_01v8 at 1.8 V). SG13G2 comes next.

Two cells are drawn. quad_cell is the quadratic cell with its bias branch and the two copies that feed the output, measured after extraction by its own bench at tt, ss and ff (`doc/quad_cell.md`). exp_cell is the positive Taylor core with its output, the falling-term mirror, the iref pin and the plug-in segments that `segment` chooses (`doc/segment.md`), drawn whole and measured after extraction by its dc, dc_iref, ac, ac_inputs and mc benches (`doc/exp_cell.md`). Its datasheet, `doc/datasheet.md`, adds the benches ac_sweep (bandwidth over the input), outcomp (output compliance) and settle (settling across segment 1's threshold).

## Set-up on a fresh machine

Rajex needs tclsh 8.6 with tcllib, ngspice, Magic, Netgen, xschem and gnuplot on PATH, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job (derive, draw and sign-off on SKY130 with the defaults):

    sudo apt-get install -y tcl tcllib make rsync patch gnuplot-nox && make all

The tests (they read the extracted netlist, which `make test` draws and extracts first when it is missing or older than the design files and the code):

    sudo apt-get install -y tcl tcllib make rsync patch gnuplot-nox && make test

The test runner runs the test files at once, one a core, and ends with a line `N passed, N failed`. A test listed in `tests/known_misses.txt` is reported but does not fail the run. CI runs `.ci/run`, which installs the packages, builds everything from source into build/, extracts exp_cell once, sweeps the committed segments again (`segment -check`), runs a 4-sample form of the `mc` study at ss, runs the tests and `signoff run signoff/exp_sky130.toml`, and prints `signoff/pending`. A full `segment` run takes longer than 20 minutes on 2 cores, so CI does not search for the segments again (`doc/segment.md` gives the times).

Each stage of `.ci/run` ends with a line such as `ci: stage derive      414 s`, also when it fails, says each minute that it still runs (`ci: stage signoff running, 120 s`), and the run ends with `ci: all stages N s`. Every `-jobs` option defaults to the cores that the process may use (its CPU affinity, as `nproc` counts them), with one thread a ngspice run, so CI needs no option to use the machine it is given. A command that runs longer than a minute (`derive`, `segment`, `mc`) prints a line as each of its ngspice runs ends, with what it is doing and how many of how many runs have ended, and a line that the others still run after 50 s in which none ended. `doc/ci.md` gives where CI's time goes and what each change to it measured.

### CI time

Each column is one run of `.ci/run` on a fresh clone, with an empty HOME and CI=true. The 2-core runs were held to two cores with `taskset`, the run of 5b522df on cores 6 and 7 and run C2 on cores 0 and 1, and run C8 had the machine's 8 cores to itself. Every run ended with SIGNOFF PASS. `doc/ci.md` names the runs and gives what moved.

| Stage | 5b522df, 2 cores (s) | 3beab32, 2 cores, run C2 (s) | 3c53f1a, 8 cores, run C8 (s) |
|---|---|---|---|
| packages | 3 | 0 | 0 |
| derive | 527 | 414 | 225 |
| draw | 3 | 3 | 2 |
| segment -check | 121 | 106 | 60 |
| extract | 11 | 12 | 12 |
| mc-check | 323 | 142 | 72 |
| draw and extract again | 17 | not a stage | not a stage |
| tests | 685 | 287 | 120 |
| signoff run | 3,331 | 1,208 | 462 |
| all stages | 5,021 (83 min 41 s) | 2,172 (36 min 12 s) | 954 (15 min 54 s) |

## Commands

| Command | Does |
|---|---|
| `tclsh rajex.tcl derive -kit sky130 -vdd 1.8 -i0 40u` | chooses the channel length, K_p/K_n, k and the branch weights by simulation at tt, ss and ff, prints the predicted X pole, core range and mismatch, and writes `build/sky130/core.tcl` (`-o design` writes `design/sky130/core.tcl`; `-length L` tries one length only; `-jobs N` runs N ngspice runs at once, one a core by default). It takes about 7 minutes on 2 cores and 4 on 8 (`doc/ci.md`). |
| `tclsh rajex.tcl segment -kit sky130 -err 0.5 -maxseg 5` | runs the segment selection loop on `design/sky130/core.tcl` at tt, ss and ff, for the mixed design and the all-linear and all-quadratic variants, prints their ranges side by side, and writes `build/sky130/segments.tcl`, `segments_linear.tcl` and `segments_quadratic.tcl` (`-o design` writes them in `design/sky130/`; `-variant` runs one; `-jobs N` keeps N ngspice sessions at once, one a core by default; `-benchmark 1` runs the loop and a plain grid search one after the other and reports both). |
| `tclsh rajex.tcl segment -check -kit sky130` | sweeps the committed segment files again at tt, ss and ff, on Rajex's netlist and with the dc bench, and fails unless Rajex's ranges repeat the recorded ones within 0.05 dB and agree with the dc bench's within 0.2 dB |
| `tclsh rajex.tcl segment -mismatch -kit sky130 -samples 100 -corner ss` | runs the mc bench on the finger form of exp_cell with the kit's mismatch models, one sample a seed from `-seed` on, and prints the mean, sigma and largest error at each input (`-segments FILE` takes another segment file, `-jobs N` as above) |
| `tclsh rajex.tcl mc -kit sky130 -runs 40 -seed 11` | the Monte Carlo study of the extracted exp_cell with the kit's mismatch models (`doc/mc.md`). Each sample is the dc bench's sweep with I0 read from the sample's own bias branch. It reports the mean and sigma of relative error at the five mc inputs, the worst sample and the range yield (the share of samples that keep 30 dB within 0.5 dB, with the least range and the 5th percentile) at tt, ss and ff, and writes `runs/mc-sky130-11/` with report.md, samples.csv and relerr_hist.png. Sample k has seed S + k - 1 at every corner, so `-jobs` changes no figure. `-corner` runs one corner, `-jobs J` J ngspice runs at once (one a core by default), `-netlist FILE` reads another netlist, and `-contributors C` adds the sigma of each device group at corner C. It reads `build/sky130/extracted/exp_cell.spice`, which `make extract` copies from `signoff extract` |
| `tclsh rajex.tcl draw -kit sky130` | writes the xschem schematic and symbol, the xschem netlist, Rajex's own netlist, and the Magic script and GDS of quad_cell and exp_cell, and the benches quad_cell, dc, dc_iref, ac, ac_inputs, ac_sweep, outcomp, settle and mc, all under build/sky130/. exp_cell needs `design/sky130/segments.tcl` (`-o design` also renews `xschem/sky130/` and `benches/sky130/`) |
| `tclsh rajex.tcl crosscheck ?FOLDER?` | measures the range of a dc bench run's sweep (FOLDER/dc.txt, default $SIGNOFF_DIR) with Rajex's own measurement and prints it and its difference from the deck's range; signoff runs it after every dc run |
| `tclsh rajex.tcl datasheet -kit sky130` | runs the dc, ac, ac_inputs, ac_sweep, outcomp and settle benches at tt, ss and ff on the extracted exp_cell (`signoff sim`, into build/signoff/datasheet_sky130/), and writes `doc/datasheet.md` from `doc/datasheet.md.in`, with the specification table of the sign-off run in build/signoff/exp_sky130/ and the plots of `doc/plots/datasheet_*.gp`. It fails unless that sign-off run judged the same layout and dc and ac benches. `-signoff DIR` names another sign-off run, `-sim DIR` takes bench runs already made, and `-jobs J` runs J ngspice runs at once (one a core by default). |
| `tclsh rajex.tcl signoff -kit sky130` | runs `signoff run signoff/exp_sky130.toml` and passes its output and exit status through |

`make design` renews the committed design files and views (derive, segment and draw with `-o design`). `signoff run` compares the core design file and the views with what CI rebuilds, and `segment -check` holds the segment files. `make segment-benchmark` runs the loop against a plain grid search for `doc/segment.md`.

`make extract` writes the RC-extracted netlist of exp_cell that `mc` reads. It runs `signoff extract signoff/exp_sky130.toml exp_cell` on the layout that `draw` wrote, the same extraction that `signoff run` simulates, and copies the netlist to `build/sky130/extracted/exp_cell.spice`. `make mc` runs the 40-sample study of `doc/mc.md` with the contributors at ss. It takes hours (`doc/mc.md` gives the run times), so CI runs only a 4-sample form at ss (`make mc-check`).

`make datasheet` writes `doc/datasheet.md`, the datasheet that a designer picks the cell up with, and its plots, with every figure naming its run. It reads the sign-off run of the last `make signoff` and runs the benches itself. Its run of 2026-12-25, named in the datasheet, took 9 min 23 s with `JOBS=6` on 6 cores, while another job used the other two. CI does not run it. The tests run the generator on a made-up project, and each datasheet bench on made-up cells whose figures are known by hand (`tests/bench_sheet.test`).

`make plots` makes the figures of `doc/exp_cell.md` and `doc/segment.md` (the schematic with xschem, the layout with the klayout Python module of `$PYTHON_EXE`, and the gain error with gnuplot from the Debian package gnuplot-nox). `make crossings` runs exp_cell's dc and ac benches on the extracted cell at the 27 crossings of tt, ss and ff, -40, 27 and 125 C and 1.71, 1.8 and 1.89 V, and at two crossings of transistors against passives, with quad_cell's bench at the same crossings and the mismatch runs at ss and -40 C (`signoff/crossings_sky130.toml`, `doc/crossings.md`). CI does not run it. It took about an hour at 4 ngspice runs (`CROSSING_JOBS`) when the dc bench still swept in steps of 0.01 throughout (`doc/ci.md`), and has not been run since.

`draw` also writes the LEF abstract of each cell with Magic. exp_cell's is committed as `lef/sky130/exp_cell.lef`, and `signoff run` judges it with its lef check.

## Specification

The specification is the locked limits file `signoff/exp_sky130.limits.toml`, a copy of the shared lock (`rsync -rl --exclude pending ../shared/lock/ .`). `signoff/exp_sky130.toml` includes it and adds the project's own rows: `range_db_iref`, `mc_relerr_worst_pct`, `crosscheck_range_db`, and the quad_cell rows that hold the copies' drain-voltage error, the X pole and the mismatch budgets of the core. Rows not met yet, and parts not built yet, are listed in `signoff/pending`.
