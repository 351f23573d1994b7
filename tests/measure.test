package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/measure
configure -tmpdir [file normalize build/tests/measure]
lappend auto_path [file join [pwd] lib]
package require rajex::measure

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Outputs of Ik exp(x) carrying the given errors in dB
proc outputs {xs errors ik} {
    lmap x $xs error $errors {expr {$ik * exp($x) * pow(10.0, $error / 20.0)}}
}

proc pick {result args} {
    lmap key $args {dict get $result $key}
}

# A sweep at I0/100 steps, I0 = 40 uA, with the input in units of 0.1 uA.
# Each neighbour outside lo and hi carries the error that puts the crossing
# exactly on lo or hi at +0.5 dB, and every point beyond it is 6 dB out.
# Points from lo to hi carry 0.47 dB, close enough to the bound that the
# two crossings hold the smallest and the largest output.
proc paper_sweep {lo hi offset} {
    set i0 40e-6
    set inside 0.47
    set bound 0.5
    set xs {}
    set errors {}
    for {set iin [expr {$lo - $offset - 80}]} {$iin <= $hi + 80} {incr iin 4} {
        lappend xs [expr {$iin * 1e-7 / $i0}]
        if {$iin >= $lo && $iin <= $hi} {
            lappend errors $inside
        } elseif {$iin < $lo && $iin + 4 > $lo} {
            lappend errors [expr {$inside + ($bound - $inside) * 4.0 / ($iin + 4 - $lo)}]
        } elseif {$iin > $hi && $iin - 4 < $hi} {
            lappend errors [expr {$inside + ($bound - $inside) * 4.0 / ($hi - $iin + 4)}]
        } else {
            lappend errors 6.0
        }
    }
    set ik [expr {$i0 / 8}]
    list $xs [outputs $xs $errors $ik] $ik
}

set x11 {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}

# PAPER FIGURES

test paper-by-hand {20 log10 of e^1.5 and e^6.525 give the paper's 13.03 and 56.7 dB} -body {
    list [format %.2f [expr {20 * log10(exp(1.5))}]] [format %.1f [expr {20 * log10(exp(6.525))}]]
} -result {13.03 56.7}

test paper-13 {-39 to 21 uA at I0 = 40 uA measures 13.03 dB} -body {
    set result [rajex::measure::range {*}[paper_sweep -390 210 2]]
    list [format %.2f [dict get $result range_db]] \
        [near [dict get $result range_db] [expr {20 * log10(exp(1.5))}] 0.01] \
        [near [dict get $result x_lo] -0.975 1e-9] [near [dict get $result x_hi] 0.525 1e-9] \
        {*}[pick $result at_start at_end intervals]
} -result {13.03 1 1 1 0 0 1}

test paper-57 {-63 to 198 uA at I0 = 40 uA measures 56.7 dB} -body {
    set result [rajex::measure::range {*}[paper_sweep -630 1980 1]]
    list [format %.1f [dict get $result range_db]] \
        [near [dict get $result range_db] [expr {20 * log10(exp(6.525))}] 0.01] \
        [near [dict get $result x_lo] -1.575 1e-9] [near [dict get $result x_hi] 4.95 1e-9] \
        {*}[pick $result at_start at_end intervals]
} -result {56.7 1 1 1 0 0 1}

# BOUND

test bound-inside {0.49 dB at one point stays in bound} -body {
    set xs {0.0 0.1 0.2 0.3 0.4}
    pick [rajex::measure::range $xs [outputs $xs {0.1 0.1 0.49 0.1 0.1} 1.0] 1.0] intervals at_start at_end
} -result {1 1 1}

test bound-past {0.51 dB at one point splits the sweep} -body {
    set xs {0.0 0.1 0.2 0.3 0.4}
    pick [rajex::measure::range $xs [outputs $xs {0.1 0.1 0.51 0.1 0.1} 1.0] 1.0] intervals
} -result 2

test bound-past-low {-0.51 dB at one point splits the sweep, -0.49 dB does not} -body {
    set xs {0.0 0.1 0.2 0.3 0.4}
    list [dict get [rajex::measure::range $xs [outputs $xs {0.1 0.1 -0.51 0.1 0.1} 1.0] 1.0] intervals] \
        [dict get [rajex::measure::range $xs [outputs $xs {0.1 0.1 -0.49 0.1 0.1} 1.0] 1.0] intervals]
} -result {2 1}

test bound-option {a bound of 0.2 dB puts 0.3 dB out} -body {
    set xs {0.0 0.1 0.2 0.3 0.4}
    dict get [rajex::measure::range $xs [outputs $xs {0.1 0.1 0.3 0.1 0.1} 1.0] 1.0 0.2] intervals
} -result 2

