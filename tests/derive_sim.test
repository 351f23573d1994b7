package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/derive_sim
configure -tmpdir [file normalize build/tests/derive_sim]
lappend auto_path [file join [pwd] lib]
package require rajex::derive
package require rajex::kit
package require rajex::ngspice
package require rajex::netlist
package require rajex::design
package require rajex::measure

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set kit [rajex::kit::get sky130]

# MODEL BINS AND LENGTH

proc candidate {length pole nfet pfet {sigma ""}} {
    set candidate [dict create length $length pole $pole fingers [dict create nfet $nfet pfet $pfet]]
    if {$sigma ne ""} {
        dict set candidate sigma $sigma
    }
    return $candidate
}

proc states {result} {
    lmap candidate [lindex $result 1] {list [dict get $candidate length] [dict get $candidate state]}
}

test avoided-edges {the avoided nfet bin holds L 4.0 and a 7.0 um finger, not L 8.0 or a 6.99 um finger, and never a pfet} -body {
    list [rajex::derive::avoided $kit nfet 7.0 4.0] [rajex::derive::avoided $kit nfet 7.0 3.99] \
        [rajex::derive::avoided $kit nfet 7.0 7.99] [rajex::derive::avoided $kit nfet 7.0 8.0] \
        [rajex::derive::avoided $kit nfet 6.99 5.0] [rajex::derive::avoided $kit nfet 20.0 5.0] \
        [rajex::derive::avoided $kit pfet 7.0 5.0] [rajex::derive::avoided $kit pfet 20.0 4.0]
} -result {1 0 1 0 0 1 0 0}

test pick-least-both-orders {unequal sigmas in either order give the least} -body {
    set first [candidate 1.5 100e6 1.0 4.0 0.9]
    set second [candidate 2.0 100e6 1.0 4.0 0.7]
    list [lindex [rajex::derive::pick_length $kit [list $first $second] 50e6] 0] \
        [lindex [rajex::derive::pick_length $kit [list $second $first] 50e6] 0] \
        [states [rajex::derive::pick_length $kit [list $first $second] 50e6]]
} -result {2.0 2.0 {{1.5 kept} {2.0 chosen}}}

test pick-bin {the least sigma inside the avoided nfet bin is passed over and marked bin} -body {
    set binned [candidate 5.0 100e6 7.0 8.0 0.3]
    set other [candidate 2.0 100e6 1.0 4.0 0.7]
    set forward [rajex::derive::pick_length $kit [list $binned $other] 50e6]
    set backward [rajex::derive::pick_length $kit [list $other $binned] 50e6]
    list [lindex $forward 0] [states $forward] [lindex $backward 0] [states $backward]
} -result {2.0 {{5.0 bin} {2.0 chosen}} 2.0 {{2.0 chosen} {5.0 bin}}}

test pick-just-outside-bin {L 3.99 um and a 6.99 um finger lie outside the bin and can be chosen} -body {
    set short [candidate 3.99 100e6 7.5 8.0 0.3]
    set narrow [candidate 5.0 100e6 6.99 8.0 0.2]
    set other [candidate 2.0 100e6 1.0 4.0 0.7]
    list [lindex [rajex::derive::pick_length $kit [list $other $short] 50e6] 0] \
        [lindex [rajex::derive::pick_length $kit [list $short $other $narrow] 50e6] 0]
} -result {3.99 5.0}

test pick-slow {a pole just under the limit is marked slow, one at the limit is kept} -body {
    set slow [candidate 3.0 [expr {50e6 * (1 - 1e-9)}] 1.0 4.0 0.3]
    set edge [candidate 2.5 50e6 1.0 4.0 0.5]
    set other [candidate 2.0 100e6 1.0 4.0 0.7]
    set result [rajex::derive::pick_length $kit [list $slow $edge $other] 50e6]
    list [lindex $result 0] [states $result]
} -result {2.5 {{3.0 slow} {2.5 chosen} {2.0 kept}}}

