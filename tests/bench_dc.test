package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/bench_dc
configure -tmpdir [file normalize build/tests/bench_dc]
lappend auto_path [file join [pwd] lib]
package require rajex::bench
package require rajex::design
package require rajex::measure
package require rajex::ngspice
package require rajex::kit

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

set design [rajex::design::read design/sky130/core.tcl]
set i0 40e-6
set log_e [expr {20 * log10(exp(1))}]   ;# dB of exp(x) for one unit of x

# MADE-UP CELLS

# A test-only exp_cell of ideal elements. The bias branch draws I0 from vddb,
# the input current leaves through 1 kOhm to vss, so x = -V(iin) / (1 kOhm I0),
# and the output is pushed from vdd into iout as Ik exp(x) 10^(e/20), with
# the error e in dB written in terms of @x. Each override is a condition on
# @x and the output in A that replaces Ik exp(x) 10^(e/20) where it holds.
proc made_up_cell {error {overrides {}}} {
    set x "(-v(iin)*[expr {1.0 / (1e3 * $::i0)}])"
    set ik [expr {$::i0 / 8}]
    set output "$ik*exp(@x + [expr {log(10) / 20}]*($error))"
    foreach {condition value} $overrides {
        set output "($condition) ? $value : ($output)"
    }
    list \
        ".subckt exp_cell vdd vddb vss iin iout iref" \
        "ibias vddb vss dc $::i0" \
        "rin iin vss 1k" \
        "rref iref vss 10k" \
        "bout vdd iout i = [string map [list @x $x] $output]" \
        ".ends"
}

# Error of sign * 0.5 dB at centre +- half, growing as the square outside
proc parabola {centre half {sign 1}} {
    format "%.12g*0.5*(@x-(%.12g))*(@x-(%.12g))/%.12g" $sign $centre $centre [expr {$half * $half}]
}

# The dc deck on a made-up cell in its own folder, under the kit's init file
# (ngbehavior=hsa) as signoff runs it; returns the folder and the printed
# figures
proc run_dc {name error {overrides {}}} {
    set prelude [list ".param vdd=1.8" {*}[made_up_cell $error $overrides]]
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    set values [rajex::ngspice::run $folder [rajex::bench::dc $::design $prelude] [rajex::bench::dc_figures] \
        [dict get [rajex::kit::get sky130] mc_spiceinit]]
    list $folder $values
}

# Printed figures by name, with the flags at_start and at_end as 0 or 1
proc figures {values args} {
    lmap name $args {
        set value [dict get $values $name]
        expr {$name in {at_start at_end} ? round($value) : $value}
    }
}

# The deck's range against Rajex's on the same run's files; gives whether
# they agree within 0.2 dB and the difference for the failure message
proc agree {name error {overrides {}}} {
    lassign [run_dc $name $error $overrides] folder values
    set check [rajex::measure::crosscheck $folder]
    file delete -force $folder
    list [expr {[dict get $check range_diff_db] <= 0.2}] \
        [near [dict get $check range_deck_db] [dict get $values range_db] 1e-4] \
        [format "%.4f dB apart" [dict get $check range_diff_db]]
}

# Tolerances. The sweep steps by 0.04 in x and by 0.01 wherever the error
# comes within 0.1 dB of the bound, so every crossing here lies between
# points 0.01 apart, 0.087 dB of exp(x). Linear interpolation of a crossing
# between two points is exact for an error linear in x, and for these
# parabolas misses the crossing by under 2e-4 in x, 0.002 dB. Under
# ngbehavior=hsa each point is solved from the start, so no point carries
# the remainder that a step from its neighbour would leave. A range taken
# between sweep points without interpolation would fall short by up to
# 0.087 dB at each end, so 0.05 dB still catches a missing interpolation.
# The same reasoning gives 0.005 for x_lo and x_hi.
set tolerance_db 0.05
set tolerance_x 0.005

# PAPER FIGURES