# CROSSINGS

# By hand: the crossing output is exp(0.05) 10^(0.5/20) = 1.11356 and the
# first point exp(0) 10^(0.3/20) = 1.03514, so the range is
# 0.5 - 0.3 + 20 log10(e^0.05) = 0.2 + 0.4343 = 0.6343 dB
test crossing-by-hand {errors of 0.3 and 0.7 dB at x = 0 and 0.1 cross at x = 0.05 on the bound line} -body {
    set iout [outputs {0.0 0.1} {0.3 0.7} 1.0]
    set result [rajex::measure::range {0.0 0.1} $iout 1.0]
    list [near [dict get $result x_hi] 0.05 1e-12] \
        [near [dict get $result out_hi] 1.11356 1e-5] \
        [near [dict get $result range_db] 0.6343 1e-4] \
        {*}[pick $result at_start at_end]
} -result {1 1 1 1 0}

# Linear interpolation of the output itself would put +3.7 dB of error at
# this crossing and report 3.4 dB for an interval 0.00005 wide
test crossing-step {a step of 40 dB beside the crossing does not widen the range} -body {
    set result [rajex::measure::range {0.0 0.01} [outputs {0.0 0.01} {0.3 40.0} 1.0] 1.0]
    expr {[dict get $result range_db] < 0.21}
} -result 1

test crossing-low-side {a neighbour at -2.5 dB gives the -0.5 dB crossing} -body {
    set result [rajex::measure::range {0.0 0.1} [outputs {0.0 0.1} {-2.5 0.0} 1.0] 1.0]
    near [dict get $result x_lo] 0.08 1e-12
} -result 1

# The crossing of an output falling linearly to zero or below with the line
# exp(x) 10^(-0.5/20), also linear between the points, worked out by hand
test crossing-zero-negative {zero and negative outputs are out of bound and still cross between points} -body {
    set xs {0.0 0.1 0.2 0.3}
    set iout [list -0.2 [expr {exp(0.1)}] [expr {exp(0.2)}] 0.0]
    set result [rajex::measure::range $xs $iout 1.0]
    set line [expr {pow(10.0, -0.025)}]
    set rise [expr {(exp(0.1) - $line * exp(0.1)) / (exp(0.1) - $line * exp(0.1) + 0.2 + $line)}]
    set fall [expr {(exp(0.2) - $line * exp(0.2)) / (exp(0.2) - $line * exp(0.2) + $line * exp(0.3))}]
    list [lindex [dict get $result error] 0] [lindex [dict get $result error] 3] \
        [near [dict get $result x_lo] [expr {0.1 - 0.1 * $rise}] 1e-12] \
        [near [dict get $result x_hi] [expr {0.2 + 0.1 * $fall}] 1e-12] \
        [expr {[dict get $result x_lo] > 0.0 && [dict get $result x_hi] < 0.3}] \
        {*}[pick $result at_start at_end intervals]
} -result {{} {} 1 1 1 0 0 1}

test error-nonpositive {the error list is empty where the output is at or below zero} -body {
    lmap value [dict get [rajex::measure::range {0.0 0.1 0.2} {0.0 1.1 -1e-9} 1.0] error] {
        expr {$value eq "" ? "none" : [format %.3f $value]}
    }
} -result {none -0.041 none}

# INTERVALS

test longest-first {the longer of two intervals wins when it comes first} -body {
    set result [rajex::measure::range $x11 [outputs $x11 {0 0 0 0 0 3 0 0 3 3 3} 1.0] 1.0]
    list {*}[pick $result intervals at_start] [expr {[dict get $result x_hi] < 0.5}]
} -result {2 1 1}

test longest-second {the longer of two intervals wins when it comes second} -body {
    set result [rajex::measure::range $x11 [outputs $x11 {3 3 3 0 0 3 0 0 0 0 0} 1.0] 1.0]
    list {*}[pick $result intervals at_end] [expr {[dict get $result x_lo] > 0.5}]
} -result {2 1 1}

test tie-lower {of two equal intervals the one at lower x wins} -body {
    set result [rajex::measure::range $x11 [outputs $x11 {3 0 0 0 3 3 3 0 0 0 3} 1.0] 1.0]
    list [dict get $result intervals] [expr {[dict get $result x_hi] < 0.4}]
} -result {2 1}

test extremes-inside {the largest and smallest outputs are taken inside, in either order} -body {
    set xs {0.0 0.01 0.02}
    set rising [outputs $xs {0.0 -0.4 0.4} 1.0]
    set falling [outputs $xs {0.0 0.4 -0.4} 1.0]
    list [near [dict get [rajex::measure::range $xs $rising 1.0] range_db] \
              [expr {20 * log10([lindex $rising 2] / [lindex $rising 1])}] 1e-9] \
        [near [dict get [rajex::measure::range $xs $falling 1.0] range_db] \
             [expr {20 * log10([lindex $falling 1] / [lindex $falling 2])}] 1e-9]
} -result {1 1}

