package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib]
package require rajex::segment

# Copies of the project are run from outside build/, so a run of the command
# cannot touch the real build folder
set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    rajex_segment_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set fake [file normalize tests/cases/segment/fake]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A judged entry as evaluate returns it, built from its corner ranges
proc entry {name ranges} {
    set verdicts [dict create]
    dict for {corner range} $ranges {
        dict set verdicts $corner [dict create range_db $range]
    }
    lassign [rajex::segment::score $ranges] least worst
    dict create candidate $name verdicts $verdicts score $least worst $worst supply_ff 0.5e-3
}

proc names {judged} {
    lmap entry $judged {dict get $entry candidate}
}

# CORNER SCORE

test score-least-first-order {the least range and its corner, least in the middle} -body {
    rajex::segment::score {tt 30 ss 20 ff 25}
} -result {20.0 ss}

test score-least-other-order {the least range and its corner, least named first} -body {
    rajex::segment::score {tt 20 ss 30 ff 25}
} -result {20.0 tt}

test score-least-last {the least range named last} -body {
    rajex::segment::score {tt 30 ss 25 ff 20}
} -result {20.0 ff}

test score-tie-first-named {equal ranges go to the corner named first} -body {
    list [rajex::segment::score {tt 20 ss 20 ff 25}] [rajex::segment::score {ff 25 ss 20 tt 20}] \
        [rajex::segment::score {tt 18 ss 18 ff 18}]
} -result {{20.0 tt} {20.0 ss} {18.0 tt}}

test score-empty {an empty dict is an error} -body {
    rajex::segment::score {}
} -returnCodes error -result {segment: no corner ranges to score}

test score-garbled-value {a range that is not a number is an error} -body {
    rajex::segment::score {tt 30 ss 2O ff 25}
} -returnCodes error -result {segment: range at ss is not a number: '2O'}

test score-not-finite {an infinite range is an error} -body {
    rajex::segment::score {tt 30 ss Inf ff 25}
} -returnCodes error -match glob -result {segment: range at ss is not a finite number*}

test score-odd-list {a list that is not a dict is an error} -body {
    rajex::segment::score {tt 30 ss}
} -returnCodes error -result {segment: no corner ranges to score}

# RANKING BY THE WORST CORNER

test ranked-worst-corner {the worst corner ranks B first where tt alone ranks A first} -body {
    set a [entry A {tt 30 ss 20 ff 26}]
    set b [entry B {tt 27 ss 25 ff 26}]
    set tt_only [lmap judged [list $a $b] {dict replace $judged score [dict get $judged verdicts tt range_db]}]
    list [names [rajex::segment::ranked [list $a $b]]] [names [rajex::segment::ranked [list $b $a]]] \
        [names [rajex::segment::ranked $tt_only]] [dict get $a score] [dict get $a worst] [dict get $b score] [dict get $b worst]
} -result {{B A} {B A} {A B} 20.0 ss 25.0 ss}

test ranked-ties-keep-order {the first of equal scores stays first} -body {
    set judged [list [entry C1 {tt 20 ss 22}] [entry C2 {tt 25 ss 26}] [entry C3 {tt 21 ss 20}] \
        [entry C4 {tt 27 ss 25}] [entry C5 {tt 20 ss 20}]]
    names [rajex::segment::ranked $judged]
} -result {C2 C4 C1 C3 C5}

test ranked-empty {no judged entries rank as an empty list} -body {
    rajex::segment::ranked {}
} -result {}

# SUPPLY, BANDWIDTH AND LOAD

test supply-over {0.9001 mA is over the 0.9 mA ceiling} -body {
    rajex::segment::supply_ok 0.9001e-3
} -result 0

test supply-under {0.8999 mA is under the 0.9 mA ceiling} -body {
    rajex::segment::supply_ok 0.8999e-3
} -result 1

test supply-amperes {the supply is in amperes, so 0.85 (read as mA) is over} -body {
    list [rajex::segment::supply_ok 0.85] [rajex::segment::supply_ok 850e-6]
} -result {0 1}

test supply-garbled {a supply that is not a number is an error} -body {
    rajex::segment::supply_ok 0.8m
} -returnCodes error -result {segment: supply is not a number: '0.8m'}

test bandwidth-under {21.99 MHz is under the 22 MHz floor} -body {
    rajex::segment::bandwidth_ok 21.99e6
} -result 0

test bandwidth-over {22.01 MHz is over the 22 MHz floor} -body {
    rajex::segment::bandwidth_ok 22.01e6
} -result 1

test bandwidth-garbled {a bandwidth that is not a number is an error} -body {
    rajex::segment::bandwidth_ok 25MHz
} -returnCodes error -result {segment: bandwidth is not a number: '25MHz'}

test load-over {a load just over its share fails} -body {
    rajex::segment::load_ok 225.01e-15 225e-15
} -result 0

test load-under {a load just under its share passes} -body {
    rajex::segment::load_ok 224.99e-15 225e-15
} -result 1

test load-garbled {a load or share that is not a number is an error} -body {
    list [catch {rajex::segment::load_ok 1e-13f 2e-13} message] $message \
        [catch {rajex::segment::load_ok 1e-13 {}} message] $message
} -result {1 {segment: X load is not a number: '1e-13f'} 1 {segment: X share is not a number: ''}}

# A small cell's subcircuit, as netlist writes it, and a made-up wiring
# allowance of unequal values with two z values for three segments
set cell_text ".subckt exp_cell vdd vddb vss iin iout iref\nXM1 iin iin vdd vdd sky130_fd_pr__pfet_01v8 L=1.8 W=70.84 nf=14\n.ends exp_cell\n"

test wired-lines {wiring capacitors of every inner net and each z stand just before .ends, the last z value serving later segments} -setup {
    set saved $rajex::segment::wiring
} -body {
    set rajex::segment::wiring {iin 160 sr 110.5 sf 170 fall 90 z {75 125}}
    rajex::segment::wired $cell_text 3
} -cleanup {
    set rajex::segment::wiring $saved
} -result ".subckt exp_cell vdd vddb vss iin iout iref
XM1 iin iin vdd vdd sky130_fd_pr__pfet_01v8 L=1.8 W=70.84 nf=14
Cwire_iin iin vss 160f
Cwire_sr sr vss 110.5f
Cwire_sf sf vss 170f
Cwire_fall fall vss 90f
Cwire_z1 z1 vss 75f
Cwire_z2 z2 vss 125f
Cwire_z3 z3 vss 125f
.ends exp_cell
"

