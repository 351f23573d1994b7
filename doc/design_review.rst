Design review
=============

The plan was reviewed once before design work started, by three reviewers who saw only the requirements and the plan (R1 to R9), and its change to a Taylor core with positive weights was reviewed by one more (P1 to P3). A second reading of the plan and the specification, with no simulation, found Q1. Its fix, the iref pin, was reviewed by a fresh reviewer who saw only the specification, the plan with the record of its earlier review, and the change, and who made five small ngspice runs on the bias branch as sized by ``derive`` (I1 to I8). The change to ``derive``'s sizing rule (the length from the X pole and measured matching, the finger form, and the trim of K_p/K_n and the weights) was reviewed by another fresh reviewer who saw only the specification, the plan with its review record, and a note of the change, and who ran small one-thread ngspice sweeps, AC runs and 30-sample mismatch runs of the sized core (D1 to D8). The crossing runs of quad_cell's bench found C1 and C2, and their rerun with exp_cell found C3 to C5. A fresh reviewer who read only the specification, the plan with its review record and a note of exp_cell, and who made small one-thread ngspice runs of the built cell, found E1 to E11. The plug-in segments and the selection loop were reviewed by another fresh reviewer, who read only the specification, the plan with its review record and a note of the segment circuit and its run, and who made small one-thread ngspice runs of the segmented cell's netlists (dc sweeps, ac runs, 30-sample mismatch runs and one transient), found S1 to S6. The crossing runs of the segmented cell's schematic found C6 and C7. Laying out and extracting the segmented cell found L1 to L6. A fresh reviewer who read only the specification, the plan with its review record and a note of the layout, and who made small one-thread ngspice runs of the extracted cell, found V1 to V7. It also read the headroom of the devices and the run time of the benches, and found no failing case in either. Building and running the ``mc`` study of the extracted cell found M1 and M2. The crossing runs of the extracted segmented cell at the 27 crossings of process, temperature and supply found C8 to C14. The change of the dc, dc_iref, ac and mc decks to a sweep in steps of 0.04 that is swept again in steps of 0.01 where it matters, made to bring CI within its time (``doc/ci.md``), was reviewed by a fresh reviewer who saw only the specification, the plan's Benches section and a note of the change, and who made small one-thread ngspice runs of both forms of the decks on the extracted cell (T1 to T7). A report that ran the iref form of the extracted cell over temperature and supply found U1. The table keeps each failing case, how severe it is, what we did about it and what covers it. Where the covering test or run belongs to a later part of the work, the part is named as in the plan's order of work:

1. quad_cell, ``derive`` for SKY130, the repository and CI
2. exp_cell with the positive core, the dc, ac and mc benches and the range measurement
3. ``segment`` with both plug-in types, corner scoring and the supply ceiling
4. the full cell layout, the three faults and the binding rows at every corner
5. the ``mc`` study (this part), the datasheet, the crossing study and SG13G2 sizing
6. the SG13G2 layout and the VGA