test pick-unsimulated-skipped {a binned or slow candidate needs no sigma} -body {
    set binned [candidate 5.0 100e6 7.0 8.0]
    set slow [candidate 3.0 10e6 1.0 4.0]
    set other [candidate 2.0 100e6 1.0 4.0 0.7]
    states [rajex::derive::pick_length $kit [list $binned $slow $other] 50e6]
} -result {{5.0 bin} {3.0 slow} {2.0 chosen}}

test pick-none-allowed {no candidate outside the bin and above the pole limit is an error} -body {
    rajex::derive::pick_length $kit [list [candidate 5.0 100e6 7.0 8.0 0.3] [candidate 2.0 10e6 1.0 4.0 0.7]] 50e6
} -returnCodes error -match glob -result {no channel length gives*}

test pick-empty {an empty candidate list is an error} -body {
    rajex::derive::pick_length $kit {} 50e6
} -returnCodes error -match glob -result {no channel length*}

test pick-kept-without-sigma {a kept candidate without sigma is an error} -body {
    rajex::derive::pick_length $kit [list [candidate 2.0 100e6 1.0 4.0 0.7] [candidate 3.0 100e6 1.0 4.0]] 50e6
} -returnCodes error -match glob -result {*has no sigma*}

test pick-garbled-sigma {a kept candidate with a garbled sigma is an error} -body {
    rajex::derive::pick_length $kit [list [candidate 2.0 100e6 1.0 4.0 0.7] [candidate 3.0 100e6 1.0 4.0 0.5%]] 50e6
} -returnCodes error -match glob -result {*has no sigma*}

test pick-garbled-pole {a garbled pole is an error} -body {
    rajex::derive::pick_length $kit [list [candidate 2.0 100e6 1.0 4.0 0.7] [candidate 3.0 100MHz 1.0 4.0 0.5]] 50e6
} -returnCodes error -match glob -result {*pole is not a number*}

test pick-missing-pole {a candidate without a pole is an error} -body {
    rajex::derive::pick_length $kit [list [dict create length 2.0 fingers {nfet 1.0 pfet 4.0} sigma 0.7]] 50e6
} -returnCodes error -match glob -result {*has no pole*}

# X POLE, SIGMA AND SAMPLES

test x-pole-hand {1 mS on 1 pF with 0.5 pF of wiring is 1/(2 pi 1.5 ns)} -body {
    near [rajex::derive::x_pole 1e-3 1e-12 0.5e-12] [expr {1e-3 / (2 * acos(-1) * 1.5e-12)}] 1e-3
} -result 1

test x-pole-zero {a zero conductance or capacitance is an error} -body {
    list [catch {rajex::derive::x_pole 0 1e-12 0}] [catch {rajex::derive::x_pole 1e-3 0 0}] \
        [catch {rajex::derive::x_pole 1e-3 0.0 200e-15}]
} -result {1 1 1}

test x-pole-negative {a negative conductance or capacitance is an error} -body {
    list [catch {rajex::derive::x_pole -1e-3 1e-12 0}] [catch {rajex::derive::x_pole 1e-3 -1e-12 200e-15}]
} -result {1 1}

test x-pole-garbled {a garbled conductance, capacitance or wiring is an error} -body {
    list [catch {rajex::derive::x_pole 1mS 1e-12 0}] [catch {rajex::derive::x_pole 1e-3 {} 0}] \
        [catch {rajex::derive::x_pole 1e-3 1e-12 abc}]
} -result {1 1 1}

test x-pole-negative-wiring {a negative wiring allowance is an error} -body {
    rajex::derive::x_pole 1e-3 1e-12 -2e-12
} -returnCodes error -match glob -result *

test x-pole-infinite {an infinite capacitance is an error, not a zero pole} -body {
    rajex::derive::x_pole 1e-3 Inf 0
} -returnCodes error -match glob -result *

test sigma-hand {the sample deviation of 1, 2, 3, 4 is sqrt(5/3)} -body {
    list [near [rajex::derive::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3.0)}] 1e-12] \
        [near [rajex::derive::sigma {-1 1}] [expr {sqrt(2.0)}] 1e-12]
} -result {1 1}