test wired-fewer-segments {a cell of one segment takes the first z value only, and none without segments} -setup {
    set saved $rajex::segment::wiring
} -body {
    set rajex::segment::wiring {iin 160 sr 110 sf 170 fall 110 z {125 75 150}}
    list [lsearch -all -inline [split [rajex::segment::wired $cell_text 1] \n] Cwire_z*] \
        [lsearch -all -inline [split [rajex::segment::wired $cell_text 0] \n] Cwire_z*] \
        [llength [lsearch -all -inline [split [rajex::segment::wired $cell_text 0] \n] Cwire_*]]
} -cleanup {
    set rajex::segment::wiring $saved
} -result {{{Cwire_z1 z1 vss 125f}} {} 4}

test wired-committed-netlist {the committed exp_cell's netlist takes the allowance before its .ends line} -body {
    package require rajex::design
    package require rajex::draw
    set core [rajex::design::read design/sky130/core.tcl]
    set design [rajex::draw::segmented $core design/sky130/segments.tcl]
    set count [llength [dict get $design segments]]
    set lines [split [string trimright [rajex::segment::wired [rajex::netlist::fingers $design exp_cell] $count] \n] \n]
    set first [lsearch -glob $lines Cwire_*]
    list [llength [lsearch -all -glob $lines Cwire_*]] [expr {4 + $count}] [lindex $lines end] \
        [llength [lrange $lines $first end-1]] [lsearch -glob [lrange $lines $first end] X*]
} -result {6 6 {.ends exp_cell} 6 -1}

