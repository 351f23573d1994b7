package provide rajex::measure 0.1
package require rajex::ngspice

namespace eval rajex::measure {
    namespace export range gain_error crosscheck

    variable tie 1e-9        ;# ranges closer than this, dB, count as equal
    variable constant 1e-6   ;# relative spread allowed in the printed bias column
}

# INPUT CHECKS

proc rajex::measure::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    if {[catch {expr {double($value)}} number] || abs($number) == Inf} {
        error "$what is not a finite number: '$value'"
    }
    return $number
}

proc rajex::measure::positive {value what} {
    set number [number $value $what]
    if {$number <= 0} {
        error "$what must be above zero, got '$value'"
    }
    return $number
}

# GAIN ERROR

# Error in dB against Ik exp(x), or the empty string where the output is at
# or below zero. Such a point must never reach log10, which would either
# raise a domain error or give -Inf.
proc rajex::measure::gain_error {x iout ik} {
    set x [number $x "gain error: x"]
    set iout [number $iout "gain error: output"]
    set ik [positive $ik "gain error: ik"]
    if {$iout <= 0} {
        return ""
    }
    return [expr {20.0 * log10($iout / ($ik * exp($x)))}]
}

# RANGE

# Where an interval ends between an in-bound point and its out-of-bound
# neighbour, each given as {x output error}, as {x output}. The crossing is
# interpolated linearly in x, and the output there is the bound line's own
# value, so a step in the output next to the crossing cannot widen the range.
proc rajex::measure::crossing {inside outside ik bound} {
    lassign $inside xi ii ei
    lassign $outside xo io eo

    if {$eo ne ""} {
        set target [expr {$eo > 0 ? $bound : -$bound}]
        set fraction [expr {($target - $ei) / ($eo - $ei)}]
    } else {
        # The neighbour has no error to interpolate, so the crossing is put
        # where the output, linear in x, meets the lower bound line
        # Ik exp(x) 10^(-bound/20), also taken linear between the two points.
        # A steep drop to zero then ends the interval between the points
        # rather than on either point.
        set target [expr {-$bound}]
        set line [expr {$ik * pow(10.0, -$bound / 20.0)}]
        set above [expr {$ii - $line * exp($xi)}]
        set below [expr {$io - $line * exp($xo)}]
        set fraction [expr {$above / ($above - $below)}]
    }
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    set xc [expr {$xi + $fraction * ($xo - $xi)}]

    list $xc [expr {$ik * exp($xc) * pow(10.0, $target / 20.0)}]
}

proc rajex::measure::range {x iout ik {bound_db 0.5}} {
    variable tie

    set count [llength $x]
    if {$count != [llength $iout]} {
        error "range: x has $count points and the output [llength $iout]"
    }
    if {$count < 2} {
        error "range: the sweep needs at least 2 points, got $count"
    }
    set ik [positive $ik "range: ik"]
    set bound [positive $bound_db "range: bound"]
    set xs {}
    set outputs {}
    for {set index 0} {$index < $count} {incr index} {
        set xv [number [lindex $x $index] "range: x at point $index"]
        set iv [number [lindex $iout $index] "range: output at point $index"]
        if {$index > 0 && $xv <= [lindex $xs end]} {
            error "range: x does not rise at point $index ($xv after [lindex $xs end])"
        }
        lappend xs $xv
        lappend outputs $iv
    }

    # Error at every point
    set errors {}
    set within {}
    foreach xv $xs iv $outputs {
        set value [gain_error $xv $iv $ik]
        lappend errors $value
        lappend within [expr {$value ne "" && abs($value) <= $bound}]
    }

    # Contiguous in-bound runs
    set intervals 0
    set best {}
    set last [expr {$count - 1}]
    for {set first 0} {$first < $count} {incr first} {
        if {![lindex $within $first]} {
            continue
        }
        set end $first
        while {$end < $last && [lindex $within $end+1]} {
            incr end
        }
        incr intervals

        set at_start [expr {$first == 0}]
        set at_end [expr {$end == $last}]
        set point_first [list [lindex $xs $first] [lindex $outputs $first] [lindex $errors $first]]
        set point_end [list [lindex $xs $end] [lindex $outputs $end] [lindex $errors $end]]
        if {$at_start} {
            lassign $point_first x_lo out_lo
        } else {
            set before [expr {$first - 1}]
            set neighbour [list [lindex $xs $before] [lindex $outputs $before] [lindex $errors $before]]
            lassign [crossing $point_first $neighbour $ik $bound] x_lo out_lo
        }
        if {$at_end} {
            lassign $point_end x_hi out_hi
        } else {
            set after [expr {$end + 1}]
            set neighbour [list [lindex $xs $after] [lindex $outputs $after] [lindex $errors $after]]
            lassign [crossing $point_end $neighbour $ik $bound] x_hi out_hi
        }

        set inside [list $out_lo $out_hi {*}[lrange $outputs $first $end]]
        set range_db [expr {20.0 * log10([tcl::mathfunc::max {*}$inside] / [tcl::mathfunc::min {*}$inside])}]

        # The first of equal ranges is kept, so a tie goes to the lower x
        if {$best eq "" || $range_db > [dict get $best range_db] + $tie} {
            set best [dict create range_db $range_db x_lo $x_lo x_hi $x_hi \
                out_lo $out_lo out_hi $out_hi at_start $at_start at_end $at_end]
        }
        set first $end
    }

    if {$best eq ""} {
        error "range: no point within the bound of $bound dB"
    }
    dict set best error $errors
    dict set best intervals $intervals
    return $best
}

# CROSS-CHECK

# The deck's range_db from its one-line file
proc rajex::measure::deck_range {path} {
    if {![file readable $path]} {
        error "crosscheck: $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*range_db\s*=\s*(\S*)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "crosscheck: $path has no range_db line"
    }
    if {[llength $values] > 1} {
        error "crosscheck: $path has [llength $values] range_db lines"
    }
    number [lindex $values 0] "crosscheck: range_db in $path"
}

# Rajex's range on the dc deck's own sweep, beside the range the deck found
proc rajex::measure::crosscheck {folder} {
    variable constant

    set table [file join $folder dc.txt]
    if {[catch {rajex::ngspice::table $table {iin i0 iout}} columns]} {
        error "crosscheck: $columns"
    }
    set deck_db [deck_range [file join $folder dc_range.txt]]

    set i0 [positive [lindex [dict get $columns i0] 0] "crosscheck: i0 in $table"]
    set row 1
    foreach value [dict get $columns i0] {
        incr row
        if {abs([number $value "crosscheck: i0 in $table"] - $i0) > $constant * $i0} {
            error "crosscheck: i0 in $table is not constant (row $row holds $value, row 2 $i0)"
        }
    }
    set x [lmap value [dict get $columns iin] {
        expr {[number $value "crosscheck: iin in $table"] / $i0}
    }]
    if {[catch {range $x [dict get $columns iout] [expr {$i0 / 8.0}] 0.5} result]} {
        error "crosscheck: $table: $result"
    }

    set tcl_db [dict get $result range_db]
    dict create range_tcl_db $tcl_db range_deck_db $deck_db \
        range_diff_db [expr {abs($tcl_db - $deck_db)}]
}
