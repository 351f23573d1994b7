# Design note

## The cell

The cell approximates Ik exp(Iin/I0), with Ik = I0/8, by a second-order Taylor core and plug-in segments that extend the range over which the output stays within 0.5 dB. The core is built from the two-transistor quadratic cell of "Design of a range-segmented CMOS current-mode exponential circuit" (Section 2.1).

### Quadratic cell

A pfet diode (M1) sits on an nfet diode (M2), with both gates and drains on node x. The input current is drawn out of x. With equal K for both devices the square law gives

    I_rise = I0c (1 + u/4)^2     (M1)
    I_fall = I0c (1 - u/4)^2     (M2)
    u = Iin / I0c,  I0c = K V0^2,  V0 = (VDD - |Vtp| - Vtn) / 2

so that I_rise - I_fall = Iin by KCL.

### Taylor core

The core runs at I0c = I0/k. With the weights

    a = (1/k + 1/4) / 2,   b = (1/k - 1/4) / 2

the sum a I_rise + b I_fall equals (I0/8)(1 + x + x^2/2) less a constant (1 - 8/k^2) I0/8, which the bias branch adds. Both weights are positive for k from 2 sqrt(2) to 4, so no output current is the difference of large currents.

The real diodes leave square law near both ends of the core's range, where they enter moderate and weak inversion (`doc/quad_cell.md`). `derive` therefore trims K_p/K_n, k and both weights by simulation, scored by the least range over tt, ss and ff, and allows only ratios of whole unit counts. The drawn core has k = 32/14 = 2.29, a = 4/14 (M5 against M1), b = 1/91 and no constant, and holds the output within 0.5 dB over 17.0 dB at ss and 18.0 dB at tt with ideal summing of the copies (`doc/derive.md`).

The paper's Section 2.2 Eq. (8), as printed, reads I_out = I2 - 2 I1 - (11/8) I0 x - (7/8) I0. It does not follow from Eqs. (3), (4) and (7). At x = 1 it gives 1.5625 - 1.125 - 1.375 - 0.875 = -1.8125 I0, where (I0/8)(1 + x + x^2/2) is 0.3125 I0. The consistent form, with the rising current doubled, is

    I_out = 2 I_rise - I_fall - (11/8)(I_rise - I_fall) - (7/8) I0
          = (5/8) I_rise + (3/8) I_fall - (7/8) I0

which gives 0.9765625 + 0.2109375 - 0.875 = 0.3125 I0 at x = 1. The positive core gives the same value, as (2.414214 x 2.914214 + 0.414214 x 0.085786)/8/(2 sqrt(2)) = 0.3125 I0 for k = 2 sqrt(2). `tests/derive.test` checks all three values.

## quad_cell

quad_cell holds the quadratic cell, the bias branch and the two copies that feed the output.