test wired-no-ends {a netlist without a .ends line is an error} -body {
    rajex::segment::wired ".subckt exp_cell vdd vddb vss iin iout iref\nXM1 iin iin vdd vdd model\n" 2
} -returnCodes error -result {segment: the cell's netlist has no .ends line}

# FLOW DIRECTION

test direction-negative {a negative error flows in} -body {
    rajex::segment::direction -0.62
} -result in

test direction-empty {an output at or below zero flows in} -body {
    rajex::segment::direction ""
} -result in

test direction-positive {a positive error flows out} -body {
    rajex::segment::direction 0.71
} -result out

test direction-garbled {an error that is not a number is an error} -body {
    rajex::segment::direction high
} -returnCodes error -result {segment: gain error is not a number: 'high'}

# A verdict with the output low or high (-3 or +3 dB) below and above the
# interval from x = -1.1 to 0.9
proc verdict {below above args} {
    set error [dict create low -3.0 high 3.0 zero ""]
    dict merge [dict create x_lo -1.1 x_hi 0.9 at_start 0 at_end 0 \
        error_below [dict get $error $below] error_above [dict get $error $above] \
        below_positive [expr {$below ne "zero"}] above_positive [expr {$above ne "zero"}]] $args
}

test edges-low-below-high-above {low below flows in, high above flows out} -body {
    rajex::segment::edges [verdict low high]
} -result {upper {0.9 out} lower {-1.1 in}}

test edges-high-below-low-above {high below flows out, low above flows in} -body {
    rajex::segment::edges [verdict high low]
} -result {upper {0.9 in} lower {-1.1 out}}

test edges-low-both {low on both sides flows in on both} -body {
    rajex::segment::edges [verdict low low]
} -result {upper {0.9 in} lower {-1.1 in}}

test edges-high-both {high on both sides flows out on both} -body {
    rajex::segment::edges [verdict high high]
} -result {upper {0.9 out} lower {-1.1 out}}

test edges-not-positive {an output at or below zero flows in on either side} -body {
    list [rajex::segment::edges [verdict zero high]] [rajex::segment::edges [verdict high zero]]
} -result {{upper {0.9 out} lower {-1.1 in}} {upper {0.9 in} lower {-1.1 out}}}

test edges-not-positive-error-ignored {a side whose output is not positive flows in whatever its error} -body {
    rajex::segment::edges [verdict high high below_positive 0 above_positive 0]
} -result {upper {0.9 in} lower {-1.1 in}}

test edges-at-end {an interval that reaches the sweep's end leaves the upper side out} -body {
    rajex::segment::edges [verdict low high at_end 1]
} -result {lower {-1.1 in}}

test edges-at-start {an interval that reaches the sweep's start leaves the lower side out} -body {
    rajex::segment::edges [verdict low high at_start 1]
} -result {upper {0.9 out}}

test edges-both-ends {an interval over the whole sweep has no sides} -body {
    rajex::segment::edges [verdict low high at_start 1 at_end 1]
} -result {}

# DRAWABLE RATIOS

# Faults of a ratio list: an entry that is not exactly out/diode of whole
# counts within the limits, or a value that does not rise
proc ratio_faults {ratios outs diodes} {
    set faults {}
    set previous -Inf
    foreach entry $ratios {
        lassign $entry value out diode
        if {[llength $entry] != 3 || ![string is integer -strict $out] || ![string is integer -strict $diode]} {
            lappend faults "not whole: $entry"
            continue
        }
        if {$out ni $outs || $diode ni $diodes} {
            lappend faults "counts out of limits: $entry"
        }
        if {$value != double($out) / $diode} {
            lappend faults "value is not out/diode: $entry"
        }
        if {$value <= $previous} {
            lappend faults "does not rise: $entry"
        }
        set previous $value
    }
    return $faults
}

proc counts {first last} {
    set counts {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend counts $n
    }
    return $counts
}

test fractions-small {a small set by hand, one entry a value with its smallest counts} -body {
    rajex::segment::fractions {1 2 3 4} {1 2} 0.5 1.5
} -result {{0.5 1 2} {1.0 1 1} {1.5 3 2}}

test fractions-drawable {every fraction is out/diode of whole counts and the values rise} -body {
    set ratios [rajex::segment::fractions [counts 1 16] [counts 1 8] 0.0625 4]
    list [llength $ratios] [ratio_faults $ratios [counts 1 16] [counts 1 8]]
} -result {64 {}}

test fractions-limits {every fraction lies within its span, ends included} -body {
    set ratios [rajex::segment::fractions [counts 1 16] [counts 1 8] 0.25 2]
    set outside 0
    foreach entry $ratios {
        if {[lindex $entry 0] < 0.25 || [lindex $entry 0] > 2} {
            incr outside
        }
    }
    list [lindex $ratios 0] [lindex $ratios end] $outside
} -result {{0.25 1 4} {2.0 2 1} 0}

test fractions-bad-counts {a count of zero or one that is not whole is an error} -body {
    list [catch {rajex::segment::fractions {0 1 2} {1 2} 0.1 4}] [catch {rajex::segment::fractions {1 2} {1.5} 0.1 4}]
} -result {1 1}

test ratio-list-linear {the linear list is drawable with out 1..16 and diode 1..8} -body {
    set ratios [rajex::segment::ratio_list linear 0]
    list [expr {[llength $ratios] > 0}] [ratio_faults $ratios [counts 1 16] [counts 1 8]]
} -result {1 {}}

test ratio-list-linear-lowest-terms {each linear value carries its smallest counts} -body {
    set faults {}
    foreach entry [rajex::segment::ratio_list linear 0] {
        lassign $entry value out diode
        set a $out
        set b $diode
        while {$b} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        if {$a != 1} {
            lappend faults $entry
        }
    }
    return $faults
} -result {}

test ratio-list-quadratic {the quadratic list uses its one diode count} -body {
    set ratios [rajex::segment::ratio_list quadratic 4]
    list [llength $ratios] [ratio_faults $ratios [counts 1 16] {4}]
} -result {16 {}}

test coarse-indices-spread {coarse indices rise, hold both ends and stay in the list} -body {
    set ratios [rajex::segment::ratio_list linear 0]
    set picked [rajex::segment::coarse_indices $ratios 6]
    list [lindex $picked 0] [expr {[lindex $picked end] == [llength $ratios] - 1}] \
        [expr {$picked eq [lsort -integer -unique $picked]}] [expr {[llength $picked] <= 6}]
} -result {0 1 1 1}

test coarse-indices-short {a list no longer than the count gives every index} -body {
    rajex::segment::coarse_indices {{0.5 1 2} {1.0 1 1} {2.0 2 1}} 6
} -result {0 1 2}

# Sizes of the committed core: 32 units of bias, pair on X of 8 units over
# M1's 14, copies of 8 units over the pair's 8-unit diode
set bias 32
set scale [expr {8.0 / 14 * 8 / 8}]

test thresholds-in-window {every threshold count is whole, not zero and within its window} -body {
    set faults {}
    foreach {type side edge quad} {linear upper 1.0 0 linear lower -1.07 0 linear upper 0.2 0 linear lower -0.2 0
            quadratic upper 1.0 2 quadratic lower -1.1 8 quadratic upper -0.3 2 quadratic lower 0.3 2} {
        lassign [dict get $rajex::segment::windows $type] inward outward
        if {$side eq "upper"} {
            set from [expr {$edge + $inward}]
            set to [expr {$edge + $outward}]
        } else {
            set from [expr {$edge - $outward}]
            set to [expr {$edge - $inward}]
        }
        set offset [expr {$type eq "linear" ? 0 : ($side eq "upper" ? 4 : -4) * $quad}]
        foreach n [rajex::segment::thresholds $type $side $edge $scale $bias $quad] {
            if {![string is integer -strict $n] || $n == 0 || $n < $bias * $scale * $from + $offset - 1e-9
                    || $n > $bias * $scale * $to + $offset + 1e-9} {
                lappend faults "$type $side $edge: $n"
            }
        }
    }
    return $faults
} -result {}

# Faults of candidates: a threshold count that is zero or not whole, a ratio
# that is not on the type's list or whose index does not hold it
proc candidate_faults {candidates} {
    set faults {}
    foreach candidate $candidates {
        set n [dict get $candidate threshold]
        if {![string is integer -strict $n] || $n == 0} {
            lappend faults "threshold $n: $candidate"
            continue
        }
        set ratios [rajex::segment::ratio_list [dict get $candidate type] [dict get $candidate quad]]
        set pair [list [dict get $candidate out] [dict get $candidate diode]]
        if {[lsearch -exact [lmap entry $ratios {lrange $entry 1 2}] $pair] < 0} {
            lappend faults "ratio $pair not drawable: $candidate"
        } elseif {[lrange [lindex $ratios [dict get $candidate ratio]] 1 2] ne $pair} {
            lappend faults "ratio index does not hold $pair: $candidate"
        }
        if {[dict get $candidate type] eq "quadratic" && [dict get $candidate diode] != [dict get $candidate quad]} {
            lappend faults "quadratic diode is not Ma = Mb: $candidate"
        }
    }
    return $faults
}

# Coarse grids of both types on both sides, with windows far from zero and
# windows that hold zero
proc grids {} {
    set candidates {}
    foreach {type side direction edge} {linear upper out 1.0 linear lower in -1.07 linear upper in 0.2
            linear lower out -0.2 quadratic upper out 1.0 quadratic lower in -1.1 quadratic upper in -0.3
            quadratic lower out 0.3} {
        lappend candidates {*}[rajex::segment::coarse $type $side $direction $edge $::scale $::bias]
    }
    return $candidates
}

test coarse-drawable {coarse candidates are drawable with whole, non-zero threshold counts} -body {
    set candidates [grids]
    list [expr {[llength $candidates] > 0}] [candidate_faults $candidates]
} -result {1 {}}

test neighbours-drawable {neighbours of every coarse candidate are drawable and keep the threshold's sign} -body {
    set faults {}
    set count 0
    foreach candidate [grids] {
        set next [rajex::segment::neighbours $candidate]
        incr count [llength $next]
        lappend faults {*}[candidate_faults $next]
        foreach neighbour $next {
            if {([dict get $neighbour threshold] > 0) != ([dict get $candidate threshold] > 0)} {
                lappend faults "sign changed: $neighbour"
            }
        }
    }
    list [expr {$count > 0}] $faults
} -result {1 {}}

test neighbours-at-zero-and-first-ratio {a count of 1 at the first ratio has three neighbours, none at zero} -body {
    set candidate [dict create type linear side upper direction out threshold 1 diode 8 out 1 quad 0 ratio 0]
    set next [rajex::segment::neighbours $candidate]
    list [llength $next] [lmap neighbour $next {list [dict get $neighbour threshold] [dict get $neighbour ratio]}] \
        [candidate_faults $next]
} -result {3 {{1 1} {2 0} {2 1}} {}}

test neighbours-at-minus-one-and-last-ratio {a count of -1 at the last ratio stays below zero and on the list} -body {
    set last [expr {[llength [rajex::segment::ratio_list quadratic 2]] - 1}]
    lassign [lindex [rajex::segment::ratio_list quadratic 2] $last] value out diode
    set candidate [dict create type quadratic side lower direction in threshold -1 diode $diode out $out quad 2 ratio $last]
    set next [rajex::segment::neighbours $candidate]
    list [llength $next] [lmap neighbour $next {list [dict get $neighbour threshold] [expr {[dict get $neighbour ratio] - $last}]}] \
        [candidate_faults $next]
} -result {3 {{-2 -1} {-2 0} {-1 -1}} {}}

test empty-fractions {a span that no ratio reaches is an error} -body {
    rajex::segment::fractions {1 2 3} {1 2} 5 6
} -returnCodes error -result {segment: no drawable ratio lies within 5 to 6}

test empty-coarse-indices {an empty ratio list is an error} -body {
    rajex::segment::coarse_indices {} 6
} -returnCodes error -result {segment: the candidate set is empty}

test empty-thresholds {a window that holds no count is an error} -body {
    rajex::segment::thresholds linear upper 1.0 0.5 1
} -returnCodes error -match glob -result {segment: no threshold count lies within x = *}

test empty-thresholds-only-zero {a window whose one count is zero is an error} -body {
    rajex::segment::thresholds linear upper 0.3 1.0 1
} -returnCodes error -match glob -result {segment: no threshold count lies within x = *}

test empty-coarse {a coarse grid over an empty window is an error, not an empty list} -body {
    rajex::segment::coarse linear upper out 1.0 0.5 1
} -returnCodes error -match glob -result {segment: no threshold count lies within x = *}

# A linear upper candidate flowing out, so that it turns
set upper_out [dict create type linear side upper direction out threshold 17 diode 5 out 2 quad 0 ratio 0]

test as-segment-rise-equal {a rising count equal to the copies' adds no copy_rise} -setup {
    set saved [list $rajex::segment::rise $rajex::segment::copy]
} -body {
    set rajex::segment::copy 8
    set rajex::segment::rise 8
    dict get [rajex::segment::as_segment $upper_out 32 0.571429] units
} -cleanup {
    lassign $saved rajex::segment::rise rajex::segment::copy
} -result {copy 8 threshold 17 out 2 ma 5 turn 4}

test as-segment-rise-other {a rising count above or below the copies' is the segment's copy_rise} -setup {
    set saved [list $rajex::segment::rise $rajex::segment::copy]
} -body {
    set rajex::segment::copy 8
    set result {}
    foreach rise {12 6} {
        set rajex::segment::rise $rise
        set units [dict get [rajex::segment::as_segment $upper_out 32 0.571429] units]
        lappend result [dict get $units copy] [dict get $units copy_rise]
    }
    set result
} -cleanup {
    lassign $saved rajex::segment::rise rajex::segment::copy
} -result {8 12 8 6}

test as-segment-rise-netlist {a candidate's copy_rise sizes its MR and leaves its MF at the copies' count} -setup {
    set saved [list $rajex::segment::rise $rajex::segment::copy]
} -body {
    set rajex::segment::copy 8
    set rajex::segment::rise 12
    set terminals [rajex::netlist::segment_terminals {units 8 diode 8 diode_rise 12} \
        [list [rajex::segment::as_segment $upper_out 32 0.571429]]]
    lmap name {MDR MDF MR1 MF1} {dict get $terminals $name units}
} -cleanup {
    lassign $saved rajex::segment::rise rajex::segment::copy
} -result {12 8 12 8}

# JUDGING A CURVE

# Ik exp(x) with Ik = I0/8 at 41 points from x = -2 to 2, stepped by
# $below_db below x = -1 and by $above_db above x = 1. The supply rises with
# x and spikes at x = 1.5, outside the interval.
proc curve {below_db above_db} {
    set i0 40e-6
    set xs {}
    set outputs {}
    set supplies {}
    for {set n -20} {$n <= 20} {incr n} {
        set x [expr {$n / 10.0}]
        set error [expr {$n < -10 ? $below_db : ($n > 10 ? $above_db : 0.0)}]
        lappend xs $x
        lappend outputs [expr {$i0 / 8 * exp($x) * pow(10.0, $error / 20.0)}]
        lappend supplies [expr {$n == 15 ? 1e-2 : 1e-4 + 1e-5 * ($n + 20)}]
    }
    dict create i0 $i0 x $xs output $outputs supply $supplies
}

# Both crossings lie 1/6 of a step outside x = +-1, at +-0.5 dB, so the range
# is 20 log10(e) (2 + 0.2/6) + 1 dB
set expected_range [expr {20.0 / log(10) * (2 + 0.2 / 6) + 1.0}]

test judge-range {an exact exponential stepped at x = +-1 gives the expected range and ends} -body {
    set verdict [rajex::segment::judge [curve -3 3] 0.5]
    list [near [dict get $verdict range_db] $expected_range 1e-9] \
        [near [dict get $verdict x_lo] [expr {-1 - 0.1 / 6}] 1e-9] [near [dict get $verdict x_hi] [expr {1 + 0.1 / 6}] 1e-9] \
        [dict get $verdict at_start] [dict get $verdict at_end] \
        [near [dict get $verdict error_below] -3 1e-9] [near [dict get $verdict error_above] 3 1e-9] \
        [dict get $verdict below_positive] [dict get $verdict above_positive]
} -result {1 1 1 0 0 1 1 1 1}

test judge-supply-within {the supply is the largest within the interval, not the spike outside} -body {
    set verdict [rajex::segment::judge [curve -3 3] 0.5]
    near [dict get $verdict supply] 4e-4 1e-15
} -result 1

test judge-edges {the judged curve gives flow-in below and flow-out above} -body {
    set sides [rajex::segment::edges [rajex::segment::judge [curve -3 3] 0.5]]
    list [dict keys $sides] [lindex [dict get $sides upper] 1] [lindex [dict get $sides lower] 1]
} -result {{upper lower} out in}

test judge-edges-reversed {high below and low above give flow-out below and flow-in above} -body {
    set sides [rajex::segment::edges [rajex::segment::judge [curve 3 -3] 0.5]]
    list [lindex [dict get $sides upper] 1] [lindex [dict get $sides lower] 1]
} -result {in out}

test judge-no-point {a curve with no point within the bound scores zero} -body {
    set flat [curve 3 3]
    dict set flat output [lmap value [dict get $flat output] {expr {$value * pow(10.0, 3 / 20.0)}}]
    set verdict [rajex::segment::judge $flat 0.5]
    list [dict get $verdict range_db] [dict get $verdict supply]
} -result {0 0}

test judge-no-positive-point {a curve at zero everywhere scores zero} -body {
    set dead [curve 0 0]
    dict set dead output [lrepeat 41 0.0]
    dict get [rajex::segment::judge $dead 0.5] range_db
} -result 0

# READING A JOB

# A table as wrdata writes it for a sweep from x = -1 to 1 in steps of 0.5,
# with I0 = 40 uA, holding the first $rows points
proc job_table {name rows} {
    set lines [list "i-sweep output supply"]
    for {set n 0} {$n < $rows} {incr n} {
        set x [expr {-1 + 0.5 * $n}]
        lappend lines [format "%.6e %.6e %.6e" [expr {$x * 40e-6}] [expr {5e-6 * exp($x)}] 2e-4]
    }
    makeFile [join $lines \n] $name
}

test read-job-full {a full table reads as x, output and supply} -body {
    set path [job_table full.txt 5]
    set curve [rajex::segment::read_job "i0 = 4.000000e-05\n" $path {-1 1 0.5}]
    list [format %.3g [dict get $curve i0]] [lmap x [dict get $curve x] {format %.3f $x}] [llength [dict get $curve output]] \
        [file exists $path]
} -result {4e-05 {-1.000 -0.500 0.000 0.500 1.000} 5 0}

test read-job-short {a table with fewer rows than the sweep needs is an error} -body {
    rajex::segment::read_job "i0 = 4.000000e-05\n" [job_table short.txt 3] {-1 1 0.5}
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {ngspice did not converge in *: the sweep has 3 of 5 points}

test read-job-timestep {a job whose text holds Timestep too small is an error, even with a full table} -body {
    rajex::segment::read_job "i0 = 4.000000e-05\ndoAnalyses: Timestep too small\n" [job_table timestep.txt 5] {-1 1 0.5}
} -cleanup {
    removeFile timestep.txt
} -returnCodes error -match glob -result {ngspice failed or did not converge in *: doAnalyses: Timestep too small}

test read-job-no-i0 {a job that printed no I0 is an error} -body {
    rajex::segment::read_job "" [job_table no_i0.txt 5] {-1 1 0.5}
} -cleanup {
    removeFile no_i0.txt
} -returnCodes error -match glob -result {ngspice printed no I0 in *}

# COMMAND FAILURES

# A copy of the project's command, packages and design files, without any
# segments file
proc project {name} {
    set root [makeDirectory $name]
    foreach item {rajex.tcl lib design} {
        file copy -force $item $root
    }
    foreach path [glob -nocomplain -directory [file join $root design] */segments*.tcl] {
        file delete $path
    }
    return $root
}

proc edit_core {root script} {
    set path [file join $root design sky130 core.tcl]
    set in [open $path]
    set text [read $in]
    close $in
    set text [apply [list text $script] $text]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Segments files and temporary files anywhere in a copy
proc leftovers {root} {
    set found {}
    set folders [list $root]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [glob -nocomplain -directory $folder * .*] {
            set name [file tail $path]
            if {$name in {. ..}} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend folders $path
            } elseif {[string match segments*.tcl $name] || [string match *.tmp* $name]} {
                lappend found [string range $path [string length $root]+1 end]
            }
        }
    }
    lsort $found
}

# Runs segment in a copy with the fake ngspice first on PATH, so no real
# simulation can start, and returns the exit status, the number of lines on
# stderr, "matches" or the stderr text, and the files left behind
proc segment_failure {root mode pattern args} {
    global fake
    if {![file executable [file join $fake ngspice]]} {
        error "the fake ngspice in $fake is missing or not executable"
    }
    set saved [array get ::env {RAJEX_FAKE_NGSPICE}]
    set path $::env(PATH)
    set here [pwd]
    set errors $root.stderr
    set ::env(PATH) $fake:$path
    set ::env(RAJEX_FAKE_NGSPICE) $mode
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] rajex.tcl segment {*}$args 2> $errors} output options]
    } finally {
        cd $here
        set ::env(PATH) $path
        unset -nocomplain ::env(RAJEX_FAKE_NGSPICE)
        array set ::env $saved
    }
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set in [open $errors]
    set text [string trimright [read $in] \n]
    close $in
    file delete $errors
    list $code [llength [split $text \n]] [expr {[string match $pattern $text] ? "matches" : $text}] [leftovers $root]
}