test sigma-one-sample {one sample is an error} -body {
    rajex::derive::sigma {0.5}
} -returnCodes error -match glob -result {*at least two samples*}

test sigma-no-sample {no sample is an error} -body {
    rajex::derive::sigma {}
} -returnCodes error -match glob -result {*at least two samples*}

test sigma-garbled {a garbled sample is an error, first or last} -body {
    list [catch {rajex::derive::sigma {x 1 2}}] [catch {rajex::derive::sigma {1 2 0.3%}}] \
        [catch {rajex::derive::sigma {1 NaN 2}}]
} -result {1 1 1}

test samples-in-order {samples come back in sample order whatever the dict order} -body {
    rajex::derive::samples {rise_2 0.2 fall_1 9 rise_1 0.1 rise_3 0.3} rise 3
} -result {0.1 0.2 0.3}

test samples-missing {a missing sample is an error} -body {
    rajex::derive::samples {rise_1 0.1 rise_3 0.3} rise 3
} -returnCodes error -match glob -result {*printed no rise_2}

test samples-wrong-name {samples of a name that was not printed are an error} -body {
    rajex::derive::samples {rise_1 0.1 rise_2 0.2} output 2
} -returnCodes error -match glob -result {*printed no output_1}

test samples-zero-count {a count of zero samples is an error} -body {
    rajex::derive::samples {rise_1 0.1} rise 0
} -returnCodes error -match glob -result *

test samples-negative-count {a negative count of samples is an error} -body {
    rajex::derive::samples {rise_1 0.1} rise -1
} -returnCodes error -match glob -result *

# NGSPICE TABLE