test dc-paper-13-above {-39 to 21 uA with +0.5 dB at both ends measures 13.03 dB} -body {
    lassign [run_dc paper_13_above [parabola -0.225 0.75]] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end i0_ua] range x_lo x_hi at_start at_end i0_ua
    list [near $range [expr {1.5 * $log_e}] $tolerance_db] [near $x_lo -0.975 $tolerance_x] \
        [near $x_hi 0.525 $tolerance_x] $at_start $at_end [near $i0_ua 40 1e-6]
} -result {1 1 1 0 0 1}

test dc-paper-13-below {-39 to 21 uA with -0.5 dB at both ends measures 13.03 dB} -body {
    lassign [run_dc paper_13_below [parabola -0.225 0.75 -1]] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [near $range [expr {1.5 * $log_e}] $tolerance_db] [near $x_lo -0.975 $tolerance_x] \
        [near $x_hi 0.525 $tolerance_x] $at_start $at_end
} -result {1 1 1 0 0}

# The paper prints 13.03 dB. A point that ngspice reached by one step from
# its neighbour was left about 5e-5 low and moved this figure by up to
# 0.006 dB, which hsa's solve from the start of every point avoids.
test dc-paper-13-printed {the deck's 13.03 dB case rounds to the paper's printed figure, for both signs} -body {
    set result {}
    foreach {name sign} {paper_13_printed_above 1 paper_13_printed_below -1} {
        lassign [run_dc $name [parabola -0.225 0.75 $sign]] folder values
        file delete -force $folder
        lappend result [format %.2f [lindex [figures $values range_db] 0]]
    }
    set result
} -result {13.03 13.03}

test dc-paper-57-above {-63 to 198 uA with +0.5 dB at both ends measures 56.7 dB} -body {
    lassign [run_dc paper_57_above [parabola 1.6875 3.2625]] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [near $range [expr {6.525 * $log_e}] $tolerance_db] [near $x_lo -1.575 $tolerance_x] \
        [near $x_hi 4.95 $tolerance_x] $at_start $at_end
} -result {1 1 1 0 0}

test dc-paper-57-below {-63 to 198 uA with -0.5 dB at both ends measures 56.7 dB} -body {
    lassign [run_dc paper_57_below [parabola 1.6875 3.2625 -1]] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [near $range [expr {6.525 * $log_e}] $tolerance_db] [near $x_lo -1.575 $tolerance_x] \
        [near $x_hi 4.95 $tolerance_x] $at_start $at_end
} -result {1 1 1 0 0}

# The largest supply over the in-bound points is Ik exp(x) 10^(e/20) + I0 at
# the last point below 0.525, x = 0.52, where e = 0.5 (0.745/0.75)^2 dB
test dc-supply {supply_ma is the vdd and vddb current at the top of the interval} -body {
    lassign [run_dc supply [parabola -0.225 0.75]] folder values
    file delete -force $folder
    set top [expr {$::i0 / 8 * exp(0.52) * pow(10.0, 0.5 * pow(0.745 / 0.75, 2) / 20) + $::i0}]
    near [dict get $values supply_ma] [expr {1e3 * $top}] 1e-6
} -result 1

# OUTPUTS AT OR BELOW ZERO

# -1 uA for x in (-3.5, -3) and exactly zero for x in (4, 4.5), both away
# from the interval [-1, 2], so the range is 3 units of x
set away [list {@x > -3.5 && @x < -3} -1e-6 {@x > 4 && @x < 4.5} 0]

test dc-nonpositive-away {negative and zero outputs inside the sweep leave the range alone} -body {
    lassign [run_dc nonpositive_away [parabola 0.5 1.5] $away] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [near $range [expr {3 * $log_e}] $tolerance_db] [near $x_lo -1 $tolerance_x] \
        [near $x_hi 2 $tolerance_x] $at_start $at_end
} -result {1 1 1 0 0}

# The output drops to zero below x = -0.505 while the interval of the
# -0.5 dB parabola would reach -1. A continuous output must pass the -0.5 dB
# line on its way to zero, so the lowest in-bound output sits on that line
# somewhere from x = -0.51 to -0.50, and the range is 2.5 units of x, plus
# up to one step, with -0.5 dB at both ends.
set beside [list {@x < -0.505} 0]