set short_run {-kit sky130 -maxseg 1 -variant linear}

test leftovers-found {the search for leftovers finds segments files and temporary files at any depth} -body {
    set root [makeDirectory leftovers_probe]
    file mkdir [file join $root build sky130 segment_linear] [file join $root design sky130]
    foreach name {build/sky130/segments_linear.tcl design/sky130/segments.tcl
            build/sky130/segments.tcl.tmp42 build/sky130/segment_linear/deck.sp design/sky130/core.tcl} {
        close [open [file join $root $name] w]
    }
    leftovers $root
} -cleanup {
    removeDirectory leftovers_probe
} -result {build/sky130/segments.tcl.tmp42 build/sky130/segments_linear.tcl design/sky130/segments.tcl}

test cli-missing-design {a missing core design file is a one-line error and writes nothing} -body {
    set root [project missing_design]
    file delete [file join $root design sky130 core.tcl]
    segment_failure $root fail {rajex: design file design/sky130/core.tcl is missing} {*}$short_run
} -cleanup {
    removeDirectory missing_design
} -result {1 1 matches {}}

test cli-garbled-line {a design line that is not Tcl is a one-line error and writes nothing} -body {
    set root [project garbled_line]
    edit_core $root {string map [list "set vdd 1.8" "set vdd \{1.8"] $text}
    segment_failure $root fail {rajex: design file design/sky130/core.tcl is garbled: *} {*}$short_run
} -cleanup {
    removeDirectory garbled_line
} -result {1 1 matches {}}

