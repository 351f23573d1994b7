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
    lassign [rajex::derive::fit_run $folder $deck $diodes $currents] fits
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
    list [expr {abs([dict get $devices M3 units] / double($m1) - [dict get $design k]) < 1e-9}] \
        [expr {[dict get $devices M4 units] == [dict get $devices M3 units]}] \
        [expr {[dict get $devices M2 units] == $m1 && [dict get $devices M6 units] == $m1}] \
        [expr {abs([dict get $devices M5 units] / double($m1) / [dict get $design weights rise] - 1.0) < 0.02}]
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

test cli-low-supply {a supply too low for the stack fails and leaves no design file} -body {
    set before [file exists build/sky130/core.tcl]
    set mtime [expr {$before ? [file mtime build/sky130/core.tcl] : 0}]
    lassign [rajex_run derive -kit sky130 -vdd 1.5 -i0 40u] status line
    set after [expr {[file exists build/sky130/core.tcl] ? [file mtime build/sky130/core.tcl] : 0}]
    list $status [string match "*too low for the diode stack*" $line] [expr {$after == $mtime}] \
        [llength [glob -nocomplain build/sky130/core.tcl.tmp*]]
} -result {1 1 1 0}

cleanupTests