# SWEEP ENDS

test touch-start {an interval from the first point is flagged at the start} -body {
    pick [rajex::measure::range $x11 [outputs $x11 {0 0 0 0 0 0 3 3 3 3 3} 1.0] 1.0] at_start at_end x_lo
} -result {1 0 0.0}

test touch-end {an interval to the last point is flagged at the end} -body {
    pick [rajex::measure::range $x11 [outputs $x11 {3 3 3 3 0 0 0 0 0 0 0} 1.0] 1.0] at_start at_end x_hi
} -result {0 1 1.0}

test touch-neither {an interval inside the sweep is flagged at neither end} -body {
    pick [rajex::measure::range $x11 [outputs $x11 {3 3 0 0 0 0 0 0 0 3 3} 1.0] 1.0] at_start at_end
} -result {0 0}

# REFUSED INPUT

test refuse-length {x and outputs of different length fail} -body {
    rajex::measure::range {0.0 0.1 0.2} {1.0 1.1} 1.0
} -returnCodes error -match glob -result {range: x has 3 points*}

test refuse-short {a single point fails} -body {
    rajex::measure::range {0.0} {1.0} 1.0
} -returnCodes error -match glob -result {*at least 2 points*}

test refuse-empty {an empty sweep fails} -body {
    rajex::measure::range {} {} 1.0
} -returnCodes error -match glob -result {*at least 2 points*}

test refuse-nan {a nan output fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 nan} 1.0
} -returnCodes error -match glob -result {*output at point 1 is not a finite number*}

test refuse-blank {an empty x entry fails} -body {
    rajex::measure::range {0.0 {}} {1.0 1.1} 1.0
} -returnCodes error -match glob -result {*x at point 1 is not a number*}

test refuse-garbled {an entry of 1.2.3 fails} -body {
    rajex::measure::range {0.0 0.1} {1.2.3 1.1} 1.0
} -returnCodes error -match glob -result {*output at point 0 is not a number*}

test refuse-infinite {an infinite output fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 1e400} 1.0
} -returnCodes error -match glob -result {*not a finite number*}

test refuse-equal-x {a repeated x fails} -body {
    rajex::measure::range {0.0 0.1 0.1} {1.0 1.1 1.1} 1.0
} -returnCodes error -match glob -result {*x does not rise at point 2*}

test refuse-falling-x {a falling x fails} -body {
    rajex::measure::range {0.1 0.0} {1.1 1.0} 1.0
} -returnCodes error -match glob -result {*x does not rise at point 1*}

test refuse-ik-zero {ik of zero fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 1.1} 0
} -returnCodes error -match glob -result {*ik must be above zero*}

test refuse-ik-negative {a negative ik fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 1.1} -1e-6
} -returnCodes error -match glob -result {*ik must be above zero*}

test refuse-ik-text {a non-numeric ik fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 1.1} 5uA
} -returnCodes error -match glob -result {*ik is not a number*}

test refuse-bound {a bound of zero fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 1.1} 1.0 0
} -returnCodes error -match glob -result {*bound must be above zero*}

test refuse-bound-text {a non-numeric bound fails} -body {
    rajex::measure::range {0.0 0.1} {1.0 1.1} 1.0 half
} -returnCodes error -match glob -result {*bound is not a number*}

test refuse-all-out {no point within the bound fails rather than giving 0 dB} -body {
    rajex::measure::range {0.0 0.1 0.2} [outputs {0.0 0.1 0.2} {0.6 -0.6 3} 1.0] 1.0
} -returnCodes error -match glob -result {*no point within the bound*}

test refuse-all-nonpositive {outputs all at or below zero fail} -body {
    rajex::measure::range {0.0 0.1 0.2} {0.0 -1e-6 -2e-6} 1.0
} -returnCodes error -match glob -result {*no point within the bound*}

test gain-error-value {gain_error gives 20 log10 of the ratio, and nothing at zero} -body {
    list [format %.4f [rajex::measure::gain_error 0.0 [expr {2 * 5e-6}] 5e-6]] \
        [rajex::measure::gain_error 0.0 0 5e-6] [rajex::measure::gain_error 0.0 -1e-6 5e-6]
} -result {6.0206 {} {}}

test gain-error-garbled {gain_error refuses a garbled output} -body {
    rajex::measure::gain_error 0.0 abc 5e-6
} -returnCodes error -match glob -result {*output is not a number*}

cleanupTests