test cli-garbled-command {a design line that is no command is a one-line error and writes nothing} -body {
    set root [project garbled_command]
    edit_core $root {return "$text\nvdd = 1.8\n"}
    segment_failure $root fail {rajex: design file design/sky130/core.tcl is garbled: *} {*}$short_run
} -cleanup {
    removeDirectory garbled_command
} -result {1 1 matches {}}

test cli-missing-key {a design file without vdd is a one-line error and writes nothing} -body {
    set root [project missing_key]
    edit_core $root {regsub -line {^set vdd .*\n} $text {}}
    segment_failure $root fail {rajex: design file design/sky130/core.tcl is garbled: no vdd} {*}$short_run
} -cleanup {
    removeDirectory missing_key
} -result {1 1 matches {}}

test cli-missing-device {a design file without M3 is a one-line error and writes nothing} -body {
    set root [project missing_device]
    edit_core $root {string map {"M3 {kind pfet units 32} " ""} $text}
    segment_failure $root fail {rajex: design file design/sky130/core.tcl is garbled: no units of M3} {*}$short_run
} -cleanup {
    removeDirectory missing_device
} -result {1 1 matches {}}

test cli-unknown-kit {an unknown kit is a one-line error and writes nothing} -body {
    set root [project unknown_kit]
    segment_failure $root fail {rajex: unknown kit 'nokit'*} -kit nokit -maxseg 1 -variant linear
} -cleanup {
    removeDirectory unknown_kit
} -result {1 1 matches {}}