A covering item marked *not built yet* is still listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A copy at another drain voltage than its diode carries a different current (nfet +1.8%, pfet -0.8% at 0.9 V). In the subtractive forms this put the output at x = 0 4.7 to 22.7 dB low.
     - high
     - The positive core subtracts nothing, so the error appears at its own size. A copy whose error moves the output by more than 1% at a binding corner gets a cascode, with its diode cascoded alike.
     - The rows quad_drain_rise_out_pct and quad_drain_fall_out_pct of the quad_cell bench on the extracted cell at tt, ss and ff (built): the largest shares are 0.58% and 0.21%, so no cascode was added (``doc/quad_cell.md``). exp_cell's dc bench on the extracted cell (built): the output at x = 0 is 0.30 dB above I0/8 at tt, ss and ff, and the fresh review of exp_cell measured M7's drain error at -0.1% (E7).
   * - R2
     - A range tuned at tt splits at ss or ff (ss out of bound from x = 0.33 to 1.06 in the subtractive core).
     - high
     - ``segment`` scores each candidate by its smallest contiguous range over tt, ss and ff against the bound less a 0.1 dB guard band.
     - The tests score-* and ranked-worst-corner in ``tests/segment.test`` (built). In the ``segment`` run of ``doc/segment.md`` ss was the worst corner at every step, and the all-quadratic variant held 37.9 dB at tt against 25.3 dB at ss from its third step. range_db on the extracted exp_cell (built, 33.56 dB at ss and 34.26 and 34.61 dB at tt and ff).
   * - R3
     - A core-to-replica difference d appears as 8 d on the output of the subtractive forms (sigma of d 1.81%).
     - high
     - The positive core has no replica term with weight 8. M3 and M4 are drawn from the unit devices of M1 and M2, with their halves on both sides of the quads so that all three devices of an array share one centroid.
     - The common-centroid pattern test in ``tests/layout.test`` (built). The row quad_sigma_replica_pct, 100 samples at tt, ss and ff on the extracted cell (built, 0.75% at ss against derive's 0.79%). The mc rows on the extracted exp_cell, 30 samples at tt, ss and ff (built, 1.20% at ss at the input x = 0.81).
   * - R4
     - An output at or below zero aborts ngspice's log10 and Tcl's log10, so a fault becomes a crash.
     - high
     - Such points are out of bound before the logarithm, in the deck and in the Tcl measurement.
     - The tests nonpositive-inside in ``tests/measure.test``, dc-nonpositive-away and dc-nonpositive-beside in ``tests/bench_dc.test`` (the dc deck's control script on made-up cells), and bench-exp-made-3.2 (the mc deck refuses a cell with no output) (built). The faults m5_oversize and segment_flipped, which must fail spec:range_db on the rebuilt cell (built).
   * - R5
     - The Monte Carlo and bandwidth rows cannot both be met with the subtractive forms at 40 uA.
     - high
     - The positive core is drawn, and the merged form is kept for comparison. Attempts at a missed row are recorded in doc/attempts.md, and a row is declared out of reach only after analysis and three attempts.
     - The rows mc_sigma_pct_1 to _5 on the extracted segmented exp_cell (built, at most 1.74% at ss against 4%, ``doc/exp_cell.md``). The ``mc`` study (part 5, *not built yet*).
   * - R6
     - Supply and output swing at the top of the range at ff (1.03 mA at x = 4.95).
     - high
     - The load holds iout at VDD/2. ``segment`` rejects a candidate whose supply at ff passes 0.9 mA in its range.
     - The supply tests in ``tests/segment.test`` (0.8999 and 0.9001 mA, built). The three-segment design of the earlier ``segment`` run reached 0.882 mA at ff on the schematic. supply_ma on the extracted exp_cell (built, 0.557 mA at ff).
   * - R7
     - The X pole at ss falls below 20 MHz with 9.5 pF on X, and per-segment input pairs nearly double the gate on X.
     - medium
     - X is sized for 20 MHz at ss after extraction, with one shared segment pair on X. ``derive`` budgets X from the simulated conductance: the core may take half of X's capacitance, so its own pole at ss must reach 50 MHz with a 200 fF wiring allowance, and it asks 5% more. ``segment`` refuses a pair that loads X beyond the other half.
     - The test x-pole-ac in ``tests/derive_sim.test`` (derive's predicted pole against an AC run, built), and the row quad_x_pole_mhz on the extracted cell (built, 78.8 MHz at ss). bandwidth_mhz on the extracted core-only cell before the segments (142.5 MHz at ss; E2 says what it measures). The shared pair of 8 units loads X with 416 fF at ss against a share of 1,258 fF, and the test x-load-hand holds that load to a hand figure (built). bandwidth_mhz on the extracted segmented exp_cell (built, 46.8 MHz at ss).
   * - R8
     - Matching scaled from one coefficient, and the nfet bin with L from 4 to 8 um at W of 7 um or more matches worse.
     - medium
     - ``derive`` simulates each candidate length as drawn, every finger its own device, with a 30-sample mismatch run of the whole cell at its operating current, and refuses a candidate in that bin. The chosen L is 1.8 um.
     - The tests sigma-rise-committed, sigma-rise-doubled, sigma-geometries-apart and sigma-fall-committed (derive against a separate pair run, within a factor of 1.6), and the bin tests of ``pick_length`` and ``avoided``, in ``tests/derive_sim.test`` (built).
   * - R9
     - ``segment`` needed a netlist that only ``draw`` writes, and CI's ``derive`` overwrote the committed design file.
     - medium
     - Every command writes to build/ unless given ``-o design``, ``segment`` writes its own netlists, and ``[[rebuilt]]`` compares the committed design file and xschem views with CI's rebuild. A full ``segment`` run takes 26.5 minutes on 2 cores, so CI sweeps the committed segment files again with ``segment -check`` instead of ``[[rebuilt]]``.
     - ``[[rebuilt]]`` in ``signoff run`` for ``design/sky130/core.tcl`` and the xschem views, the netgen comparison of the xschem and Rajex netlists in ``tests/schematic.test`` and ``tests/segment_schematic.test``, and ``segment -check`` in CI (built).
   * - P1
     - The positive core at balanced K stays in bound over 10.3 dB, not the 12.9 dB first quoted.
     - medium
     - ``derive`` sets K_p/K_n, k and the two branch weights by simulation, scored at the worst of tt, ss and ff, and quotes only what it simulated (15.94, 15.40 and 16.44 dB, ``doc/derive.md``).
     - The tests core-range-tt, core-range-ss and core-range-ff in ``tests/derive_sim.test`` (the written core against a separate dc run, built), and the weight search tests in ``tests/derive.test`` (built).
   * - P2
     - A rectifier just above its threshold at mid-range has a slow pole and pulls the bandwidth under 20 MHz.
     - medium
     - ``segment`` runs the ac bench at ss, with a wiring allowance taken from the extracted cell, on the best candidates in turn and keeps the first at 22 MHz or more. No standing current is drawn for a linear segment's diode, because in this topology it only moves the threshold. The quadratic type carries I0a in both diodes at its threshold.
     - The bandwidth tests in ``tests/segment.test`` (21.99 and 22.01 MHz, built). bandwidth_mhz on the extracted exp_cell (built): 46.8 MHz at ss, with mid-range below segment 1's threshold (``doc/exp_cell.md``).
   * - P3
     - M1/M5 and M2/M6 cannot be one-to-one quads at the positive core's ratios.
     - medium
     - Every device is split into two equal halves on the diagonal, with the M3 and M4 halves on both sides. ``derive`` draws k as a ratio of whole unit counts at or above 2 sqrt(2) and recomputes the weights for it.
     - The common-centroid pattern test in ``tests/layout.test`` and the drawn-ratio tests in ``tests/derive.test`` (built).
   * - Q1
     - The driver cannot know I0, which no pin delivers. With the simulated bias currents of the ``derive`` run in ``doc/derive.md``, a fixed 120 uA input is x = 3.0 at tt, 3.85 at ss and 2.38 at ff, and the ideal output spreads from 68 to 183 uA (8.6 dB), while every row passes because each bench rescales Iin to the I0 it has just read.
     - high
     - exp_cell gets a pin iref that sources a copy of I0, and the driver scales Iin from it. The project row range_db_iref runs the dc bench with Iin drawn as x times the iref current and holds it to 30 dB.
     - range_db_iref on the extracted exp_cell (built, 16.88 dB at ss and 0.9 V, pending with range_db until the segments exist). The spread of I0 is shown by the ``derive`` run.
   * - I1
     - The iref voltage was not stated. Held at the bias node's voltage the row repeats range_db, and held at 1.2 V the copy's +3.2% error tilts an ideal exponential out of bound above x = 2.76.
     - high
     - The pin is specified for 0.6 to 0.9 V, and range_db_iref runs at both ends (copy error -0.78% and +1.34% at tt in the review's run).
     - range_db_iref at both ends (built): the core's range moves by at most 0.26 dB from 0.6 to 0.9 V.
   * - I2
     - A sinking nfet copy forces an extra pfet-to-nfet stage in a driver that draws current out of x.
     - medium
     - iref sources a pfet copy of M3 from vdd, which also matched better (0.66% against 0.86% sigma in the review's 30-sample runs).
     - The pin table in ``doc/design.md``. The netlist, schematic and layout of exp_cell (built).
   * - I3
     - No row saw the copy's mismatch, which adds about 1.9% sigma at the 90% input by the review's estimate.
     - medium
     - The copy sits in M3's common-centroid array. The mc bench drew its input from iref when this was written. Since the segmented cell (V5) it draws the input as x times the sample's own I0, as the specification defines the error, so no row sees the copy's mismatch now.
     - Listed here. The ``mc`` study (part 5, not built yet) can read it apart.
   * - I4
     - A cascode on the iref copy would need more than the 0.84 V that a pfet diode receiver can give (reasoned, not run).
     - medium
     - No cascode. The driver's nfet diode at M4's density holds iref at the bias node's voltage, where the copy error was 0.00% at tt, ss and ff in the review's run.
     - range_db_iref at both ends of the window (built).
   * - I5
     - The bench's ideal source still makes Iin, so the driver's own output compliance is never tested (V(x) near 0.4 V at x = 3.5 by hand estimate).
     - medium
     - The dc benches print V(x) over the in-bound range as the driver's required output compliance.
     - The dc bench's vin_lo_v and vin_hi_v (built, 0.60 to 0.81 V over the in-bound range).
   * - I6
     - The scale Ik = I_ref/8 still moves by -2.1 dB at ss and +2.0 dB at ff.
     - low
     - The output is defined relative to I_ref in the design note, and the datasheet will say so.
     - ``doc/design.md``, and the datasheet (part 5, *not built yet*).
   * - I7
     - supply_ma would not count a sunk iref current.
     - low
     - The sourcing copy sits on vdd, so its current is in the supply row.
     - supply_ma on the extracted exp_cell (built, 0.170 mA at ff).
   * - I8
     - The change cited a report that did not exist yet and gave no place for the copy in the arrays.
     - low
     - ``doc/derive.md`` holds the run, and the copy goes in M3's array with its halves on both sides.
     - The layout pattern tests of exp_cell in ``tests/layout.test`` (built).
   * - D1
     - The square law's constant (0.02 of I0/8 at k = 2.857) is a tenth of one bias unit and cannot be drawn. Without it the core kept 7.0 dB, and one whole unit gave 2.8 dB (reviewer's runs).
     - high
     - ``derive`` searches the bias half count with the weights, so k is trimmed from 2 to 4, and it allows only a constant of whole bias units up to a quarter of I0/8. The search chose k = 34/14 and no constant (15.40 dB worst corner).
     - The tests search-constant-limit and search-ratio-orders in ``tests/derive.test``, and core-range-tt, -ss and -ff with the drawn weights in ``tests/derive_sim.test`` (built).
   * - D2
     - M5 moves in steps of 2/14 of I_rise, so the search over M5's count was one point, and a count under one was possible by the note's text.
     - medium
     - k is now the fine trim (D1). M5's count is searched within one of the square law's value for each k, never under one.
     - The weight search tests in ``tests/derive.test`` (built).
   * - D3
     - L is chosen before K_p/K_n, which can miss a better pair (L = 1.5 um with K_p/K_n 1.6 gave 12.3 dB in the reviewer's scaling), and the X pole was not predicted again after the final width scaling.
     - medium
     - ``derive`` now predicts the pole of the drawn design and fails if it falls under 52.5 MHz at ss (60.3 MHz). A joint search of L and K_p/K_n is not built. With k trimmed, the chosen design holds 15.4 dB at the worst corner.
     - The row quad_x_pole_mhz (built). The joint search is listed here and not built.
   * - D4
     - A 30-sample sigma cannot rank candidates closer than about 30%, and M5's 2% row is near its true sigma.
     - medium
     - derive's final predictions use 100 samples. The quad_cell mismatch rows use 100 samples too, after a 30-sample run gave 2.03% for M5 at ss, and their limits are unchanged (1.77% at 100 samples). The length candidates still use 30 samples. Their sigmas differ by 23% and more in this run.
     - The rows quad_sigma_copy_rise_pct, quad_sigma_copy_fall_pct and quad_sigma_replica_pct (built). The length ranking is not tested with a second seed.
   * - D5
     - The segments' path has no pole budget. With the segments carrying 55% of the gain, a 15 MHz rectifier pole gives 15 MHz overall (reviewer's hand calculation).
     - high
     - None yet. ``segment`` checks only the whole cell's ac bench at ss (P2). The extracted cell is far worse than the reviewer's case. At segment 1's threshold the bandwidth falls to about 2 MHz, with its least just above it. We expect the slow pole to be the segment's diode node, which carries little current there while the segment already passes its slope, but no run has probed that node. It gates no row, because only mid-range is specified, but a VGA's control loop must allow for it.
     - The ac_sweep bench, in the datasheet's bench run (``make datasheet``, 2026-12-25, commit e783caa) outside CI (``doc/datasheet.md``). The least in-bound bandwidth is 2.19, 1.84 and 2.59 MHz at tt, ss and ff, at x = 0.931 to 0.934. It lies under 20 MHz from x = 0.928 to 1.300 and 1.800 to 2.400 at tt, from 0.927 to 2.700 at ss and from 0.931 to 1.175 at ff. A per-path pole check is not built.
   * - D6
     - The trim is scored only at 27 C and 1.8 V. The earlier sizing fell to 8.4 dB at 125 C and 8.6 dB at 1.89 V in the reviewer's runs.
     - low
     - Stretch rows only. The crossing runs of the quad_cell bench are in ``doc/crossings.md``, and the core range at the stretch conditions comes with exp_cell's dc bench.
     - range_db_temperature and range_db_supply on the extracted exp_cell (built, stretch, 11.85 to 14.86 dB).
   * - D7
     - The bin-edge move happens before the last width scaling, and can move K by up to 1.8%.
     - low
     - The drawn widths are snapped and moved off the edges after the scaling, and derive's predictions simulate those drawn widths. Its fit table comes from the widths before snapping, and the extracted I0 differed from it by 0.7% at tt.
     - The I0 and I0c rows of ``doc/quad_cell.md`` (built).
   * - D8
     - No bench covers the M11/M7 mirror or the constant's source.
     - low
     - They belong to exp_cell. The reviewer's run of a 20:1 mirror gave 1.65% output sigma at x = -0.6, within the rows.
     - exp_cell's dc and mc benches on the extracted cell (built). E4 and E5 list the mirror's speed and matching.
   * - C1
     - At ss and -40 C the core runs in weak inversion (V0 0.056 V at 1.8 V, 0.011 V at 1.71 V), and quad_cell's X pole falls to 26.2 and 10.8 MHz against its 50 MHz row.
     - low
     - None yet. Only the stretch rows reach -40 C, and the plan expects the -40 C range row to miss on SKY130 at 1.8 V.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C2
     - At ss and -40 C the sigma of M5 against M1 is 2.67% against its 2% row, because gm/Id rises 1.5 times in weak inversion.
     - low
     - None yet, for the same reason as C1.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - E1
     - The mc bench printed figures for a cell with no output, and a sigma row cannot see a constant error (fresh review of exp_cell: a run with M5 and M7 cut off gave -100% in every sample and a sigma of 0).
     - high
     - The mc deck quits without figures when an output is at or below zero, and prints each sample's largest error, which the project row mc_relerr_worst_pct holds to 15% in every sample.
     - bench-exp-made-3.1 and bench-exp-made-3.2 in ``tests/bench.test``, and the row mc_relerr_worst_pct in ``signoff run`` (built).
   * - E2
     - The ac bandwidth comes from a zero, not from X's pole. The drain share of M5's channel charge couples X into iout like 56 fF, and the response levels off about 4 dB down (review's runs, 246 MHz against X's 104 MHz at tt on the schematic). At x = -0.99 it never falls 3 dB, so the bench would fail there.
     - medium
     - None yet. The figure follows the plan's definition, and ``doc/exp_cell.md`` says what it measures. quad_cell's row holds X's own pole at 50 MHz.
     - quad_x_pole_mhz (built). A row on exp_cell's own X pole is not built.
   * - E3
     - The 100 fF load sits across the ideal source that holds iout and changes nothing (review's run).
     - low
     - Kept, as the plan names it, and said in ``doc/exp_cell.md``.
     - ``doc/exp_cell.md``.
   * - E4
     - The M11/M7 mirror runs in weak inversion at about 0.1 uA a unit with 0.9 pF on node fall, a pole of 9 to 19 MHz at ss over the range (review's runs). It carries 4 to 14% of the small-signal gain.
     - medium
     - None yet. A smaller mirror unit or a pole check in ``derive`` belongs with the segments, which change the low end of the range.
     - Listed here. The ac peaking of 0.28 to 0.32 dB is in ``doc/exp_cell.md``.
   * - E5
     - The falling path's mismatch grows at low x (M6 and M7 of 2 units, about 3.4% by the review's hand calculation), and the falling share reaches 0.5 of the output at x = -1.5.
     - medium
     - None yet. It is a matter for the low-side segments (part 3).
     - Listed here.
   * - E6
     - The mc rows took I0 from the bias branch and the input from iref, so the iref copy's mismatch entered only as x times its error, and not as the scale that a user who references iref sees (review's runs, 1.58% against 1.74% at x = -0.99).
     - low
     - The plan defines the error against the bias branch. Since the segmented cell the bench takes both I0 and the input from the sample's bias branch (V5), so the copy's mismatch leaves the mc rows altogether.
     - Listed here.
   * - E7
     - Drain-voltage errors of M5, M6, M7 and M8 (review's runs: -0.4%, +1.3%, -0.1%, and +0.17 to -0.41% for iref over its window).
     - low
     - None needed.
     - range_db_iref and the quad drain rows (built).
   * - E8
     - The nf= netlist that netgen compares gives other corner currents than the finger form (ss I0 32.4 against 31.5 uA), because the kit shifts its corners by device width.
     - low
     - Every simulation that must match the layout uses the finger form, and sign-off simulates the extracted netlist.
     - The finger-form tests in ``tests/derive_sim.test`` (built).
   * - E9
     - The kit's two model libraries give different corners (ngspice library ss 16.34 dB and ff 14.26 dB against 17.10 and 19.02 dB with the combined library, review's runs).
     - medium
     - None yet. derive and signoff both use the combined library, and the segment margins are to be checked under the other.
     - Listed here.
   * - E10
     - The driver of ``doc/design.md`` draws current out of X through nfet copies and cannot source current for x below zero, where 10.4 dB of the present range lies. V(X) also swings from 0.61 to 0.79 V (reasoned from the plan's wording, V(X) from a run).
     - medium
     - None yet. The driver is to be settled before the segments are tuned. The dc_iref bench's ideal driver works both ways.
     - Listed here.
   * - E11
     - A seed set in .spiceinit did not repeat a mismatch draw, where one in the deck did (review's run).
     - low
     - signoff sets the seed of every sample, and derive sets its seed in the deck.
     - The quad and mc rows (built).
   * - C3
     - At ss, -40 C and 1.71 V exp_cell's bandwidth is 16.1 MHz against 20 MHz, with X's pole at 13.0 MHz, for the reason of C1.
     - low
     - None yet, as for C1.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C4
     - At ss and -40 C the sigma of M6 against M2 is 5.08% against its 4% row, now that M6 has 2 units (3.18% at 27 C), for the reason of C2.
     - low
     - None yet, as for C2.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C5
     - The mc inputs are fixed parts of the tt range, so at ss and -40 C the first two lie below x_lo (mean error 23.5% at the first).
     - low
     - None yet. Only stretch conditions reach -40 C.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - S1
     - The Monte Carlo sigma at the 90% input (x = 3.19) is near its 4% row: 4.11%, 3.35% and 3.01% at ss for three seeds of 30 samples (about 3.5% pooled), from the shared pair's nfet diode MDR (1.63%), MSP (1.42%), the bias branch and the segment copies MR1 to MR3 (review's runs on the finger form).
     - high
     - Raising the units of MDR, MDF and the copies to 16, 24 and 32 left the sigma at 3.23, 3.30 and 3.14% (100 samples at ss), because at a fixed current a copy's error does not fall with its width. On the extracted three-segment cell the 30-sample rows read 4.16, 4.68 and 3.66% at tt, ss and ff, over the 4% row. MDR and every MR now have a 3.89 um channel, and the design keeps two segments, because with the slower node sr a third one failed the bandwidth floor. The issue's aim of 3.0% on 100 schematic samples of the three-segment design was not reached. ``doc/attempts.md`` records the attempts.
     - mc_sigma_pct_1 to _5 on the extracted exp_cell (built): 1.65% at the 90% input at ss, and 1.74% at worst over the five inputs and three corners. ``tclsh rajex.tcl segment -mismatch`` on the finger form (``doc/attempts.md``).
   * - S2
     - The mid-range bandwidth at ss (27.3 MHz on the schematic, x = 1.33) is set by node z1 of segment 1, which carries MT1's 17 pfet drains. 50 fF on every inner node gave 24.6 MHz and 100 fF 22.4 MHz, and with mid-range at x = 1.2 and 100 fF it was 19.4 MHz (review's runs).
     - medium
     - The layout keeps each segment's pfets in an array of its own next to the well edge. The first extraction of the three-segment cell gave 21.9 MHz at ss, with 60, 102 and 124 fF of wiring on z1, z2 and z3. ``segment`` now adds 1.2 times the extracted wiring to its ac check, with a 22 MHz floor. The two-segment design's mid-range lies below segment 1's threshold.
     - bandwidth_mhz on the extracted exp_cell (built): 57.4, 46.8 and 68.5 MHz at tt, ss and ff. The loop's figure at ss with the allowance is 49.3 MHz.
   * - S3
     - The 0.1 dB guard band leaves 0.12 to 0.15 dB inside the interval (+0.37 dB at x = 0.24, -0.34 dB at segment 1's kink, -0.385 dB at x = -0.82 at ff). In mismatch sweeps the range split under 30 dB in 7 of 30 samples at tt, 2 of 15 at ss and 3 of 15 at ff (review's runs).
     - medium
     - None yet. No binding row takes the range under mismatch. A wider guard band or scoring on a few mismatch samples are the fixes proposed, and the segment files record the guard band they were chosen with.
     - The ``mc`` study gives the range yield of the extracted two-segment cell (M2).
   * - S4
     - Below its threshold z1 sits at 1.78 V, so a step across it settles in 77 ns against 34 ns within the segment's on region (review's transient at ss).
     - low
     - None yet. No row covers settling. It concerns the VGA of part 6.
     - The settle bench on the extracted cell, in the datasheet's bench run (``make datasheet``, 2026-12-25, commit e783caa) outside CI (``doc/datasheet.md``). Upward across the threshold (x = 0.77 to 1.09) it settles to 1% in 101.8, 126.4 and 83.0 ns at tt, ss and ff. Downward it takes 39.5, 47.2 and 33.4 ns. Within the on region and short of segment 2's knee (1.09 to 1.41) it takes 29.9, 34.6 and 26.1 ns upward and 40.2, 47.0 and 34.9 ns downward.
   * - S5
     - At 1.71 V and ss the range splits to 19.5 dB, and at 1.89 V and tt the supply within the range is 1.147 mA (review's runs on the schematic).
     - low
     - None yet. range_db_supply is a stretch row, and the binding supply row is at 1.8 V.
     - range_db_supply on the extracted exp_cell (built, stretch): 16.28 dB at ss and 1.71 V, 27.61 dB at tt and 1.89 V, with 0.732 mA within the range.
   * - S6
     - The pair's load on X and the 25 MHz floor are judged on the schematic only, so a design can pass ``segment`` and miss after extraction.
     - low
     - The floor is now judged with a wiring allowance from the extracted cell (S2), and the exp_cell that ``signoff run`` extracts is the segmented design.
     - bandwidth_mhz, range_db and supply_ma on the extracted exp_cell (built). The X load is still the gate capacitance at the schematic's operating point (416 fF), and the quad_cell row quad_x_pole_mhz holds the core's share on the extracted quad_cell.
   * - C6
     - At -40 C the segmented schematic keeps 7.4 dB (ss, 1.8 V) and 5.6 dB (ss, 1.71 V), with bandwidths of 10.9 and 4.8 MHz, for the reason of C1.
     - low
     - None yet, as for C1. Only the stretch rows reach -40 C. The extracted segmented cell keeps 13.58 dB (ss, 1.8 V) and 10.99 dB (ss, 1.71 V), with bandwidths of 19.04 and 3.59 MHz (C8, C12, C13).
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C7
     - At ff, 125 C and 1.71 V the segmented schematic keeps 26.2 dB, draws 0.945 mA, and its mid-range falls at x = 0.94, on segment 1's threshold, where the bandwidth is 8.7 MHz.
     - low
     - None yet. The crossing lies outside the binding and stretch rows, and its bandwidth is S2's threshold case. On the extracted segmented cell this crossing (ff_125_171) keeps 20.24 dB (C9) and draws 0.633 mA, and its mid-range lies at x = 0.599 with 85.94 MHz. The threshold case recurs at seven other crossings (C11).
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - L1
     - The first extraction of the three-segment cell held 33.37 dB at tt against 41.48 dB on the schematic. With the wiring resistance of vdd and vss shorted it gave 41.48 dB again. At x = 3, vdd fell by up to 3.4 mV and vss rose by up to 2.9 mV inside the cell, which moves each copy against its diode (M3 sits on vddb, its threshold copies on vdd).
     - high
     - vdd and vss have metal3 straps about 8 um apart across the cell, tied to every rail track, and a metal4 plane over each well region tied to the straps and the line. The next extraction gave 42.10 dB at tt.
     - range_db on the extracted exp_cell (built). The straps and planes are drawn by ``lib/layout.tcl`` and checked by drc and lvs (built).
   * - L2
     - The extracted netlist spreads more under mismatch than the finger form that Rajex simulates. On the two-segment design at ss, with ngbehavior=hsa as ``signoff run`` sets it, the output at x = 2.45 had a sigma of 3.44% over 100 samples of the extracted netlist and 2.76% of the finger form (one-off runs). ``segment -mismatch`` also runs ngspice in its default mode.
     - medium
     - None. The cause was not found. The long rising copies (S1) leave the extracted rows at 1.74% at worst, so the gap does not decide a row. Building the ``mc`` study showed that under ngbehavior=hsa a seed draws other values than in ngspice's default mode, so the runs with and without hsa compared different samples.
     - Listed here. ``doc/attempts.md`` gives the runs. The ``mc`` study runs under the kit's own init file (hsa), as ``signoff run`` does.
   * - L3
     - With the long rising copies the loop keeps two segments, so the range is 33.56 dB at ss after extraction, against 40.9 dB for the three-segment schematic. The stretch row range_db_40 misses.
     - low
     - None. Every third segment tried fell to 13.5 to 15.2 MHz at ss with the wiring allowance, and the three-segment design with unit-length copies missed the Monte Carlo rows after extraction (S1). A longer channel on fewer fingers, or a lower-side segment, are the next things to try.
     - range_db on the extracted exp_cell (built, 3.56 dB of margin). range_db_40 (stretch, printed).
   * - L4
     - An odd unit count splits into halves a finger apart, so a small odd device away from the middle of its row lies off its array's centre: a 3-unit output copy in a made-up design came out 3.8 um off, past the one-pitch rule.
     - low
     - The layout puts odd counts next to the middle of the row, and ``draw`` refuses a layout that the pattern check faults. The committed design's odd counts (MT1, MT2, MA1) pass.
     - layout-exp-1.21 (a listed miss in ``tests/known_misses.txt``) and layout-draw-2.4 in ``tests/layout.test`` (built).
   * - L5
     - At the first mc input (x = -0.81) the output's response levels off about 2 dB down at high frequency and never falls 3 dB by 10 GHz, because feedthrough from X to iout matches the small gain there (schematic finger form at ss).
     - low
     - None. Only mid-range is a row. The ac_inputs bench prints the least response at each input, and the bandwidth only where the response crosses -3 dB.
     - The ac_inputs bench (``doc/exp_cell.md``, run outside CI) and bench-exp-made-4.1 in ``tests/bench.test`` (built).
   * - L6
     - Above segment 2's knee the extracted bandwidth falls under 20 MHz: 18.8 MHz at the 70% input (x = 1.62) and 17.4 MHz at the 90% input (x = 2.43) at ss, and 21.5 and 20.0 MHz at tt.
     - medium
     - None yet. Only mid-range is a row, and it is met with 46.8 MHz at ss. A VGA that works near the top of the range must allow for the slower segments, which the long rising copies (S1) slow further.
     - The ac_inputs bench on the extracted cell (``doc/exp_cell.md``, run outside CI).
   * - V1
     - Above mid-range the extracted bandwidth at ss stays under 20 MHz from x = 1.2 to 2.55, with its least, 15.4 MHz, at x = 2.1, where node z2 of segment 2 sets the pole (review's ac runs at single inputs). The ac_inputs bench reads 18.8 and 17.4 MHz at the 70% and 90% inputs.
     - high
     - None yet, as for L6. Only mid-range is a row. A faster segment 2 (shorter rising copies or fewer fingers on z2) would cost Monte Carlo margin (S1), and the VGA of part 6 is where a bandwidth over the whole range becomes a requirement.
     - The ac_inputs bench on the extracted cell (``doc/exp_cell.md``, run outside CI).
   * - V2
     - The mid-range input at ss (x = 0.91) lies about 0.02 below segment 1's threshold, where the bandwidth falls steeply. At x = 0.93 the review read 2 MHz, and one mismatch sample (seed 1004) moved mid-range to x = 0.907.
     - medium
     - None. bandwidth_mhz is judged at the nominal cell's mid-range, which keeps 46.8 MHz at ss. A cell whose mid-range lands on the threshold, by mismatch or at a crossing (C7), would read far less.
     - Listed here. The ac_sweep bench (D5) places the edge at ss at x = 0.927, 0.019 above mid-range. It reads 9.0 MHz at x = 0.927 and 1.84 MHz at 0.931.
   * - V3
     - S3 holds after extraction. The error peaks at +0.384 dB near x = 0.23, inside the 0.1 dB guard band, and 7 of 20 mismatch samples left the 0.5 dB band at one input or more, in one of them splitting the range (review's runs at ss).
     - high
     - None yet. No binding row judges the range under mismatch. The range yield of the ``mc`` study gives the share of samples that keep 30 dB.
     - The ``mc`` study (built, run outside CI): 35 of 40 samples at tt, 34 of 40 at ss and 32 of 40 at ff keep 30 dB (run A), and 144 of 200 at ss (run B). See M2.
   * - V4
     - The sigma rows rest on 30 samples and the review's runs on 20. An estimate from so few samples moves by about 13% (30) or 16% (20) of itself.
     - low
     - None. The worst row, 1.74%, is under half its 4% limit, so the spread does not decide a row. The ``mc`` study runs 200 samples at ss.
     - The mc rows on the extracted exp_cell (built) and the ``mc`` study (built, run outside CI): run B's 200 samples at ss give 1.92, 1.67, 1.27, 1.46 and 2.41% at the five inputs, against 1.92, 1.67, 1.25, 1.22 and 1.72% from run A's 40 and 1.74, 1.55, 1.20, 1.17 and 1.65% from the sign-off's 30. At the 90% input the 200 samples read 40% more than the 40, because a few samples lie far out (9.6% and -5.6%), so the 30-sample row understates the spread there. It still lies at 60% of the 4% limit.
   * - V5
     - The review record (I3, E6) still said that the mc bench draws its input from iref, which it no longer does.
     - low
     - I3 and E6 now say what the bench does.
     - bench-exp-run-5.0 in ``tests/bench.test`` (built) compares the bench with a second deck at the 90% input.
   * - V6
     - The slow nodes sf and fall of the segments give a pole and zero pair below the main pole, so the response sags by 0.2 to 0.33 dB near 3 MHz before its roll-off (review's ac runs on the extracted cell).
     - low
     - None. The sag is far from 3 dB and no row covers flatness or settling. It concerns the VGA of part 6, as S4 does.
     - Listed here.
   * - V7
     - The extracted netlist has no wiring capacitance from iout or iref to vss, and ``signoff run`` extracts once, so one set of wiring resistance and capacitance serves tt, ss and ff (review's reading of the netlist).
     - low
     - None. Every bench holds iout and iref with a source, so capacitance on them changes no figure (the ac bench's title says so for iout). Wiring that moves with the corner is not modelled.
     - Listed here.
   * - M1
     - The kit's corner files include ``all.spice`` by a relative name, and ngspice took a file of that name beside an included netlist in place of the kit's. The first contributor run wrote the netlist with every device drawn as ``all.spice``, so every other group read it as well and every group repeated the whole sample's sigma.
     - medium
     - No file of the study is named ``all.spice``, and the study refuses a netlist that lies beside one.
     - netlist-beside-all in ``tests/mc.test`` and contributors-finger-form in ``tests/mc_sim.test`` (built).
   * - M2
     - The range splits under mismatch. Of the extracted cell's samples, 87.5% keep 30 dB at tt, 85.0% at ss and 80.0% at ff (40 samples each, run A of ``doc/mc.md``), and 72.0% at ss over 200 (run B). The least range is 8.28 dB and the 5th percentile 11.98 dB at ss (run B). The nominal gain error comes within about 0.1 dB of the 0.5 dB bound at its peaks (S3, V3), and the sigma of 1.2 to 2.4% (0.1 to 0.2 dB) carries a sample over it, so the in-bound interval breaks in two.
     - high
     - None in this change. No binding row judges the range under mismatch, and the range row (30 dB at tt, ss and ff) is met on the nominal cell. The fixes proposed are a guard band that covers the sigma at the error's peaks, or scoring the segments on a few mismatch samples (S3). Both cost range, and the two-segment design keeps 3.56 dB over the row at ss.
     - The ``mc`` study (built, run outside CI, ``doc/mc.md``).
   * - C8
     - At low I0 the range breaks near x = 1.32, where the error between segment 1's threshold and segment 2's knee peaks at +0.50 to +0.74 dB (+0.36 dB at ss, 27 C, 1.8 V), and the output lies 1.16 to 3.21 dB above exp(x) at x = -1. The extracted cell keeps 10.99 to 17.14 dB at tt_m40_171, tt_m40_180, ss_m40_171, ss_m40_180, ss_27_171, ff_m40_171 and ff_m40_180, with I0 from 2.69 to 15.56 uA.
     - low
     - None yet, as for C1. Only the stretch rows reach these crossings. The range holds wherever I0 lies between 19.29 and 49.66 uA, so a core bias that holds I0 against supply and temperature is the fix to weigh.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C9
     - At high I0 the output falls below exp(x) at both ends (0.66 to 3.14 dB at x = -1, 0.08 to 4.39 dB at x = 2.5). Every 125 C crossing and the three 1.89 V crossings at 27 C keep 16.70 to 28.85 dB, with I0 from 56.11 to 164.05 uA, and at 125 C the range ends at x = 1.54 to 1.96.
     - low
     - None yet, as for C8. range_db_temperature and range_db_supply are stretch rows.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C10
     - At 125 C and 1.89 V the supply within the range is 1.023 mA at tt and 1.147 mA at ff, against 1 mA, with I0 at 143.84 and 164.05 uA (ss draws 0.909 mA).
     - low
     - None yet. The binding supply row is at 27 C and 1.8 V, and no stretch row judges the supply. A bias that holds I0 (C8) would remove it.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C11
     - The range's middle lands at x = 0.935 to 1.127, just above segment 1's threshold, at tt_m40_189, ss_m40_189, tt_27_171, ff_27_171, tt_27_189, ss_27_189 and ff_27_189, and the bandwidth reads 1.87 to 18.20 MHz (1.87 MHz at tt_m40_189). quad_cell's X pole reads 59.5 to 146.1 MHz there. Four of these crossings hold the range.
     - medium
     - None yet. This is V2's case, reached without mismatch at 27 C and 1.71 or 1.89 V. bandwidth_mhz is read at mid-range only, and the binding corners keep it below the threshold (x = 0.908 at ss). A faster node z1, or a threshold away from the middle of every crossing's range, would answer it.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C12
     - At -40 C and 1.71 V the longest in-bound piece is the one above C8's break, so mid-range lands at x = 2.29 to 2.31, above segment 2's knee, and the bandwidth reads 3.59 to 6.51 MHz at tt, ss and ff.
     - low
     - None yet. It follows from C8, and V1 already finds the bandwidth under 20 MHz above the knee at 27 C.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C13
     - At ss, -40 C and 1.8 V the bandwidth is 19.04 MHz at x = 0.350, below both segments, because X's pole falls with the core current (quad_cell's pole 31.07 MHz, core current 3.33 uA), for the reason of C1 and C3.
     - low
     - None yet, as for C1.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - C14
     - Besides C1's two crossings, quad_cell's X pole misses 50 MHz at tt_m40_171 (17.93 MHz), tt_m40_180 (41.66 MHz), ff_m40_171 (24.84 MHz) and ss_27_171 (48.14 MHz), with core currents of 1.72 to 6.81 uA. At C1's crossings it reads 31.07 and 12.81 MHz.
     - low
     - None yet, as for C1. Only the stretch rows reach these crossings.
     - ``make crossings`` (``doc/crossings.md``, run outside CI).
   * - T1
     - At ss and 1.71 V the error passes the bound near x = 1.335 over less than one coarse step, and both coarse neighbours lie more than 0.1 dB inside it, so no step there is swept again and the range is taken across the excursion. The review found it missed at 1% of the positions of the coarse grid that it tried.
     - low
     - None. Only the stretch row range_db_supply and ``make crossings`` sweep 1.71 V. At the binding corners ``segment -check`` holds the dc bench's range to the sweep of 0.01 throughout within 0.2 dB.
     - dc-refine-spike in ``tests/bench_dc.test`` is a listed miss for this case. ``segment -check`` in CI covers tt, ss and ff at 1.8 V.
   * - T2
     - A V-shaped dip of the error near x = 0.93, with flanks of about 2.3 and 2.7 dB per unit x, comes within 0.127, 0.166 and 0.21 dB of the bound at ff, tt and ss. A dip that reached the bound between coarse points would split the range.
     - low
     - None needed. The dip's bottom lies within 0.02 of a coarse point, which then reads at most 0.054 dB above it, so a dip that reaches the bound puts a coarse point within 0.1 dB of it and its steps are swept again.
     - dc-refine-dip in ``tests/bench_dc.test`` (built).
   * - T3
     - Where the error meets the bound at a shallow slope (ss, 1.71 V), a small change of the points moves the crossing far, and the review read the range up to 0.28 dB above the sweep of 0.01 throughout.
     - low
     - None. At the decks' own grid the range at ss and 1.71 V moved by 0.000012 dB (16.278755 to 16.278743 dB, runs P and C2 of ``doc/ci.md``). Only the stretch row range_db_supply and ``make crossings`` reach 1.71 V.
     - The before and after table of ``doc/ci.md`` (runs P and C2).
   * - T4
     - The note of the change compared the two forms with the coarse grid in one position only.
     - low
     - The review's runs moved the grid and found T1 and T3.
     - Listed here.
   * - T5
     - supply_ma is the largest supply current within the range, and the coarse sweep reads it up to 0.0056 mA lower at ff, because the largest current can fall between coarse points. The sweep of 0.01 throughout also reads 0.0002 to 0.002 mA below the true largest.
     - low
     - None. The row's limit is 1 mA and the cell draws at most 0.557 mA (ff). At the decks' own grid the coarse sweep read it at most 0.000006 mA lower (runs P and C2 of ``doc/ci.md``).
     - The before and after table of ``doc/ci.md`` (runs P and C2).
   * - T6
     - The ac bench takes mid-range from its own coarse sweep, and its bias point moved by up to 0.0002 in x.
     - low
     - None. The bandwidth fell by 0.025 to 0.031% at tt, ss and ff (runs P and C2 of ``doc/ci.md``), against a limit met by 26.7 MHz at ss.
     - The before and after table of ``doc/ci.md`` (runs P and C2).
   * - T7
     - In a first form of the change the mc study interpolated the error at each input between points 0.02 apart, which moved it by up to 0.15% against the sweep of 0.01.
     - low
     - The steps that hold the mc inputs are swept again at 0.01, so the study interpolates between the same points as before.
     - crosscheck-signoff in ``tests/mc_sim.test`` (built) and the mc table of ``doc/ci.md`` (runs MP and C2).
   * - U1
     - The datasheet said the iref form holds the gain law over temperature, but temperature also changes the law's shape.
     - medium
     - Narrowed to process at 27 C and 1.8 V.
     - None. No run judges the iref form there.
