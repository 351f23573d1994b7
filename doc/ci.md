# CI time

CI must end within 60 minutes on a machine with only 2 cores, and the SG13G2 sign-off and the benches of a core rail are still to come. We therefore hold the 2-core run to 50 minutes and the 8-core run to 25. A fresh clone of main at 5b522df, run as CI runs it but held to two cores, took 5,021 s (83 min 41 s) with SIGNOFF PASS. This note gives where that time went, what each change saved, and every figure that moved. The README's table gives the stage times of the runs that close the work.

## Where the time went

The 2-core run of 5b522df (`taskset -c 6,7`, empty HOME, CI=true) spent its time as follows.

| Stage | Seconds | Share |
|---|---|---|
| packages | 3 | 0% |
| derive | 527 | 10% |
| draw | 3 | 0% |
| segment -check | 121 | 2% |
| extract | 11 | 0% |
| mc-check | 323 | 6% |
| draw and extract again | 17 | 0% |
| tests | 685 | 14% |
| signoff run | 3,331 | 66% |

`signoff run` spent 22 s from the lock to pex, 2,561 s on the spec benches and 769 s on the faults. A profile of the spec benches was taken from a run of 5b522df's `signoff run --only spec` on four cores (run P below). The time of a bench run is the last write of its run.log less the write of its deck.

| Bench | Runs | ngspice time (s) | Longest run (s) |
|---|---|---|---|
| dc | 15 | 2,715 | 202 |
| dc_iref | 6 | 1,115 | 193 |
| ac | 3 | 529 | 179 |
| quad (300 samples) | 303 | 490 | 3.6 |
| mc (90 samples) | 90 | 263 | 3.5 |

The dc, dc_iref and ac runs each sweep the extracted exp_cell from x = -4 to 8 in steps of 0.01 (1,201 points), the ac bench to find mid-range. These 24 sweeps take 85% of the spec benches' time. Each sweep is slow because the kit's init file sets ngbehavior=hsa, and in that mode ngspice solves every point of a dc sweep from the start, with about 15 Newton iterations a point against 2.3 when it steps from the point before (`doc/mc.md`, Run time). One sample's sweep of the extracted cell took 196 s alone and 29 s in the default mode (`doc/mc.md`, Run time). We keep hsa, because signoff runs every bench under the kit's init file and the mc study must draw the same samples as signoff's mc bench.

The tests took 685 s because they ran one file after another, and mc_sim.test alone took 456 s of a 700 s test stage in run B0. Its test crosscheck-signoff ran a study of its own (2 samples, each a 1,201-point sweep) beside signoff's mc bench, although CI had just run `make mc-check`, the study's 4-sample form at the same seeds. derive already ran two ngspice runs at once on two cores, and its time is its runs.

## Changes

| Change | Stage | Before (s) | After (s) | Runs |
|---|---|---|---|---|
| The dc, dc_iref, ac and mc decks sweep in steps of 0.04 and sweep again in steps of 0.01 where it matters (below) | signoff (spec) | 2,561 | 976 | 5b522df, run C2 |
| | signoff (faults) | 769 | 231 | 5b522df, run C2 |
| | mc-check | 323 | 142 | 5b522df, run C2 |
| Test files run at once, one a core | tests | 685 | 287 | 5b522df, run C2 |
| crosscheck-signoff reads the run of `make mc-check` instead of making its own | tests | in the above | in the above | |
| `make test` draws and extracts only when the netlist is missing or older than the design files and the code | draw and extract again | 17 | 0 | 5b522df, run C2 |
| `-jobs` defaults to the cores that the process may use, in derive, segment, mc, datasheet, the test runner and the Makefile | all stages on 8 cores | 2,700 to 3,180 (45 to 53 min) | 954 (15 min 54 s) | 5b522df (the issue's runs), run C8 |
| A line at the end of each CI stage and each minute while it runs, and a line at least each minute from derive, segment, mc and the test runner | | | | |

On 2 cores `-jobs` was 2 before and is 2 now, so derive's time moved only with the load on the machine (527 s in the issue's run, 414 s in run C2). On 8 cores derive, segment -check and the tests now run eight at once, and mc-check four (its 4 samples).

### Coarse sweep with refined steps

The bound crossings are interpolated between sweep points, so the range needs fine steps only near a crossing. The dc, dc_iref, ac and mc decks now sweep x from -4 to 8 in steps of 0.04 (I0/25 in the dc and mc decks), 301 points. A step is then swept again at 0.01, and its three inner points merged into the table, where:

- its two ends lie on either side of the bound;
- either end's error lies within 0.1 dB of the bound;
- it holds one of the five mc inputs (the dc and mc decks).

Every crossing near which a coarse point comes within 0.1 dB of the bound, and every mc input, then lies between points 0.01 apart, as in a sweep of 0.01 throughout, and the range is measured from the merged table as before. The sweeps of the spec benches took a third of their time before (run C2 against run P, with the same way of timing as above).

| Bench | Runs | ngspice time, run P (s) | ngspice time, run C2 (s) | Longest run, run P (s) | Longest run, run C2 (s) |
|---|---|---|---|---|---|
| dc | 15 | 2,715 | 850 | 202 | 68 |
| dc_iref | 6 | 1,115 | 277 | 193 | 49 |
| ac | 3 | 529 | 155 | 179 | 55 |
| quad | 303 | 490 | 361 | 3.6 | 1.6 |
| mc | 90 | 263 | 251 | 3.5 | 3.4 |

Run P ran four runs at once beside other work, and run C2 two, so the quad and mc rows, which did not change, show how much the load alone moves a figure. Each fault of `signoff run` patches a copy of the project, draws it again and runs the check that must fail, which is range_db for two of the four, so the faults fell with the sweeps. segment's final sweep, whose ranges the segment files record and `segment -check` repeats, keeps steps of 0.01 throughout.

The plan's Benches section gives the dc bench steps of I0/100. The decks keep that step wherever a crossing or an mc input lies, and step four times as wide elsewhere, so this is a departure from the plan. A fresh reviewer who saw only the specification, the plan's Benches section and a note of the change ran both forms, and found T1 to T7 (`doc/design_review.rst`). A feature past the bound that is narrower than a coarse step, with both of its coarse neighbours more than 0.1 dB inside the bound, is not seen (T1), and the test dc-refine-spike in `tests/bench_dc.test` is a listed miss for it.

The dc tests of the made-up cell now run under the kit's init file, as signoff runs the benches. Each point is then solved from the start, the output no longer carries the 5e-5 that a step from the point before left, and dc-paper-13-printed (the paper's 13.03 dB case) passes and has left the list of known misses.

## Figures before and after

Run P is 5b522df's spec benches (steps of 0.01), and run C2 is the 2-core CI run of this change's commit (steps of 0.04, refined). Both read a netlist extracted from the same layout. The table gives each figure of the binding corners, and the largest change over all 15 dc runs (the stretch corners included), 6 dc_iref runs and 3 ac runs.

| Figure | Corner | Run P | Run C2 | Change |
|---|---|---|---|---|
| range_db (dB) | tt | 34.256525 | 34.256525 | 0.000000 |
| | ss | 33.558987 | 33.558990 | +0.000002 |
| | ff | 34.606777 | 34.606778 | +0.000000 |
| x_lo | ss | -1.081804 | -1.081804 | 0.000000 |
| x_hi | ss | 2.896946 | 2.896946 | 0.000000 |
| supply_ma (mA) | tt | 0.460568 | 0.460564 | -0.000004 |
| | ss | 0.371489 | 0.371485 | -0.000004 |
| | ff | 0.556913 | 0.556911 | -0.000001 |
| bandwidth_mhz (MHz) | tt | 57.423678 | 57.408248 | -0.015430 |
| | ss | 46.760632 | 46.749109 | -0.011523 |
| | ff | 68.505250 | 68.484091 | -0.021159 |
| x at mid-range (ac) | every corner | | | 0.000000 |
| range_db of dc_iref (dB) | ss, viref 0.9 V | 32.881174 | 32.881175 | +0.000000 |
| Largest change of range_db, 15 dc runs | ss, 1.71 V | 16.278755 | 16.278743 | -0.000012 |
| Largest change of x_lo or x_hi, 15 dc runs | ss, 1.71 V | | | -0.000001 |
| Largest change of supply_ma, 15 dc runs | ff, 125 C | | | -0.000006 |
| Largest change of range_db, 6 dc_iref runs | | | | 0.000000 |