proc write_table {name text} {
    set path [file join [temporaryDirectory] $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test table-read {a wrdata table comes back by column} -body {
    set path [write_table good.txt " v-sweep iin_1 bias_1\n 0.0 1e-6 4e-05\n 1.0 2e-6 4.1e-05\n"]
    set table [rajex::ngspice::table $path {iin_1 bias_1}]
    file delete $path
    list [dict get $table iin_1] [dict get $table bias_1]
} -result {{1e-6 2e-6} {4e-05 4.1e-05}}

test table-short-row {a row with a field missing is an error} -body {
    set path [write_table short.txt " a b c\n 1 2 3\n 4 5\n"]
    catch {rajex::ngspice::table $path} message
    file delete $path
    set message
} -match glob -result {*row 3 has 2 fields, not 3}

test table-not-number {a field that is not a number is an error} -body {
    set path [write_table garbled.txt " a b\n 1 2\n 3 nan(x)\n"]
    catch {rajex::ngspice::table $path} message
    file delete $path
    set message
} -match glob -result {*row 3 holds 'nan(x)', not a number}

test table-missing-column {an expected column that is absent is an error} -body {
    set path [write_table columns.txt " a b\n 1 2\n"]
    catch {rajex::ngspice::table $path {a c}} message
    file delete $path
    set message
} -match glob -result {*has no column 'c'}

test table-no-rows {a table of a header alone is an error} -body {
    set path [write_table header.txt " a b\n"]
    catch {rajex::ngspice::table $path} message
    file delete $path
    set message
} -match glob -result {*holds no rows}

test table-missing-file {a missing table file is an error} -body {
    rajex::ngspice::table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*is missing}

# TARGETS AND WIDTHS

proc fits {vtn vtp} {
    dict create nfet [dict create vt $vtn k 1e-3] pfet [dict create vt $vtp k 1e-3]
}

test targets-hand {V0 0.2 V, I0 40 uA and K_p/K_n 1 give K_n = K_p = 1 mA/V2; ratio 4 gives 0.5625 and 2.25} -body {
    set one [rajex::derive::targets [fits 0.5 0.9] 1.8 40e-6 1.0]
    set four [rajex::derive::targets [fits 0.5 0.9] 1.8 40e-6 4.0]
    list [near [dict get $one nfet] 1e-3 1e-12] [near [dict get $one pfet] 1e-3 1e-12] \
        [near [dict get $four nfet] 0.5625e-3 1e-12] [near [dict get $four pfet] 2.25e-3 1e-12]
} -result {1 1 1 1}

test targets-v0-zero {V0 at zero is too low} -body {
    rajex::derive::targets [fits 0.5 0.5] 1.0 40e-6 1.0
} -returnCodes error -match glob -result {*too low*}

test targets-v0-negative {V0 below zero is too low} -body {
    rajex::derive::targets [fits 0.5 0.6] 1.0 40e-6 1.0
} -returnCodes error -match glob -result {*too low*}

test targets-v0-just-positive {V0 just above zero is accepted} -body {
    dict size [rajex::derive::targets [fits 0.5 0.498] 1.0 40e-6 1.0]
} -result 2

test targets-garbled {a garbled threshold is an error} -body {
    rajex::derive::targets [fits 0.5 0.9V] 1.8 40e-6 1.0
} -returnCodes error -match glob -result *

# K = 1e-4 w + 2e-5 for both kinds, points at w = 10 and 12, target for w = 14
proc line_k {w} {
    expr {1e-4 * $w + 2e-5}
}

test widths-secant-both-orders {the secant through two points of a straight line lands on the target width in either order} -body {
    set targets [dict create nfet [line_k 14] pfet [line_k 14]]
    set points [list [list 10.0 [line_k 10]] [list 12.0 [line_k 12]]]
    set forward [rajex::derive::next_widths [dict create nfet $points pfet $points] $targets]
    set reversed [lreverse $points]
    set backward [rajex::derive::next_widths [dict create nfet $reversed pfet $reversed] $targets]
    list [near [dict get $forward nfet] 14.0 1e-9] [near [dict get $forward pfet] 14.0 1e-9] \
        [near [dict get $backward nfet] 14.0 1e-9] [near [dict get $backward pfet] 14.0 1e-9]
} -result {1 1 1 1}

test widths-one-point {one point gives the proportional step} -body {
    set history [dict create nfet [list {10.0 1e-3}] pfet [list {20.0 2e-3}]]
    set widths [rajex::derive::next_widths $history {nfet 1.5e-3 pfet 1e-3}]
    list [near [dict get $widths nfet] 15.0 1e-9] [near [dict get $widths pfet] 10.0 1e-9]
} -result {1 1}

test widths-falling-k {K that falls as the width grows gives the proportional step} -body {
    set points [list {10.0 1.2e-3} {12.0 1.0e-3}]
    set widths [rajex::derive::next_widths [dict create nfet $points pfet $points] {nfet 1.1e-3 pfet 1.1e-3}]
    near [dict get $widths nfet] [expr {12.0 * 1.1 / 1.0}] 1e-9
} -result 1

test widths-missing-kind {a history without a pfet is an error} -body {
    rajex::derive::next_widths [dict create nfet [list {10.0 1e-3}]] {nfet 1e-3 pfet 1e-3}
} -returnCodes error -match glob -result *

# SIMULATION
# Each run is made once, when a test first needs it, and its folder is
# deleted as soon as it has been read. Runs needed together go two at a time.

set design_file design/sky130/core.tcl
set pair_seed 23

proc committed {} {
    global design_file
    set design [rajex::design::read $design_file]
    rajex::design::require $design $design_file {kit vdd i0 unit devices {weights fall} {weights constant}
        {corners tt i0c_sim} {predicted tt} {predicted ss} {predicted ff}}
    return $design
}

# Unit length and both unit widths doubled: the same current density on
# four times the gate area
proc doubled {design} {
    foreach kind {nfet pfet} {
        foreach key {w l} {
            dict set design unit $kind $key [expr {2 * [dict get $design unit $kind $key]}]
        }
    }
    dict set design length [expr {2 * [dict get $design length]}]
    return $design
}

proc supplies {vdd} {
    list "vdd vdd 0 $vdd" "vddb vddb 0 $vdd" "vrise irise 0 [expr {$vdd / 2.0}]" "vfall ifall 0 [expr {$vdd / 2.0}]"
}

# A diode fed with a fixed current and a copy whose drain follows the
# diode's, each of its own finger count; prints copy_N, the copy's error in
# percent
proc pair_deck {kit corner kind unit diode copy current vdd seed samples} {
    set model [dict get $kit $kind]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set lines [list "* pair mismatch, $kind $copy of $diode fingers, $corner" [rajex::kit::lib_lines $kit $corner 1] \
        "vdd vdd 0 $vdd" "ehold hold 0 d 0 1"]
    if {$kind eq "pfet"} {
        lappend lines "idiode d 0 $current" "vsense c hold 0"
        set rail vdd
    } else {
        lappend lines "idiode vdd d $current" "vsense hold c 0"
        set rail 0
    }
    for {set index 1} {$index <= $diode} {incr index} {
        lappend lines [rajex::netlist::finger_line xdiode_$index d d $rail $rail $model $w $l]
    }
    for {set index 1} {$index <= $copy} {incr index} {
        lappend lines [rajex::netlist::finger_line xcopy_$index c d $rail $rail $model $w $l]
    }
    set list {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend list $sample
    }
    lappend lines .control "setseed $seed" "foreach sample $list" reset op \
        "let copy = 100 * ((i(vsense) / $current) / ($copy.0 / $diode.0) - 1)" {echo "copy_$sample = $&copy"} \
        end .endc .end
    return "[join $lines \n]\n"
}

# Node X at Iin = 0 with the outputs at VDD/2, 1 kHz to 10 GHz
proc ac_deck {kit corner design} {
    set lines [list "* X pole, $corner" [rajex::kit::lib_lines $kit $corner] \
        [string trimright [rajex::netlist::fingers $design]] "x1 vdd vddb 0 x irise ifall quad_cell" \
        {*}[supplies [dict get $design vdd]] "iin x 0 dc 0 ac 1" \
        .control "ac dec 100 1k 10G" "let mag = abs(v(x))" "set wr_singlescale" "set wr_vecnames" \
        "wrdata xac.txt mag" "let points = length(mag)" "print points" .endc .end]
    return "[join $lines \n]\n"
}

# Iin drawn out of X from -2 I0 to 2.5 I0 in steps of I0/100 at the nominal I0
proc core_deck {kit corner design} {
    set i0 [dict get $design i0]
    set sweep [lmap factor {-2.0 2.5 0.01} {format %.6g [expr {$factor * $i0}]}]
    set lines [list "* core range, $corner" [rajex::kit::lib_lines $kit $corner] \
        [string trimright [rajex::netlist::fingers $design]] "x1 vdd vddb 0 x irise ifall quad_cell" \
        {*}[supplies [dict get $design vdd]] "iin x 0 dc 0" \
        .control "dc iin [join $sweep]" "let bias = -i(vddb)" "let rise = i(vrise)" "let fall = -i(vfall)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata core.txt bias rise fall" \
        "let points = length(bias)" "print points" .endc .end]
    return "[join $lines \n]\n"
}

proc job {name} {
    global kit pair_seed
    set design [committed]
    set vdd [dict get $design vdd]
    set samples [set rajex::derive::samples]
    set seed [set rajex::derive::seed]
    # The falling weight is on M2's current, and M6 carries n6/n2 of it
    set fall [expr {[dict get $design weights fall] * [dict get $design devices M2 units] \
        / double([dict get $design devices M6 units])}]
    set constant [dict get $design weights constant]
    set current [dict get $design corners tt i0c_sim]
    set units [lmap device {M1 M2 M5 M6} {dict get $design devices $device units}]
    lassign $units m1 m2 m5 m6
    switch -glob -- $name {
        mc-committed {
            set deck [rajex::derive::mc_deck $kit tt $design $vdd $samples $seed $fall $constant]
        }
        mc-doubled {
            set deck [rajex::derive::mc_deck $kit tt [doubled $design] $vdd $samples $seed $fall $constant]
        }
        pair-pfet-committed {
            set deck [pair_deck $kit tt pfet [dict get $design unit pfet] $m1 $m5 $current $vdd $pair_seed $samples]
        }
        pair-pfet-doubled {
            set deck [pair_deck $kit tt pfet [dict get [doubled $design] unit pfet] $m1 $m5 $current $vdd $pair_seed $samples]
        }
        pair-nfet-committed {
            set deck [pair_deck $kit tt nfet [dict get $design unit nfet] $m2 $m6 $current $vdd $pair_seed $samples]
        }
        op-tt {
            set deck [rajex::derive::op_deck $kit tt $design $vdd]
            set expect {conductance capacitance}
        }
        ac-tt {
            set deck [ac_deck $kit tt $design]
            set expect points
        }
        core-* {
            set deck [core_deck $kit [string range $name 5 end] $design]
            set expect points
        }
        default {
            error "no run named $name"
        }
    }
    set job [dict create folder [file join [temporaryDirectory] $name] deck $deck spiceinit [dict get $kit spiceinit]]
    if {[info exists expect]} {
        dict set job expect $expect
    }
    return $job
}

# Values of named runs, with the table a run wrote under the key table
proc values {args} {
    global done
    set missing {}
    foreach name $args {
        if {![info exists done($name)]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        set runs [lmap name $missing {job $name}]
        set failed [catch {
            foreach name $missing values [rajex::ngspice::run_many $runs 2] {
                foreach file {xac.txt core.txt} {
                    set path [file join [temporaryDirectory] $name $file]
                    if {[file exists $path]} {
                        dict set values table [rajex::ngspice::table $path]
                    }
                }
                set done($name) $values
            }
        } message]
        foreach name $missing {
            file delete -force [file join [temporaryDirectory] $name]
        }
        if {$failed} {
            error $message
        }
    }
    lmap name $args {set done($name)}
}

proc sample_sigma {values name} {
    rajex::derive::sigma [rajex::derive::samples $values $name [set rajex::derive::samples]]
}

# Within a factor both ways
proc agree {first second factor} {
    expr {$first > 0 && $second > 0 && $first / $second <= $factor && $second / $first <= $factor}
}

# MISMATCH AGAINST PAIR RUNS

test sigma-rise-committed {derive's sigma of M5's copy ratio agrees with a pfet pair run within a factor of 1.6} -body {
    lassign [values mc-committed pair-pfet-committed] mc pair
    set derived [sample_sigma $mc rise]
    set measured [sample_sigma $pair copy]
    set ::figures(sigma-rise-committed) [format "derive %.3f%%, pair %.3f%%" $derived $measured]
    list [agree $derived $measured 1.6] $::figures(sigma-rise-committed)
} -match glob -result {1 *}

test sigma-rise-doubled {at twice the unit l and w, derive's M5 sigma agrees with the pair run within a factor of 1.6} -body {
    lassign [values mc-doubled pair-pfet-doubled] mc pair
    set derived [sample_sigma $mc rise]
    set measured [sample_sigma $pair copy]
    set ::figures(sigma-rise-doubled) [format "derive %.3f%%, pair %.3f%%" $derived $measured]
    list [agree $derived $measured 1.6] $::figures(sigma-rise-doubled)
} -match glob -result {1 *}

test sigma-geometries-apart {the pair sigmas of the two geometries differ by more than a factor of 1.4} -body {
    lassign [values pair-pfet-committed pair-pfet-doubled] committed doubled
    set ratio [expr {[sample_sigma $committed copy] / [sample_sigma $doubled copy]}]
    set ::figures(sigma-geometries-apart) [format "pair sigma ratio %.3f" $ratio]
    list [expr {$ratio > 1.4}] $::figures(sigma-geometries-apart)
} -match glob -result {1 *}

test sigma-fall-committed {derive's sigma of M6's copy ratio agrees with an nfet pair run within a factor of 1.6} -body {
    lassign [values mc-committed pair-nfet-committed] mc pair
    set derived [sample_sigma $mc fall]
    set measured [sample_sigma $pair copy]
    set ::figures(sigma-fall-committed) [format "derive %.3f%%, pair %.3f%%" $derived $measured]
    list [agree $derived $measured 1.6] $::figures(sigma-fall-committed)
} -match glob -result {1 *}

# X POLE AGAINST AN AC RUN

# Frequency where abs(v(x)) falls 3 dB below its first point, interpolated
# in log frequency and dB
proc corner_frequency {table} {
    set frequencies [dict get $table frequency]
    set magnitudes [dict get $table mag]
    set target [expr {[lindex $magnitudes 0] / sqrt(2.0)}]
    foreach f $frequencies m $magnitudes {
        if {$m <= $target} {
            set fraction [expr {log10($previous_m / $target) / log10($previous_m / $m)}]
            return [expr {10 ** (log10($previous_f) + $fraction * (log10($f) - log10($previous_f)))}]
        }
        set previous_f $f
        set previous_m $m
    }
    error "abs(v(x)) never falls 3 dB below its 1 kHz value"
}

test x-pole-ac {derive's X pole without wiring is within 10% of the -3 dB point of node X in an ac run} -body {
    lassign [values op-tt ac-tt] op ac
    set derived [rajex::derive::x_pole [dict get $op conductance] [dict get $op capacitance] 0]
    set measured [corner_frequency [dict get $ac table]]
    set ::figures(x-pole-ac) [format "derive %.2f MHz, ac %.2f MHz" [expr {$derived / 1e6}] [expr {$measured / 1e6}]]
    list [expr {abs($derived / $measured - 1.0) <= 0.10}] $::figures(x-pole-ac)
} -match glob -result {1 *}

test x-pole-wiring-sense {10 fF more wiring lowers derive's X pole by C/(C + 10 fF), 10 fF less raises it} -body {
    lassign [values op-tt] op
    set conductance [dict get $op conductance]
    set capacitance [dict get $op capacitance]
    set base [rajex::derive::x_pole $conductance $capacitance 200e-15]
    set more [rajex::derive::x_pole $conductance $capacitance 210e-15]
    set less [rajex::derive::x_pole $conductance $capacitance 190e-15]
    list [expr {$more < $base && $less > $base}] \
        [near [expr {$more / $base}] [expr {($capacitance + 200e-15) / ($capacitance + 210e-15)}] 1e-12]
} -result {1 1}

# CORE RANGE AGAINST A DC RUN

proc range_check {corner} {
    set design [committed]
    lassign [values core-$corner] run
    set table [dict get $run table]
    set iin [dict get $table [lindex [dict keys $table] 0]]
    set least Inf
    foreach value $iin bias [dict get $table bias] {
        if {abs($value) < $least} {
            set least [expr {abs($value)}]
            set i0 $bias
        }
    }
    set fall [expr {[dict get $design weights fall] * [dict get $design devices M2 units] \
        / double([dict get $design devices M6 units])}]
    set constant [dict get $design weights constant]
    set x [lmap value $iin {expr {$value / $i0}}]
    set iout [lmap rise [dict get $table rise] falling [dict get $table fall] {
        expr {$rise + $fall * $falling + $constant * $i0 / 8.0}
    }]
    set measured [rajex::measure::range $x $iout [expr {$i0 / 8.0}] 0.5]
    set predicted [dict get $design predicted $corner]
    set ::figures(core-range-$corner) [format "predicted %.3f dB (x %.4f to %.4f), dc run %.3f dB (x %.4f to %.4f)" \
        [dict get $predicted range_db] [dict get $predicted x_lo] [dict get $predicted x_hi] \
        [dict get $measured range_db] [dict get $measured x_lo] [dict get $measured x_hi]]
    list [near [dict get $measured range_db] [dict get $predicted range_db] 0.15] \
        [near [dict get $measured x_lo] [dict get $predicted x_lo] 0.02] \
        [near [dict get $measured x_hi] [dict get $predicted x_hi] 0.02] $::figures(core-range-$corner)
}

foreach corner {tt ss ff} {
    test core-range-$corner "the predicted range at $corner agrees with a dc run of the written core within 0.15 dB, x within 0.02" -body {
        values core-tt core-ss core-ff
        range_check $corner
    } -match glob -result {1 1 1 *}
}

# Compared figures
foreach name [lsort [array names figures]] {
    puts "$name: $figures($name)"
}

cleanupTests