test dc-nonpositive-beside {an output at zero beside the interval ends it on the bound line} -body {
    lassign [run_dc nonpositive_beside [parabola 0.5 1.5 -1] $beside] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [within $range [expr {2.5 * $log_e - $tolerance_db}] [expr {2.51 * $log_e + $tolerance_db}]] \
        [within $x_lo -0.51 -0.5] [near $x_hi 2 $tolerance_x] $at_start $at_end
} -result {1 1 1 0 0}

# TWO INTERVALS

# In bound on [-2.5, -1.5] and [0.5, 2.5], then on [-3, -1] and [1.5, 2.5]:
# the longer, 2 units of x, is taken in both orders
set shorter_first "min([parabola -2 0.5], [parabola 1.5 1])"
set longer_first "min([parabola -2 1], [parabola 2 0.5])"

test dc-intervals-longer-second {of two intervals the longer, coming second, is taken} -body {
    lassign [run_dc longer_second $shorter_first] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi] range x_lo x_hi
    list [near $range [expr {2 * $log_e}] $tolerance_db] [near $x_lo 0.5 $tolerance_x] [near $x_hi 2.5 $tolerance_x]
} -result {1 1 1}

test dc-intervals-longer-first {of two intervals the longer, coming first, is taken} -body {
    lassign [run_dc longer_first $longer_first] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi] range x_lo x_hi
    list [near $range [expr {2 * $log_e}] $tolerance_db] [near $x_lo -3 $tolerance_x] [near $x_hi -1 $tolerance_x]
} -result {1 1 1}

# REFINED STEPS
# In bound from x = -2 to 4, with a narrow feature between the coarse points
# x = 1.32 and 1.36, or 0.92 and 0.96, where the error stays within 0.1 dB
# of the bound. A hump lifts the error past +0.5 dB from 1.325 to 1.355,
# and a V dip with flanks of 2.7 dB per unit x takes it past -0.5 dB from
# 0.938 to 0.942. A sweep of coarse points alone sees neither and takes
# the whole interval, 6 units of x. Refined to 0.01, the interval splits,
# and the longer piece is kept: -2 to 1.325 for the hump, 0.942 to 4 for
# the dip.
set wide "0.5*(@x-1)*(@x-1)/9"
set hump "$wide + max(0, 0.505-50*(@x-1.34)*(@x-1.34))"
set dip "$wide + min(0, -0.505+2.7*abs(@x-0.94))"

test dc-refine-hump {a hump past the bound between two coarse points splits the interval} -body {
    lassign [run_dc refine_hump $hump] folder values
    file delete -force $folder
    lassign [figures $values x_lo x_hi] x_lo x_hi
    list [near $x_lo -2 $tolerance_x] [within $x_hi 1.32 1.33]
} -result {1 1}

test dc-refine-dip {a V dip past the bound between two coarse points splits the interval} -body {
    lassign [run_dc refine_dip $dip] folder values
    file delete -force $folder
    lassign [figures $values x_lo x_hi] x_lo x_hi
    list [within $x_lo 0.94 0.95] [near $x_hi 4 $tolerance_x]
} -result {1 1}

# A spike past the bound, 0.01 wide, whose coarse neighbours at 1.32 and
# 1.36 lie 0.37 dB inside it. No step is refined, so the coarse sweep takes
# the whole interval. A sweep in steps of 0.01 throughout would keep -2 to
# about 1.335. The review found such a case at ss and 1.71 V (design review
# T1), and the test is a listed miss.
set spike "$wide + max(0, 0.52-1000*(@x-1.34)*(@x-1.34))"

test dc-refine-spike {a spike past the bound narrower than a step splits the interval} -body {
    lassign [run_dc refine_spike $spike] folder values
    file delete -force $folder
    lassign [figures $values x_lo x_hi] x_lo x_hi
    list [near $x_lo -2 $tolerance_x] [within $x_hi 1.33 1.34]
} -result {1 1}