Every range repeats to 0.00002 dB, well within 0.02 dB, and every crossing to 0.000001 in x. The coarse sweep can read the supply lower, because the largest current can fall between coarse points (T5), and it read it lower by 6 nA here. The bandwidth fell by 0.025 to 0.031% at the same mid-range input, which is within ngspice's reltol of 0.1%. Two later sign-off runs of the same design and dc and ac decks, each on its own draw and extraction, differed by as much (46.749 and 46.761 MHz at ss, `make signoff` at 02:01 and 02:45 UTC on 2026-12-25), with every dc figure equal. Two extractions of two draws of the same design split the iin net into a different RC network (472 lines of `diff` between the netlists). The change of deck is therefore not shown to cause the bandwidth's move. The review read the ac bench's bias point moving by up to 0.0002 in x (T6).

The mc study's short form (4 samples at ss, seed 1) gave these relative errors, run MP with steps of 0.01 and run C2 with the refined steps.

| Sample | Run | relerr_pct_1 | relerr_pct_2 | relerr_pct_3 | relerr_pct_4 | relerr_pct_5 | range_db |
|---|---|---|---|---|---|---|---|
| 1 | MP | 1.82626 | 5.21369 | 0.12616 | 3.63592 | 2.76032 | 11.9246 |
| | C2 | 1.82626 | 5.21369 | 0.12616 | 3.63592 | 2.76032 | 11.9246 |
| 2 | MP | 3.63111 | 6.62253 | 0.96108 | 2.13961 | 1.36788 | 19.8725 |
| | C2 | 3.63111 | 6.62254 | 0.96107 | 2.13961 | 1.36787 | 19.8725 |
| 3 | MP | 3.60075 | 5.54028 | 0.20937 | 2.65366 | 3.33842 | 21.6003 |
| | C2 | 3.60076 | 5.54028 | 0.20938 | 2.65366 | 3.33842 | 21.6003 |
| 4 | MP | 0.83662 | 3.59487 | -1.18122 | 1.90986 | 3.23136 | 33.7383 |
| | C2 | 0.83662 | 3.59487 | -1.18122 | 1.90986 | 3.23136 | 33.7383 |

No error moved by more than 0.00001 points, well within 0.02 points, and no range moved in the printed digits. The study's sigma, mean and range yield are taken from these samples and did not move either.

## The planted case of the test made cheaper

crosscheck-signoff now reads the study's run that `make mc-check` made, when that run is of the same netlist, command and sweep and is newer than the code, and makes its own run otherwise. It was run once against a deliberate test bug, a patch to a copy of the project that gives each sample's deck the seed after its own, so the study's samples are no longer signoff's. The copy was drawn and extracted, and `tests/mc_sim.test` was run on two cores (run T below). With no study run at hand, crosscheck-signoff made the 4-sample run with the patched code, as `make mc-check` would in CI, and failed with `0 0 4` against `1 1 4`: both the errors and the sigma were more than 0.01 points from signoff's. jobs-repeat and contributors-finger-form in the same file failed too. The patch was run once, by hand, and is not part of CI. Its text was:

    Deliberate test bug, for a single run of crosscheck-signoff by hand. It is
    never applied to the product. Each sample's deck takes the seed after its
    own, so the study's samples differ from signoff's mc bench on the same seeds.
    
    --- a/lib/mc.tcl
    +++ b/lib/mc.tcl
    @@ -531 +531 @@
    -            set seed [expr {$first + $sample - 1}]
    +            set seed [expr {$first + $sample}]

The test's run time fell with it. mc_sim.test took 456 s of the test stage in run B0, and the tests stage as a whole took 287 s in run C2, with every test file running beside another.

## Runs

| Run | What | Where |
|---|---|---|
| B0 | `.ci/run` of 5b522df on cores 0 and 1 (`taskset -c 0,1`), empty HOME, CI=true | a fresh clone, 2026-12-24 |
| P | `signoff run signoff/exp_sky130.toml --only spec` of 5b522df, after derive, draw and `make extract`, on cores 4 to 7 beside other runs | a fresh clone, 2026-12-24 |
| MP | `tclsh rajex.tcl mc -kit sky130 -runs 4 -seed 1 -corner ss -jobs 4` of 5b522df, after run P | the same clone |
| C2 | `.ci/run` of 3beab32 on cores 0 and 1 (`taskset -c 0,1`), empty HOME, CI=true | a fresh clone, 2026-12-24 |
| T | `tests/all.tcl -jobs 2 tests/mc_sim.test` on a copy of 05b2347 with the planted patch, on cores 2 and 3 | a fresh clone, 2026-12-24 |
| C8 | `.ci/run` of 3c53f1a on all 8 cores, with nothing else running, empty HOME, CI=true | a fresh clone, 2026-12-25 |
