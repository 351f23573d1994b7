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
proc paper_sweep {lo hi offset {sign 1}} {
    set i0 40e-6
    set inside [expr {$sign * 0.47}]
    set bound [expr {$sign * 0.5}]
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
            lappend errors [expr {$sign * 6.0}]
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

test paper-13-below {-39 to 21 uA with -0.5 dB at both ends measures 13.03 dB} -body {
    set result [rajex::measure::range {*}[paper_sweep -390 210 2 -1]]
    list [format %.2f [dict get $result range_db]] \
        [near [dict get $result range_db] [expr {20 * log10(exp(1.5))}] 0.01] \
        [near [dict get $result x_lo] -0.975 1e-9] [near [dict get $result x_hi] 0.525 1e-9] \
        {*}[pick $result at_start at_end intervals]
} -result {13.03 1 1 1 0 0 1}

test paper-57-below {-63 to 198 uA with -0.5 dB at both ends measures 56.7 dB} -body {
    set result [rajex::measure::range {*}[paper_sweep -630 1980 1 -1]]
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

# One point near an end of the range at 0.49 or 0.51 dB of either sign, on
# x11 with 0.1 dB inside and 3 dB at both sweep ends. Gives the interval
# count and whether x_lo and x_hi sit where the crossings put them by hand.
proc edge_case {side error} {
    set errors {3 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 3}
    set index [expr {$side eq "low" ? 2 : 8}]
    lset errors $index $error
    set result [rajex::measure::range $::x11 [outputs $::x11 $errors 1.0] 1.0]

    set outer [expr {0.1 * 0.4 / 2.9}]
    set x_lo [expr {0.1 - $outer}]
    set x_hi [expr {0.9 + $outer}]
    if {abs($error) > 0.5} {
        set target [expr {$error > 0 ? 0.5 : -0.5}]
        set inner [expr {0.1 * ($target - 0.1) / ($error - 0.1)}]
        if {$side eq "low"} {
            set x_lo [expr {0.3 - $inner}]
        } else {
            set x_hi [expr {0.7 + $inner}]
        }
    }
    list [dict get $result intervals] [near [dict get $result x_lo] $x_lo 1e-12] \
        [near [dict get $result x_hi] $x_hi 1e-12]
}

test bound-edge-low-above {+0.49 dB near the low end stays in, +0.51 dB splits it off} -body {
    list [edge_case low 0.49] [edge_case low 0.51]
} -result {{1 1 1} {2 1 1}}

test bound-edge-low-below {-0.49 dB near the low end stays in, -0.51 dB splits it off} -body {
    list [edge_case low -0.49] [edge_case low -0.51]
} -result {{1 1 1} {2 1 1}}

test bound-edge-high-above {+0.49 dB near the high end stays in, +0.51 dB splits it off} -body {
    list [edge_case high 0.49] [edge_case high 0.51]
} -result {{1 1 1} {2 1 1}}

test bound-edge-high-below {-0.49 dB near the high end stays in, -0.51 dB splits it off} -body {
    list [edge_case high -0.49] [edge_case high -0.51]
} -result {{1 1 1} {2 1 1}}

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

test nonpositive-inside {zero and negative outputs inside the sweep split it and the measurement goes on} -body {
    set xs {}
    for {set n 0} {$n <= 20} {incr n} {
        lappend xs [expr {$n / 10.0}]
    }
    set iout [lmap x $xs {expr {exp($x)}}]
    lset iout 5 0.0
    lset iout 14 -1e-3
    set result [rajex::measure::range $xs $iout 1.0]
    set error [dict get $result error]
    list {*}[pick $result intervals at_start at_end] [lindex $error 5] [lindex $error 14] \
        [expr {[dict get $result x_lo] > 0.5 && [dict get $result x_lo] < 0.6}] \
        [expr {[dict get $result x_hi] > 1.3 && [dict get $result x_hi] < 1.4}] \
        [expr {[dict get $result range_db] > 20 * log10(exp(0.7))}]
} -result {3 0 0 {} {} 1 1 1}

# INTERVALS

test longest-first {the longer of two intervals wins when it comes first} -body {
    set result [rajex::measure::range $x11 [outputs $x11 {0 0 0 0 0 3 0 0 3 3 3} 1.0] 1.0]
    list {*}[pick $result intervals at_start] [expr {[dict get $result x_hi] < 0.5}]
} -result {2 1 1}

test longest-second {the longer of two intervals wins when it comes second} -body {
    set result [rajex::measure::range $x11 [outputs $x11 {3 3 3 0 0 3 0 0 0 0 0} 1.0] 1.0]
    list {*}[pick $result intervals at_end] [expr {[dict get $result x_lo] > 0.5}]
} -result {2 1 1}

test longest-inside {of two inner intervals of unequal length the longer wins, in both orders} -body {
    set first [rajex::measure::range $x11 [outputs $x11 {3 0 0 0 0 3 0 0 3 3 3} 1.0] 1.0]
    set second [rajex::measure::range $x11 [outputs $x11 {3 3 3 0 0 3 0 0 0 0 3} 1.0] 1.0]
    set outer [expr {0.1 * 0.5 / 3}]
    list {*}[pick $first intervals at_start at_end] \
        [near [dict get $first x_lo] [expr {0.1 - $outer}] 1e-12] \
        [near [dict get $first x_hi] [expr {0.4 + $outer}] 1e-12] \
        {*}[pick $second intervals at_start at_end] \
        [near [dict get $second x_lo] [expr {0.6 - $outer}] 1e-12] \
        [near [dict get $second x_hi] [expr {0.9 + $outer}] 1e-12]
} -result {2 0 0 1 1 2 0 0 1 1}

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

test touch-both {a sweep in bound from end to end is flagged at both ends} -body {
    pick [rajex::measure::range $x11 [outputs $x11 [lrepeat 11 0.2] 1.0] 1.0] at_start at_end x_lo x_hi intervals
} -result {1 1 0.0 1.0 1}

# REFUSED INPUT

test refuse-length {x and outputs of different length fail} -body {
    rajex::measure::range {0.0 0.1 0.2} {1.0 1.1} 1.0
} -returnCodes error -match glob -result {range: x has 3 points*}

test refuse-length-swapped {more outputs than x fail} -body {
    rajex::measure::range {0.0 0.1} {1.0 1.1 1.2} 1.0
} -returnCodes error -match glob -result {range: x has 2 points and the output 3}

test refuse-missing {a sweep with no outputs given fails} -body {
    rajex::measure::range {0.0 0.1}
} -returnCodes error -match glob -result {wrong # args*}

test refuse-empty-output {x with an empty output list fails} -body {
    rajex::measure::range {0.0 0.1} {} 1.0
} -returnCodes error -match glob -result {range: x has 2 points and the output 0}

test refuse-one-line {every refusal is one line} -body {
    set lines {}
    foreach call {
        {{0.0 0.1 0.2} {1.0 1.1} 1.0} {{} {} 1.0} {{0.0 0.1} {1.2.3 1.1} 1.0}
        {{0.0 0.1} {1.0 nan} 1.0} {{0.0 0.1} {1.0 1.1} 0} {{0.0 0.1} {-1 -1} 1.0}
    } {
        catch {rajex::measure::range {*}$call} message
        lappend lines [llength [split $message \n]]
    }
    return $lines
} -result {1 1 1 1 1 1}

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

# CROSS-CHECK

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# dc.txt as wrdata writes it, for a sweep given in x with its outputs
proc dc_table {xs iout i0} {
    set lines [list [format "%-16s%-16s%-16s%-16s%-16s%-16s" i-sweep iin i0 iout supply vin]]
    foreach x $xs out $iout {
        set iin [expr {$x * $i0}]
        lappend lines [format "% .8e % .8e % .8e % .8e % .8e % .8e " \
            $iin $iin $i0 $out [expr {$out + 2 * $i0}] 0.9]
    }
    return "[join $lines \n]\n"
}

# A run folder holding dc.txt and dc_range.txt; "-" leaves a file out
proc dc_folder {name table range_text} {
    set folder [makeDirectory $name]
    if {$table ne "-"} {
        write_file [file join $folder dc.txt] $table
    }
    if {$range_text ne "-"} {
        write_file [file join $folder dc_range.txt] $range_text
    }
    return $folder
}

# The 13.03 dB sweep of paper-13 as dc.txt
proc paper_table {} {
    lassign [paper_sweep -390 210 2] xs iout ik
    dc_table $xs $iout [expr {8 * $ik}]
}

set paper_13 [expr {20 * log10(exp(1.5))}]

test crosscheck-agree {the deck's 13.03 dB and Rajex's range agree} -body {
    set folder [dc_folder agree [paper_table] "range_db = [format %.4f $paper_13]\n"]
    set result [rajex::measure::crosscheck $folder]
    list [lsort [dict keys $result]] [near [dict get $result range_tcl_db] $paper_13 0.01] \
        [near [dict get $result range_deck_db] $paper_13 1e-4] [expr {[dict get $result range_diff_db] < 0.01}]
} -cleanup {
    removeDirectory agree
} -result {{range_deck_db range_diff_db range_tcl_db} 1 1 1}

test crosscheck-print-format {a range line in ngspice's print format is read} -body {
    set folder [dc_folder print [paper_table] "range_db = [format %e $paper_13]\n"]
    near [dict get [rajex::measure::crosscheck $folder] range_deck_db] $paper_13 1e-5
} -cleanup {
    removeDirectory print
} -result 1

test crosscheck-disagree {a deck 0.3 dB above or below is reported as 0.3 dB apart} -body {
    set above [dc_folder above [paper_table] "range_db = [expr {$paper_13 + 0.3}]\n"]
    set below [dc_folder below [paper_table] "range_db = [expr {$paper_13 - 0.3}]\n"]
    list [near [dict get [rajex::measure::crosscheck $above] range_diff_db] 0.3 0.01] \
        [near [dict get [rajex::measure::crosscheck $below] range_diff_db] 0.3 0.01]
} -cleanup {
    removeDirectory above
    removeDirectory below
} -result {1 1}

test crosscheck-no-table {a missing dc.txt fails} -body {
    rajex::measure::crosscheck [dc_folder no_table - "range_db = 13.03\n"]
} -cleanup {
    removeDirectory no_table
} -returnCodes error -match glob -result {crosscheck: ngspice table */dc.txt is missing}

test crosscheck-no-range-file {a missing dc_range.txt fails} -body {
    rajex::measure::crosscheck [dc_folder no_range [paper_table] -]
} -cleanup {
    removeDirectory no_range
} -returnCodes error -match glob -result {crosscheck: */dc_range.txt is missing}

test crosscheck-no-folder {a folder that does not exist fails} -body {
    rajex::measure::crosscheck [file join [temporaryDirectory] nowhere]
} -returnCodes error -match glob -result {crosscheck: *nowhere/dc.txt is missing}

test crosscheck-no-column {dc.txt without iin, i0 or iout fails for each} -body {
    set messages {}
    foreach name {iin i0 iout} {
        set table [regsub "\\m$name\\M" [paper_table] other]
        set folder [dc_folder no_$name $table "range_db = 13.03\n"]
        catch {rajex::measure::crosscheck $folder} message
        lappend messages [string match "*has no column '$name'" $message]
        removeDirectory no_$name
    }
    return $messages
} -result {1 1 1}

test crosscheck-empty-table {an empty dc.txt and one with only its header fail} -body {
    set empty [dc_folder empty "" "range_db = 13.03\n"]
    set header [dc_folder header [lindex [split [paper_table] \n] 0]\n "range_db = 13.03\n"]
    list [catch {rajex::measure::crosscheck $empty} message] [string match *no\ rows* $message] \
        [catch {rajex::measure::crosscheck $header} message] [string match *no\ rows* $message]
} -cleanup {
    removeDirectory empty
    removeDirectory header
} -result {1 1 1 1}

test crosscheck-garbled-row {a row holding text fails} -body {
    set lines [split [paper_table] \n]
    lset lines 10 [lreplace [lindex $lines 10] 1 1 garbled]
    rajex::measure::crosscheck [dc_folder garbled [join $lines \n] "range_db = 13.03\n"]
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {crosscheck: ngspice table *row 11 holds 'garbled', not a number}

test crosscheck-short-row {a row with a field missing fails} -body {
    set lines [split [paper_table] \n]
    lset lines 10 [lrange [lindex $lines 10] 0 end-1]
    rajex::measure::crosscheck [dc_folder short [join $lines \n] "range_db = 13.03\n"]
} -cleanup {
    removeDirectory short
} -returnCodes error -match glob -result {crosscheck: ngspice table *row 11 has 5 fields, not 6}

test crosscheck-nan {a nan output fails} -body {
    set lines [split [paper_table] \n]
    lset lines 10 [lreplace [lindex $lines 10] 3 3 nan]
    rajex::measure::crosscheck [dc_folder nan [join $lines \n] "range_db = 13.03\n"]
} -cleanup {
    removeDirectory nan
} -returnCodes error -match glob -result {crosscheck: *range: output at point 9 is not a finite number*}

test crosscheck-no-range-line {dc_range.txt without a range_db line fails} -body {
    rajex::measure::crosscheck [dc_folder no_line [paper_table] "x_lo = -0.975\n"]
} -cleanup {
    removeDirectory no_line
} -returnCodes error -match glob -result {crosscheck: */dc_range.txt has no range_db line}

test crosscheck-empty-range-file {an empty dc_range.txt fails} -body {
    rajex::measure::crosscheck [dc_folder empty_range [paper_table] ""]
} -cleanup {
    removeDirectory empty_range
} -returnCodes error -match glob -result {crosscheck: */dc_range.txt has no range_db line}

test crosscheck-garbled-range {a range_db that is not a number fails, as does an empty one} -body {
    set garbled [dc_folder garbled_range [paper_table] "range_db = 13.0.3\n"]
    set blank [dc_folder blank_range [paper_table] "range_db = \n"]
    list [catch {rajex::measure::crosscheck $garbled} message] [string match {*range_db in * is not a number*} $message] \
        [catch {rajex::measure::crosscheck $blank} message] [string match {*range_db in * is not a number*} $message]
} -cleanup {
    removeDirectory garbled_range
    removeDirectory blank_range
} -result {1 1 1 1}

test crosscheck-two-range-lines {two range_db lines fail} -body {
    rajex::measure::crosscheck [dc_folder two_lines [paper_table] "range_db = 13.03\nrange_db = 12.0\n"]
} -cleanup {
    removeDirectory two_lines
} -returnCodes error -match glob -result {crosscheck: */dc_range.txt has 2 range_db lines}

test crosscheck-i0-varies {an i0 column that is not constant fails} -body {
    set lines [split [paper_table] \n]
    lset lines 10 [lreplace [lindex $lines 10] 2 2 4.1e-05]
    rajex::measure::crosscheck [dc_folder varies [join $lines \n] "range_db = 13.03\n"]
} -cleanup {
    removeDirectory varies
} -returnCodes error -match glob -result {crosscheck: i0 in * is not constant (row 11 holds 4.1e-05*}

test crosscheck-i0-zero {an i0 of zero fails} -body {
    set folder [dc_folder zero [dc_table {0.0 0.1} {1e-6 2e-6} 0.0] "range_db = 13.03\n"]
    rajex::measure::crosscheck $folder
} -cleanup {
    removeDirectory zero
} -returnCodes error -match glob -result {crosscheck: i0 in * must be above zero*}

test crosscheck-all-out {a sweep with no point in bound fails} -body {
    set xs {0.0 0.1 0.2}
    set folder [dc_folder all_out [dc_table $xs [outputs $xs {3 3 3} 5e-6] 40e-6] "range_db = 13.03\n"]
    rajex::measure::crosscheck $folder
} -cleanup {
    removeDirectory all_out
} -returnCodes error -match glob -result {crosscheck: *no point within the bound*}

cleanupTests