# SWEEP ENDS

# In bound from x = 2 to the last point, x = 8, where the error is zero:
# 6 units of x less the 0.5 dB at the low end
test dc-touch-end {an interval to the end of the sweep is flagged, at_end = 1} -body {
    lassign [run_dc touch_end [parabola 8 6]] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [near $range [expr {6 * $log_e - 0.5}] $tolerance_db] [near $x_lo 2 $tolerance_x] \
        [near $x_hi 8 1e-9] $at_start $at_end
} -result {1 1 1 0 1}

# In bound from the first point, x = -4, with zero error there, to x = 0:
# 4 units of x plus the 0.5 dB at the high end
test dc-touch-start {an interval from the start of the sweep is flagged, at_start = 1} -body {
    lassign [run_dc touch_start [parabola -4 4]] folder values
    file delete -force $folder
    lassign [figures $values range_db x_lo x_hi at_start at_end] range x_lo x_hi at_start at_end
    list [near $range [expr {4 * $log_e + 0.5}] $tolerance_db] [near $x_lo -4 1e-9] \
        [near $x_hi 0 $tolerance_x] $at_start $at_end
} -result {1 1 1 1 0}

# CROSS-CHECK

test dc-crosscheck-paper-13-above {deck and Rajex agree within 0.2 dB on the 13.03 dB cell, +0.5 dB} -body {
    agree cross_13_above [parabola -0.225 0.75]
} -match glob -result {1 1 *}

test dc-crosscheck-paper-13-below {deck and Rajex agree within 0.2 dB on the 13.03 dB cell, -0.5 dB} -body {
    agree cross_13_below [parabola -0.225 0.75 -1]
} -match glob -result {1 1 *}

test dc-crosscheck-paper-57-above {deck and Rajex agree within 0.2 dB on the 56.7 dB cell, +0.5 dB} -body {
    agree cross_57_above [parabola 1.6875 3.2625]
} -match glob -result {1 1 *}

test dc-crosscheck-paper-57-below {deck and Rajex agree within 0.2 dB on the 56.7 dB cell, -0.5 dB} -body {
    agree cross_57_below [parabola 1.6875 3.2625 -1]
} -match glob -result {1 1 *}

test dc-crosscheck-nonpositive-away {deck and Rajex agree with outputs at and below zero away from the interval} -body {
    agree cross_away [parabola 0.5 1.5] $away
} -match glob -result {1 1 *}

test dc-crosscheck-nonpositive-beside {deck and Rajex agree with an output at zero beside the interval} -body {
    agree cross_beside [parabola 0.5 1.5 -1] $beside
} -match glob -result {1 1 *}

test dc-crosscheck-longer-second {deck and Rajex agree on two intervals, the longer second} -body {
    agree cross_longer_second $shorter_first
} -match glob -result {1 1 *}

test dc-crosscheck-longer-first {deck and Rajex agree on two intervals, the longer first} -body {
    agree cross_longer_first $longer_first
} -match glob -result {1 1 *}

test dc-crosscheck-touch-end {deck and Rajex agree on an interval to the end of the sweep} -body {
    agree cross_touch_end [parabola 8 6]
} -match glob -result {1 1 *}

test dc-crosscheck-touch-start {deck and Rajex agree on an interval from the start of the sweep} -body {
    agree cross_touch_start [parabola -4 4]
} -match glob -result {1 1 *}

# As signoff runs it after the deck, from the project root with SIGNOFF_DIR set
test dc-crosscheck-post {rajex.tcl crosscheck prints both figures for a dc run} -body {
    lassign [run_dc post [parabola -0.225 0.75]] folder values
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] rajex.tcl crosscheck 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
    set printed [rajex::ngspice::parse $output]
    list $status [lsort [dict keys $printed]] \
        [near [dict get $printed range_tcl_db] [dict get $values range_db] 1e-3] \
        [expr {[dict get $printed range_diff_db] <= 0.2}]
} -result {0 {range_diff_db range_tcl_db} 1 1}

cleanupTests
