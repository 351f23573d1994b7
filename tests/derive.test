package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/derive
configure -tmpdir [file normalize build/tests/derive]
lappend auto_path [file join [pwd] lib]
package require rajex::derive
package require rajex::units

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rajex_run {args} {
    set status [catch {exec [info nameofexecutable] rajex.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

# SQUARE-LAW FIT

test fit-exact {two points on K (V - Vt)^2 give back K and Vt} -body {
    set fit [rajex::derive::fit_square 10e-6 [expr {0.4 + sqrt(10e-6 / 2e-3)}] 40e-6 [expr {0.4 + sqrt(40e-6 / 2e-3)}]]
    list [near [dict get $fit k] 2e-3 1e-12] [near [dict get $fit vt] 0.4 1e-12]
} -result {1 1}

test fit-falling-voltage {a gate voltage that falls with the current is refused} -body {
    rajex::derive::fit_square 10e-6 0.7 40e-6 0.6
} -returnCodes error -match glob -result {*does not rise*}

test fit-equal-currents {equal currents are refused} -body {
    rajex::derive::fit_square 10e-6 0.6 10e-6 0.7
} -returnCodes error -match glob -result {*two different positive currents*}

# Level-1 devices with set VTO and KP: K = KP/2 W/L
test fit-level1 {the ngspice fit recovers VTO and KP/2 W/L of level-1 diodes} -body {
    set models {".model nlevel1 nmos level=1 vto=0.5 kp=200u lambda=0" ".model plevel1 pmos level=1 vto=-0.45 kp=80u lambda=0"}
    set diodes {
        {n1 nfet "m_n1 @D@ @D@ @S@ @S@ nlevel1 W=10u L=1u"}
        {p1 pfet "m_p1 @D@ @D@ @S@ @S@ plevel1 W=20u L=1u"}
    }
    set currents {10e-6 40e-6}
    set folder [file join [temporaryDirectory] fit_level1]
    set deck [rajex::derive::diode_deck "level-1 fit" $models $diodes $currents 1.8]
    set values [rajex::ngspice::run $folder $deck [rajex::derive::fit_names $diodes]]
    set fits [rajex::derive::fit_values $values $diodes $currents]
    file delete -force $folder
    list [near [dict get $fits n1 k] 1.0e-3 1e-6] [near [dict get $fits n1 vt] 0.5 1e-4] \
        [near [dict get $fits p1 k] 0.8e-3 1e-6] [near [dict get $fits p1 vt] 0.45 1e-4]
} -result {1 1 1 1}

# CORNERS

test worst-v0-orders {the least V0 is picked whichever order the corners come in} -body {
    list [rajex::derive::worst_v0 {tt 0.17 ss 0.15 ff 0.19} 1.8] \
        [rajex::derive::worst_v0 {ff 0.19 ss 0.15 tt 0.17} 1.8] \
        [rajex::derive::worst_v0 {a 0.10 b 0.20} 1.8] \
        [rajex::derive::worst_v0 {b 0.20 a 0.10} 1.8]
} -result {ss ss a a}

test worst-v0-just-positive {V0 just above zero passes} -body {
    rajex::derive::worst_v0 {tt 0.1 ss 1e-6} 1.8
} -result ss

test worst-v0-zero {V0 at zero is an error} -body {
    rajex::derive::worst_v0 {tt 0.1 ss 0.0} 1.5
} -returnCodes error -match glob -result {*too low*ss*}

test worst-v0-negative {V0 below zero is an error} -body {
    rajex::derive::worst_v0 {ss -1e-6 tt 0.1} 1.5
} -returnCodes error -match glob -result {*too low*ss*}

test worst-v0-garbled {a V0 that is not a number is an error} -body {
    rajex::derive::worst_v0 {tt 0.1 ss abc} 1.8
} -returnCodes error -match glob -result {*not a number*}

test worst-v0-empty {no corner is an error} -body {
    rajex::derive::worst_v0 {} 1.8
} -returnCodes error -match glob -result {*no corner*}

# TAYLOR CORE

# By hand at x = 1 with u = 2 sqrt(2): (1 + u/4)^2 = 2.914214, (1 - u/4)^2 = 0.085786,
# [2.414214 * 2.914214 + 0.414214 * 0.085786] / 8 / (2 sqrt(2)) = 0.3125
test core-positive-x1 {the positive core gives 0.3125 I0 at x = 1} -body {
    set byhand [expr {(2.414214 * 2.914214 + 0.414214 * 0.085786) / 8.0 / 2.828427}]
    list [near [rajex::derive::core_output positive 1.0] 0.3125 1e-12] [near $byhand 0.3125 1e-5]
} -result {1 1}

test core-positive-identity {the positive core equals (1 + x + x^2/2)/8 at any drawn k} -body {
    set worst 0.0
    foreach k {2.8284271247461903 2.9 3.0 4.0} {
        foreach x {-1.4 -0.5 0 0.7 1.4} {
            set want [expr {(1.0 + $x + $x * $x / 2.0) / 8.0}]
            set worst [expr {max($worst, abs([rajex::derive::core_output positive $x $k] - $want))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# (5/8)(1.25)^2 + (3/8)(0.75)^2 - 7/8 = 0.9765625 + 0.2109375 - 0.875 = 0.3125
test core-paper-x1 {the corrected paper form gives 0.3125 I0 at x = 1} -body {
    list [near [rajex::derive::core_output paper 1.0] 0.3125 1e-12] [near [rajex::derive::core_output merged 1.0] 0.3125 1e-12]
} -result {1 1}

# 1.5625 - 2 * 0.5625 - 1.375 - 0.875 = -1.8125
test core-printed-x1 {Eq. (8) as printed gives -1.8125 I0 at x = 1, not 0.3125} -body {
    set printed [rajex::derive::core_output printed 1.0]
    list [near $printed -1.8125 1e-12] [expr {abs($printed - 0.3125) > 1.0}]
} -result {1 1}

test core-unknown-form {an unknown form is an error} -body {
    rajex::derive::core_output nokind 1.0
} -returnCodes error -match glob -result {*unknown core form*}

test weights-below-range {k just below 2 sqrt(2) has a negative falling weight and is refused} -body {
    rajex::derive::positive_weights 2.8284
} -returnCodes error -match glob -result {*outside*}

test weights-above-range {k just above 4 is refused} -body {
    rajex::derive::positive_weights 4.0001
} -returnCodes error -match glob -result {*outside*}

test weights-at-four {at k = 4 the falling weight vanishes} -body {
    near [dict get [rajex::derive::positive_weights 4.0] fall] 0.0 1e-12
} -result 1

# DRAWN RATIOS

test units-drawable {the chosen counts hold k at or above 2 sqrt(2) and within c_max} -body {
    set units [rajex::derive::choose_units 4 24 34]
    list [expr {[dict get $units k] >= 2.0 * sqrt(2.0)}] [expr {[dict get $units c] <= 34}] \
        [expr {abs([dict get $units b] / double([dict get $units a]) / [dict get $units weight] - 1.0) < 0.02}]
} -result {1 1 1}

test units-none {no count under c_max is an error} -body {
    rajex::derive::choose_units 4 24 5
} -returnCodes error -match glob -result {*no drawable ratio*}

test committed-design {the committed design file holds the drawn ratios} -body {
    package require rajex::design
    set design [rajex::design::read design/sky130/core.tcl]
    set devices [dict get $design devices]
    set m1 [dict get $devices M1 units]
    list [expr {abs([dict get $devices M3 units] / double($m1) / [dict get $design k] - 1.0) < 1e-5}] \
        [expr {[dict get $devices M4 units] == [dict get $devices M3 units]}] \
        [expr {[dict get $devices M2 units] == $m1}] \
        [expr {abs([dict get $devices M5 units] / double($m1) / [dict get $design weights rise] - 1.0) < 0.02}] \
        [expr {abs(double([dict get $devices M6 units] * [dict get $devices M7 units]) \
            / ($m1 * [dict get $devices M11 units]) / [dict get $design weights fall] - 1.0) < 1e-4}] \
        [expr {[dict get $devices M8 units] == [dict get $devices M3 units]}]
} -result {1 1 1 1 1 1}

# WEIGHT SEARCH
# A made-up curve: the rising copy equals (I0/8) exp(x) for abs(x) up to half,
# and ten times (+20 dB) outside. By hand for half = 0.5: the crossings lie
# 0.5/20 of a step out, at x = -0.50125 and 0.50125, both at +0.5 dB; the
# largest output is the upper crossing and the smallest the point at x = -0.5,
# so the range is 20 log10(e^1.00125) + 0.5 = 9.197 dB

proc made_curve {half} {
    set x {}
    set rise {}
    set fall {}
    for {set index -40} {$index <= 40} {incr index} {
        set value [expr {$index * 0.05}]
        lappend x $value
        lappend rise [expr {exp($value) / 8.0 * (abs($value) <= $half + 1e-9 ? 1.0 : 10.0)}]
        lappend fall 0.0
    }
    dict create i0 1.0 iin $x x $x rise $rise fall $fall
}

test worst-range-orders {the least range over the corners is taken in either order} -body {
    set narrow [made_curve 0.5]
    set wide [made_curve 1.0]
    list [format %.1f [rajex::derive::worst_range [list $narrow $wide] 1.0 0.0 0.0]] \
        [format %.1f [rajex::derive::worst_range [list $wide $narrow] 1.0 0.0 0.0]]
} -result {9.2 9.2}

test worst-range-out {a corner with no in-bound point scores zero} -body {
    rajex::derive::worst_range [list [made_curve 1.0]] 3.0 0.0 0.0
} -result 0.0

test search-ratio-orders {the ratio whose least range is larger wins in either order} -body {
    set base [dict create units [dict create a 7 b 2 c 20 k [expr {20.0 / 7}]]]
    set limits {0.8 40 1.25 40}
    set first [rajex::derive::search_weights [dict create tt [list [made_curve 0.5] [made_curve 1.0]]] {0.8 1.25} $base $limits]
    set second [rajex::derive::search_weights [dict create tt [list [made_curve 1.0] [made_curve 0.5]]] {1.25 0.8} $base $limits]
    list [dict get $first ratio] [dict get $second ratio] [format %.4f [dict get $first rise]] [format %.4f [dict get $second rise]] \
        [dict get $first c] [dict get $first constant_units]
} -result {1.25 1.25 0.2857 0.2857 20 0}

# One pair of bias units at c = 20 is 0.4 of I0/8, so no constant is tried;
# at c = 32 it is 0.25 and is tried
test search-constant-limit {a constant of whole bias units is tried only up to a quarter of I0/8} -body {
    set base [dict create units [dict create a 8 b 2 c 32 k 4.0]]
    set curve [made_curve 1.0]
    dict set curve rise [lmap value [dict get $curve rise] x [dict get $curve x] {expr {$value - 0.25 / 8.0 * 2 / 2}}]
    set result [rajex::derive::search_weights [dict create tt [list $curve]] {1.0} $base {1.0 32}]
    list [dict get $result c] [dict get $result constant_units]
} -result {32 2}

test search-none {no ratio in bound at any weight is an error} -body {
    set base [dict create units [dict create a 7 b 2 c 20 k [expr {20.0 / 7}]]]
    set curve [made_curve 1.0]
    dict set curve rise [lmap value [dict get $curve rise] {expr {$value * 100}}]
    rajex::derive::search_weights [dict create tt [list $curve]] {1.0} $base {1.0 40}
} -returnCodes error -match glob -result {*no ratio and weights*}

# FALLING WEIGHT AND MONTE CARLO INPUTS

test fall-drawable {every falling weight is drawn from even unit counts, M6 within M2} -body {
    set bad 0
    dict for {value units} [rajex::derive::fall_fractions 0.15 14] {
        lassign $units n6 n7 n11
        foreach count $units {
            if {$count % 2 || $count < 2} {
                incr bad
            }
        }
        if {$n6 > 14 || $n11 > $rajex::derive::mirror_most
                || abs($value - double($n6 * $n7) / (14 * $n11)) > 1e-6 || $value > 0.15 + 1e-12} {
            incr bad
        }
    }
    set bad
} -result 0

# 1/56 is 4/14 x 2/32 or 2/14 x 2/16; 1/14 is 14/14 x 2/28 or 4/14 x 2/8
test fall-keeps-m6 {of two drawings of one weight the one with more M6 units is kept} -body {
    set fractions [rajex::derive::fall_fractions 0.15 14]
    list [dict get $fractions [format %.6f [expr {1.0 / 56}]]] [dict get $fractions [format %.6f [expr {1.0 / 14}]]]
} -result {{4 2 32} {14 2 28}}

test fall-largest {a weight just over the largest is left out and one at it is kept} -body {
    set fractions [rajex::derive::fall_fractions [expr {1.0 / 14}] 14]
    list [dict exists $fractions [format %.6f [expr {1.0 / 14}]]] [dict exists $fractions [format %.6f [expr {1.0 / 12}]]]
} -result {1 0}

test fall-odd-m2 {an odd or garbled M2 count is an error} -body {
    list [catch {rajex::derive::fall_fractions 0.15 13} first] [catch {rajex::derive::fall_fractions 0.15 x} second] $first
} -result {1 1 {fall fractions: M2 must have an even count of at least 2 units, not '13'}}

test least-terms {a fraction is put in least terms} -body {
    list [rajex::derive::least_terms 8 448] [rajex::derive::least_terms 28 392] [rajex::derive::least_terms 3 7]
} -result {{1 56} {1 14} {3 7}}

test mc-inputs {the five inputs lie at 10 to 90 percent of the range} -body {
    lmap value [rajex::derive::mc_inputs {x_lo -1.0 x_hi 1.0}] {format %.3f $value}
} -result {-0.800 -0.400 0.000 0.400 0.800}

test mc-inputs-empty {an empty or reversed range is an error} -body {
    list [catch {rajex::derive::mc_inputs {x_lo 1.0 x_hi -1.0}} message] $message
} -result {1 {mc inputs: the in-bound range from 1.0 to -1.0 is empty}}

test mc-inputs-garbled {a garbled or missing end is an error} -body {
    list [catch {rajex::derive::mc_inputs {x_lo abc x_hi 1.0}}] [catch {rajex::derive::mc_inputs {x_hi 1.0}}]
} -result {1 1}

test cell-deck {the taylor_core sweep holds every finger and runs from -4 to 8 I0} -body {
    package require rajex::design
    set design [rajex::design::read design/sky130/core.tcl]
    set deck [rajex::derive::cell_deck [rajex::kit::get sky130] tt $design 1.8 40e-6]
    list [regexp -line {^x1 vdd vddb 0 iin iout iref taylor_core$} $deck] \
        [expr {[llength [regexp -all -inline -line {^XM7_\d+ } $deck]] == [dict get $design devices M7 units]}] \
        [regexp -line {^dc iin -0\.00016 0\.00032 4e-07$} $deck] [regexp -line {^vout iout 0 0\.9$} $deck]
} -result {1 1 1 1}

# UNITS

test units-suffix {engineering suffixes are read} -body {
    list [rajex::units::parse 40u i0] [rajex::units::parse 1.8 vdd] [rajex::units::parse 2meg f]
} -result {4e-5 1.8 2000000.0}

test units-garbled {a garbled number is an error} -body {
    rajex::units::parse 4x0u -i0
} -returnCodes error -match glob -result {*not a number*}

# COMMAND LINE

test cli-nokit {an unknown kit is one line and a non-zero exit} -body {
    rajex_run derive -kit nokit -vdd 1.8 -i0 40u
} -result {1 {rajex: unknown kit 'nokit' (known: sg13g2, sky130)}}

test cli-missing-i0 {a missing -i0 is an error} -body {
    rajex_run derive -kit sky130 -vdd 1.8
} -result {1 {rajex: derive: -i0 is missing}}

test cli-garbled-i0 {a garbled -i0 is an error} -body {
    rajex_run derive -kit sky130 -vdd 1.8 -i0 forty
} -result {1 {rajex: derive: -i0: 'forty' is not a number}}

test cli-garbled-vdd {a garbled -vdd is an error} -body {
    rajex_run derive -kit sky130 -vdd 1,8 -i0 40u
} -result {1 {rajex: derive: -vdd: '1,8' is not a number}}

test cli-negative-i0 {a negative -i0 is out of range} -body {
    rajex_run derive -kit sky130 -vdd 1.8 -i0 -40u
} -match glob -result {1 {rajex: derive: -i0 -40u is out of range*}}

test cli-unknown-option {an unknown option is an error} -body {
    rajex_run derive -kit sky130 -vdd 1.8 -i0 40u -speed fast
} -result {1 {rajex: derive: unknown option '-speed'}}

test cli-jobs-zero {no ngspice run at a time is an error} -body {
    rajex_run derive -kit sky130 -vdd 1.8 -i0 40u -jobs 0
} -result {1 {rajex: derive: -jobs takes a whole number of at least 1}}

test cli-short-length {a length under the kit's least is an error} -body {
    rajex_run derive -kit sky130 -vdd 1.8 -i0 40u -length 0.14
} -result {1 {rajex: derive: -length 0.14 um is below the kit's 0.15 um}}

test cli-low-supply {a supply too low for the stack fails and leaves no design file} -body {
    set before [file exists build/sky130/core.tcl]
    set mtime [expr {$before ? [file mtime build/sky130/core.tcl] : 0}]
    lassign [rajex_run derive -kit sky130 -vdd 1.5 -i0 40u] status line
    set after [expr {[file exists build/sky130/core.tcl] ? [file mtime build/sky130/core.tcl] : 0}]
    list $status [string match "*too low for the diode stack*" $line] [expr {$after == $mtime}] \
        [llength [glob -nocomplain build/sky130/core.tcl.tmp*]]
} -result {1 1 1 0}

cleanupTests