test cli-ngspice-fails {an ngspice that exits with an error is a one-line error and writes nothing} -body {
    set root [project ngspice_fails]
    segment_failure $root fail {rajex: ngspice in build/sky130/* *} {*}$short_run
} -cleanup {
    removeDirectory ngspice_fails
} -result {1 1 matches {}}

test cli-ngspice-short {an ngspice whose sweep stops short is a one-line error and writes nothing} -body {
    set root [project ngspice_short]
    segment_failure $root short {rajex: ngspice did not converge in build/sky130/*: the sweep has 3 of * points} {*}$short_run
} -cleanup {
    removeDirectory ngspice_short
} -result {1 1 matches {}}

test cli-ngspice-timestep {an ngspice that reports Timestep too small is a one-line error and writes nothing} -body {
    set root [project ngspice_timestep]
    segment_failure $root timestep {rajex: ngspice failed or did not converge in build/sky130/*: *Timestep too small} \
        {*}$short_run
} -cleanup {
    removeDirectory ngspice_timestep
} -result {1 1 matches {}}

test cli-rise-zero {-rise 0 is a one-line error before any run and writes nothing} -body {
    set root [project rise_zero]
    segment_failure $root fail {rajex: segment: -rise takes a whole number of at least 1} {*}$short_run -rise 0
} -cleanup {
    removeDirectory rise_zero
} -result {1 1 matches {}}

test cli-rise-garbled {a fractional, negative or garbled -rise is a one-line error} -body {
    set root [project rise_garbled]
    lmap value {1.5 -2 eight} {
        segment_failure $root fail {rajex: segment: -rise takes a whole number of at least 1} {*}$short_run -rise $value
    }
} -cleanup {
    removeDirectory rise_garbled
} -result [lrepeat 3 {1 1 matches {}}]

test cli-rise-one {-rise 1 passes the option check and fails only at the fake ngspice} -body {
    set root [project rise_one]
    segment_failure $root fail {rajex: ngspice in build/sky130/* *} {*}$short_run -rise 1
} -cleanup {
    removeDirectory rise_one
} -result {1 1 matches {}}

# CHECK OF THE COMMITTED SEGMENTS

test check-row-holds {a row inside both limits holds} -body {
    lindex [rajex::segment::compare_row 31.00 31.04 30.86 0.05 0.2] end
} -result ok

test check-drift-over {a range swept again 0.051 dB from the record fails, above or below} -body {
    list [lindex [rajex::segment::compare_row 31.000 31.051 31.051 0.05 0.2] end] \
        [lindex [rajex::segment::compare_row 31.051 31.000 31.000 0.05 0.2] end] \
        [lindex [rajex::segment::compare_row 31.000 31.049 31.049 0.05 0.2] end]
} -result {FAILED FAILED ok}

test check-gap-over {Rajex's range 0.201 dB from the dc bench's fails, above or below} -body {
    list [lindex [rajex::segment::compare_row 31.0 31.0 30.799 0.05 0.2] end] \
        [lindex [rajex::segment::compare_row 31.0 31.0 31.201 0.05 0.2] end] \
        [lindex [rajex::segment::compare_row 31.0 31.0 31.199 0.05 0.2] end]
} -result {FAILED FAILED ok}

test check-row-garbled {a range that is not a number is an error} -body {
    rajex::segment::compare_row 31.0 nan? 31.0 0.05 0.2
} -returnCodes error -result {segment -check: Rajex's range is not a number: 'nan?'}

# Every segment of the committed files is drawn from whole counts: I_seg/I0
# is the threshold count over the bias branch's, and s1 the output count
# over the diode's
test committed-ratios-drawable {the committed segments' ratios are their unit counts' ratios} -body {
    package require rajex::design
    set core [rajex::design::read design/sky130/core.tcl]
    set bias [dict get $core devices M3 units]
    set problems {}
    foreach file {segments segments_linear segments_quadratic} {
        set segments [rajex::design::read design/sky130/$file.tcl]
        set index 0
        foreach segment [dict get $segments segments] {
            incr index
            set units [dict get $segment units]
            set diode [expr {[dict exists $units ma] && [dict get $segment side] eq "upper" ? [dict get $units ma] : [dict get $units mb]}]
            if {abs([dict get $segment s1] - double([dict get $units out]) / $diode) > 1e-5} {
                lappend problems "$file $index s1"
            }
            if {abs(abs([dict get $segment i_seg]) - double([dict get $units threshold]) / $bias) > 1e-5} {
                lappend problems "$file $index i_seg"
            }
            foreach {key count} $units {
                if {![string is integer -strict $count] || $count < 1} {
                    lappend problems "$file $index $key"
                }
            }
        }
        if {$index == 0} {
            lappend problems "$file has no segment"
        }
    }
    set problems
} -result {}

# The shared pair's gate load on X against a hand calculation: 8 pfet and 8
# nfet units of 5.06 by 1.8 and 1.13 by 1.8 um, at two thirds of the oxide
# capacitance of about 8.5 fF/um2 in saturation plus overlap, is 0.49 pF,
# and the simulated load must lie within a factor of 1.5 of it
test x-load-hand {the pair's X load at ss is near the hand figure, and the share is derive's} -constraints ngspice -body {
    package require rajex::kit
    package require rajex::design
    set core [rajex::design::read design/sky130/core.tcl]
    dict set core pair $rajex::segment::pair
    dict set core segments {}
    set context [dict create kit [rajex::kit::get sky130] vdd 1.8]
    set load [rajex::segment::x_load $context $core [file join $scratch x_load]]
    set hand [expr {8 * (5.06 + 1.13) * 1.8 * 8.5e-15 * 2.0 / 3.0}]
    set share [expr {0.5 * [dict get $core predicted ss x_cap_ff] * 1e-15 * [dict get $core predicted ss x_pole_mhz] / 25.0}]
    list [expr {[dict get $load load] > $hand / 1.5 && [dict get $load load] < $hand * 1.5}] \
        [near [dict get $load share] $share 1e-18]
} -cleanup {
    file delete -force [file join $scratch x_load]
} -result {1 1}

# The check reads every segments file before its first run, so these fail
# with the fake ngspice before any simulation
test check-cli-missing-file {segment -check with a segments file missing is a one-line error} -body {
    set root [project check_missing]
    foreach name {segments segments_quadratic} {
        file copy design/sky130/$name.tcl [file join $root design sky130 $name.tcl]
    }
    segment_failure $root fail {rajex: design file design/sky130/segments_linear.tcl is missing} -check -kit sky130
} -cleanup {
    removeDirectory check_missing
} -result {1 1 matches {design/sky130/segments.tcl design/sky130/segments_quadratic.tcl}}

test check-cli-no-range {segment -check with a file that records no range at ss is a one-line error} -body {
    set root [project check_garbled]
    foreach name {segments segments_linear segments_quadratic} {
        file copy design/sky130/$name.tcl [file join $root design sky130 $name.tcl]
    }
    set path [file join $root design sky130 segments_quadratic.tcl]
    set in [open $path]
    set text [read $in]
    close $in
    set out [open $path w]
    puts -nonewline $out [regsub -line {^    ss \{range_db [^\n]*\n} $text ""]
    close $out
    segment_failure $root fail {rajex: design file design/sky130/segments_quadratic.tcl is garbled: no range at ss} -check -kit sky130
} -cleanup {
    removeDirectory check_garbled
} -result {1 1 matches {design/sky130/segments.tcl design/sky130/segments_linear.tcl design/sky130/segments_quadratic.tcl}}

# MISMATCH

# Three made-up samples of the mc figures. By hand: relerr_pct_1 has mean 3,
# sigma 2 and its largest last; relerr_pct_2 mean -2, sigma sqrt(12) and its
# largest first and negative; relerr_pct_3 mean 0, sigma 3 and equal
# magnitudes of both signs; relerr_pct_4 sigma 0; relerr_pct_5 mean 2,
# sigma sqrt(3) and its largest first; relerr_worst_pct mean 6, sigma 1.
set samples {
    {relerr_pct_1 1 relerr_pct_2 -6 relerr_pct_3 0 relerr_pct_4 2 relerr_pct_5 4 relerr_worst_pct 5}
    {relerr_pct_1 3 relerr_pct_2 0 relerr_pct_3 -3 relerr_pct_4 2 relerr_pct_5 1 relerr_worst_pct 6}
    {relerr_pct_1 5 relerr_pct_2 0 relerr_pct_3 3 relerr_pct_4 2 relerr_pct_5 1 relerr_worst_pct 7}
}

proc table_text {table} {
    dict map {figure values} $table {
        dict map {key value} $values {format %.4f $value}
    }
}

set hand_table {relerr_pct_1 {mean 3.0000 sigma 2.0000 largest 5.0000}
    relerr_pct_2 {mean -2.0000 sigma 3.4641 largest 6.0000}
    relerr_pct_3 {mean 0.0000 sigma 3.0000 largest 3.0000}
    relerr_pct_4 {mean 2.0000 sigma 0.0000 largest 2.0000}
    relerr_pct_5 {mean 2.0000 sigma 1.7321 largest 4.0000}
    relerr_worst_pct {mean 6.0000 sigma 1.0000 largest 7.0000}}

test mismatch-table-hand {mean, sample sigma and largest magnitude of each figure match the hand figures} -body {
    table_text [rajex::segment::mismatch_table $samples]
} -result [dict map {figure values} $hand_table {set values}]

test mismatch-table-reversed {the samples in the other order give the same table} -body {
    table_text [rajex::segment::mismatch_table [lreverse $samples]]
} -result [dict map {figure values} $hand_table {set values}]

test mismatch-table-two {two samples are the fewest, and their sigma is their gap over sqrt 2} -body {
    set table [rajex::segment::mismatch_table [lrange $samples 0 1]]
    list [format %.4f [dict get $table relerr_pct_1 sigma]] [format %.4f [dict get $table relerr_pct_2 largest]] \
        [format %.4f [dict get [rajex::segment::mismatch_table [lreverse [lrange $samples 0 1]]] relerr_pct_2 largest]]
} -result {1.4142 6.0000 6.0000}

test mismatch-table-one {one sample or none is an error} -body {
    list [catch {rajex::segment::mismatch_table [lrange $samples 0 0]} message] $message \
        [catch {rajex::segment::mismatch_table {}} message] $message
} -result {1 {segment -mismatch: sigma needs at least two samples, not 1} 1 {segment -mismatch: sigma needs at least two samples, not 0}}

test mismatch-table-missing {a sample without a figure is an error, first sample or last} -body {
    list [catch {rajex::segment::mismatch_table [lreplace $samples 0 0 [dict remove [lindex $samples 0] relerr_pct_3]]} message] $message \
        [catch {rajex::segment::mismatch_table [lreplace $samples end end [dict remove [lindex $samples end] relerr_worst_pct]]} message] $message
} -result {1 {segment -mismatch: a sample has no relerr_pct_3} 1 {segment -mismatch: a sample has no relerr_worst_pct}}

test mismatch-table-garbled {a figure that is not a number, or not finite, is an error} -body {
    list [catch {rajex::segment::mismatch_table [lreplace $samples 1 1 [dict replace [lindex $samples 1] relerr_pct_2 2.O]]} message] $message \
        [catch {rajex::segment::mismatch_table [lreplace $samples 1 1 [dict replace [lindex $samples 1] relerr_pct_5 Inf]]} message] \
        [string match {segment -mismatch: relerr_pct_5 is not a finite number*} $message] \
        [catch {rajex::segment::mismatch_table [list {relerr_pct_1} [lindex $samples 1]]} message] $message
} -result {1 {segment -mismatch: relerr_pct_2 is not a number: '2.O'} 1 1 1 {segment -mismatch: a sample has no relerr_pct_1}}

# A copy of the project with the committed segments file, so that a
# failure here comes from the options and not from a missing file
proc mismatch_project {name} {
    set root [project $name]
    file copy design/sky130/segments.tcl [file join $root design sky130 segments.tcl]
    return $root
}

test mismatch-cli-samples {-samples below 2 or garbled is a one-line error before any run} -body {
    set root [mismatch_project mismatch_samples]
    lmap value {1 0 2.5 many} {
        segment_failure $root fail {rajex: segment: -samples takes a whole number of at least 2} -mismatch -kit sky130 -samples $value
    }
} -cleanup {
    removeDirectory mismatch_samples
} -result [lrepeat 4 {1 1 matches design/sky130/segments.tcl}]

test mismatch-cli-seed {-seed 0 or garbled is a one-line error before any run} -body {
    set root [mismatch_project mismatch_seed]
    lmap value {0 -1 one} {
        segment_failure $root fail {rajex: segment: -seed takes a whole number of at least 1} -mismatch -kit sky130 -samples 2 -seed $value
    }
} -cleanup {
    removeDirectory mismatch_seed
} -result [lrepeat 3 {1 1 matches design/sky130/segments.tcl}]

test mismatch-cli-jobs {-jobs 0 is a one-line error before any run} -body {
    set root [mismatch_project mismatch_jobs]
    segment_failure $root fail {rajex: segment: -jobs takes a whole number of at least 1} -mismatch -kit sky130 -samples 2 -jobs 0
} -cleanup {
    removeDirectory mismatch_jobs
} -result {1 1 matches design/sky130/segments.tcl}

test mismatch-cli-nokit {an unknown kit is a one-line error} -body {
    set root [mismatch_project mismatch_nokit]
    segment_failure $root fail {rajex: unknown kit 'nokit'*} -mismatch -kit nokit -samples 2
} -cleanup {
    removeDirectory mismatch_nokit
} -result {1 1 matches design/sky130/segments.tcl}

test mismatch-cli-corner {a corner without a mismatch section is a one-line error, in either kit} -body {
    set root [mismatch_project mismatch_corner]
    list [segment_failure $root fail {rajex: kit sky130 has no mismatch corner 'xx'} -mismatch -kit sky130 -samples 2 -corner xx] \
        [segment_failure $root fail {rajex: kit sg13g2 has no mismatch corner 'ss'} -mismatch -kit sg13g2 -samples 2]
} -cleanup {
    removeDirectory mismatch_corner
} -result [lrepeat 2 {1 1 matches design/sky130/segments.tcl}]

test mismatch-cli-no-segments {a missing -segments file is a one-line error before any run and makes no run folder} -body {
    set root [mismatch_project mismatch_no_segments]
    list {*}[segment_failure $root fail {rajex: *exp_cell needs the segments file design/sky130/none.tcl*} -mismatch -kit sky130 -samples 2 \
        -segments design/sky130/none.tcl] [file exists [file join $root build]]
} -cleanup {
    removeDirectory mismatch_no_segments
} -result {1 1 matches design/sky130/segments.tcl 0}

test mismatch-cli-least {two samples from seed 1 on one job pass the checks and fail only at the fake ngspice} -body {
    set root [mismatch_project mismatch_least]
    segment_failure $root fail {rajex: ngspice failed in build/sky130/segment_mismatch/ss/seed1: *fake ngspice*} -mismatch -kit sky130 -samples 2 -seed 1 -jobs 1
} -cleanup {
    removeDirectory mismatch_least
} -result {1 1 matches design/sky130/segments.tcl}

cleanupTests
file delete -force $scratch