| Device | Kind | Drain | Gate | Source | Role |
|---|---|---|---|---|---|
| M1 | pfet | x | x | vdd | quadratic cell, rising branch |
| M2 | nfet | x | x | vss | quadratic cell, falling branch |
| M3 | pfet | bias | bias | vddb | bias branch at I0 = k I0c |
| M4 | nfet | bias | bias | vss | bias branch |
| M5 | pfet | irise | x | vdd | copy of M1 at weight a (4 of M1's 14 units) |
| M6 | nfet | ifall | x | vss | copy of M2, feeds the mirror of the small term |

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V on SKY130 |
| vddb | supply | bias branch supply, tied to vdd in use, so a bench reads I0 as its current |
| vss | ground | substrate and every nfet source |
| x | input | node X, the input current is drawn out of it |
| irise | output | M5's drain, sources a I_rise |
| ifall | output | M6's drain, sinks I_fall |

`derive` sizes the cell (`doc/derive.md`): L = 1.8 um, pfet fingers 5.06 um and nfet fingers 1.13 um wide, M1 and M2 14 units, M3 and M4 32, M5 4 and M6 2. The length is the one of least output sigma among those whose X pole at ss leaves half of X's capacitance to the segments, here the longest of them, and every simulation writes each finger as its own device, as the layout is extracted. `doc/quad_cell.md` gives the extracted cell's figures beside derive's predictions.

M3 and M4 are drawn from the unit devices of M1 and M2. Every device is split into two equal halves. In each array the rows are placed point-symmetrically (M3a M1a M5a above M5b M1b M3b), so that all three devices share one centroid. A p+ ring to vss and an n+ ring to vdd in the nwell are the only ties.

## exp_cell

exp_cell is the block that users place. It holds quad_cell's devices, the mirror that sources the falling term, and the iref copy. Every current in it comes from a transistor.

| Device | Kind | Drain | Gate | Source | Units | Role |
|---|---|---|---|---|---|---|
| M1 | pfet | iin | iin | vdd | 14 | quadratic cell, rising branch |
| M2 | nfet | iin | iin | vss | 14 | quadratic cell, falling branch |
| M3 | pfet | bias | bias | vddb | 32 | bias branch at I0 = k I0c |
| M4 | nfet | bias | bias | vss | 32 | bias branch |
| M5 | pfet | iout | iin | vdd | 4 | rising term, a = 4/14 of I_rise |
| M6 | nfet | fall | iin | vss | 2 | 2/14 of I_fall into the mirror |
| M11 | pfet | fall | fall | vdd | 26 | mirror diode |
| M7 | pfet | iout | fall | vdd | 2 | falling term, b = (2/14)(2/26) = 1/91 of I_fall |
| M8 | pfet | iref | bias | vdd | 32 | copy of M3, sources I_ref = I0 |

Node X is the net iin. Every device is drawn from the unit fingers of quad_cell (pfet 5.06/1.8 um, nfet 1.13/1.8 um), and every body is on its rail.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V |
| vddb | supply | bias branch supply, tied to vdd in use |
| vss | ground | substrate and every nfet source |
| iin | input | node X, the input current is drawn out of it |
| iout | output | sources Iout = (I0/8) exp(Iin/I0) into a load near VDD/2 |
| iref | output | sources I_ref, a copy of I0, into the driver, held between 0.6 and 0.9 V |

The falling weight of 1/91 is drawn in two steps, because one mirror of 91:1 would need a single unit in M7, which cannot be split between the two sides of its array. M6 carries 2/14 of I_fall, and M11 and M7 divide it by 13. The M11/M7 mirror runs at about 0.1 uA a unit at x = 0, in weak inversion. It carries a small term (about 4% of the output at x = 0), so its matching counts for little.

### No constant

The square law asks for a constant (1 - 8/k^2) I0/8 from the bias branch. At the drawn k = 32/14 that constant is -0.53 of I0/8, a sink, which the positive core does not draw. derive's trim works on the simulated devices, which leave square law near both ends of the core's range, and the best trim at every corner has no constant. The only constant of whole bias units that it may try, a pair of units, is 0.25 of I0/8 and scored lower. exp_cell therefore has no constant copy. The netlist writer, schematic and layout place one (M9, a pfet on the bias node into iout) when the design file gives it units.

## The iref pin of exp_cell

The law of the cell is set by I0, which moves with the corner. The `derive` run in `doc/derive.md` gives the simulated bias current at tt, ss and ff. A driver that draws a fixed current would see a different x at every corner. exp_cell therefore gets a pin iref, which sources a copy of I0 from vdd through a pfet copy of M3 (M8), placed in M3's common-centroid array. vddb still carries only M3, so a bench reads I0 there as before, and the copy's current counts in the vdd supply.

The driver takes iref into an nfet diode and draws Iin out of x through nfet copies of that diode. The output is defined relative to the delivered current, Iout = (I_ref/8) exp(Iin/I_ref), so its scale still follows I0 over the process corners.

| Pin | Direction | Description |
|---|---|---|
| iref | output | sources I_ref, a copy of I0, into the driver; to be held between 0.6 and 0.9 V |

A copy's drain-voltage error tilts the output by about e (x - 1), where e is the copy's relative error. The copy is exact when iref sits at the bias node's voltage (about 0.70 V), which an nfet diode of M4's current density gives. The project row range_db_iref runs the dc bench with Iin drawn as x times the iref current, at both ends of the 0.6 to 0.9 V window, and holds each to 30 dB, like range_db. The dc benches print V(x) over the in-bound range, which is the driver's output compliance. The mc bench draws Iin as x I0, with I0 read from each sample's bias branch, as the specification defines the error. iref's own mismatch is therefore in no Monte Carlo row, and range_db_iref judges the iref path at nominal models only.

M8 is placed in M3's common-centroid array, on both sides of it. The dc_iref bench holds iref at 0.6 and 0.9 V by a voltage source and draws Iin as x times the current in that source, which stands for the driver's nfet diode and its exact copies. The mc bench holds iref at 0.75 V.

## The segments

exp_cell carries the plug-in segments that `segment` chooses (`doc/segment.md`). One shared pair on X copies the rising and falling currents into two diodes, and each segment copies both into its own node, where they meet a threshold copied from the bias branch. A linear segment rectifies there with one diode, and a quadratic one forms a second quadratic cell. The side's diode is copied into iout. `draw` writes the cell from `design/sky130/core.tcl` and `design/sky130/segments.tcl` together. The Taylor core alone is kept only as the netlist taylor_core, which `derive` sweeps.
