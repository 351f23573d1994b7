package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib]
package require rajex::mc

set base [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    rajex_mc_test_[pid]]
set scratch [file join $base work]
file mkdir $scratch
configure -tmpdir $base

set kit [rajex::kit::get sky130]
set cases [file normalize tests/cases/mc]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# A sweep table as wrdata writes it: x from $low to $high in steps of 0.01,
# I0 = 40 uA, and the output (I0/8) exp(x) (1 + error(x)), with error from
# the command prefix $error
proc sweep_table {path low high error} {
    set i0 40e-6
    set lines [list "i-sweep iin i0 iout supply vin"]
    set count [expr {round(($high - $low) / 0.01)}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$low + $k * 0.01}]
        set out [expr {$i0 / 8.0 * exp($x) * (1.0 + [{*}$error $x])}]
        lappend lines [format "%.12e %.12e %.12e %.12e %.12e %.6f" [expr {$x * $i0}] [expr {$x * $i0}] $i0 $out 1e-4 0.9]
    }
    write $path [join $lines \n]\n
}

proc flat {x} {
    return 0.0
}

proc slope {x} {
    expr {0.01 * $x}
}

# SIGMA, MEAN AND EXTREMES

test summary-both-orders {unequal values in either order give mean 2.5, sigma sqrt(5/3), least 1 and greatest 4} -body {
    lmap values {{1 2 3 4} {4 3 2 1}} {
        set summary [rajex::mc::summary $values]
        list [dict get $summary mean] [near [dict get $summary sigma] [expr {sqrt(5.0 / 3)}] 1e-12] \
            [dict get $summary least] [dict get $summary greatest]
    }
} -result {{2.5 1 1.0 4.0} {2.5 1 1.0 4.0}}

test summary-largest-magnitude {the largest magnitude is taken over both signs, wherever it lies} -body {
    lmap values {{-5 1 2} {2 1 -5} {1 5 -2}} {dict get [rajex::mc::summary $values] largest}
} -result {5.0 5.0 5.0}

test summary-empty {an empty sample set fails} -body {
    rajex::mc::summary {}
} -returnCodes error -result {mc: no samples of relative error}

test summary-one {one sample has no sigma} -body {
    rajex::mc::summary {1.5}
} -returnCodes error -result {mc: sigma of relative error needs at least two samples, not 1}

test summary-garbled {a value that is no number fails} -body {
    rajex::mc::summary {1.5 abc}
} -returnCodes error -match glob -result {*not a number: 'abc'}

# PERCENTILE

test percentile-both-orders {the 5th percentile of 10 to 50 lies a fifth of the way from 10 to 20, in either order} -body {
    list [rajex::mc::percentile {10 20 30 40 50} 5] [rajex::mc::percentile {50 40 30 20 10} 5] \
        [rajex::mc::percentile {30 10 50} 0] [rajex::mc::percentile {30 10 50} 100]
} -result {12.0 12.0 10.0 50.0}

test percentile-one {one sample is its own percentile} -body {
    rajex::mc::percentile {31.5} 5
} -result 31.5

test percentile-empty {an empty sample set fails} -body {
    rajex::mc::percentile {} 5
} -returnCodes error -result {mc: no samples of range}

test percentile-outside {a percentile over 100 fails} -body {
    rajex::mc::percentile {1 2} 101
} -returnCodes error -result {mc: a percentile lies from 0 to 100, not 101.0}

# WORST INPUT

test worst-input-both-orders {the input of the largest magnitude is found in either order, and the first of equals} -body {
    list [rajex::mc::worst_input {1 -3 2}] [rajex::mc::worst_input {2 -3 1}] [rajex::mc::worst_input {0.5 1 4}] \
        [rajex::mc::worst_input {4 1 0.5}] [rajex::mc::worst_input {-3 1 3}] [rajex::mc::worst_input {3 1 -3}]
} -result {2 2 3 1 1 1}

test worst-input-empty {no inputs have no worst} -body {
    rajex::mc::worst_input {}
} -returnCodes error -result {mc: no samples of relative error}

# RANGE YIELD

test yield-just-past {ranges just past 30 dB either way: 30.001 and 30 count, 29.999 does not} -body {
    list [rajex::mc::range_yield {29.999 30.001} 30] [rajex::mc::range_yield {30.001 29.999} 30] \
        [rajex::mc::range_yield {30.0} 30] [rajex::mc::range_yield {29.999} 30]
} -result {0.5 0.5 1.0 0.0}

test yield-empty {an empty sample set fails} -body {
    rajex::mc::range_yield {} 30
} -returnCodes error -result {mc: no samples of range}

# WORST SAMPLE

test worst-both-orders {the greater worst error is kept in either order, and the first of equals} -body {
    set low [dict create sample 1 relerr_worst_pct 2.5]
    set high [dict create sample 2 relerr_worst_pct 4.0]
    set equal [dict create sample 3 relerr_worst_pct 4.0]
    list [dict get [rajex::mc::worst_sample [list $low $high]] sample] \
        [dict get [rajex::mc::worst_sample [list $high $low]] sample] \
        [dict get [rajex::mc::worst_sample [list $high $equal]] sample]
} -result {2 2 2}

test worst-empty {no samples have no worst} -body {
    rajex::mc::worst_sample {}
} -returnCodes error -result {mc: no samples to take the worst of}

# CORNER FIGURES

proc sample {number relerr range {at_end 0}} {
    dict create sample $number relerr $relerr \
        relerr_worst_pct [tcl::mathfunc::max {*}[lmap value $relerr {expr {abs($value)}}]] \
        range_db $range at_start 0 at_end $at_end
}

test corner-figures {two of three samples keep 30 dB, the worst sample is the one of greatest error, and one range ends at the sweep} -body {
    set figures [rajex::mc::corner_figures [list [sample 1 {1 -2} 33.5] [sample 2 {3 1} 29.9 1] [sample 3 {-1 0} 31.0]] 2]
    list [format %.4f [dict get $figures yield]] [dict get $figures least] \
        [format %.3f [dict get $figures percentile]] [dict get [dict get $figures worst] sample] \
        [dict get [lindex [dict get $figures inputs] 0] mean] [dict get [lindex [dict get $figures inputs] 1] least] \
        [dict get $figures ends]
} -result {0.6667 29.9 30.010 2 1.0 -2.0 1}

test corner-figures-empty {a corner with no samples fails} -body {
    rajex::mc::corner_figures {} 5
} -returnCodes error -result {mc: no samples}

test corner-figures-short {a sample with fewer inputs than the study fails} -body {
    rajex::mc::corner_figures [list [sample 1 {1 2} 33] [sample 2 {1} 33]] 2
} -returnCodes error -result {mc: sample 2 has 1 inputs, not 2}

# ONE SAMPLE

test sample-exact {an output of (I0/8) exp(x) has no error, and its range is the sweep's whole span} -body {
    set table [sweep_table [file join $scratch exact sweep.txt] -1 1 flat]
    set sample [rajex::mc::measure_sample $table {-0.5 0 0.555}]
    list [lmap value [dict get $sample relerr] {near $value 0 1e-9}] \
        [near [dict get $sample range_db] [expr {20 * log10(exp(2.0))}] 1e-6] \
        [dict get $sample at_start] [dict get $sample at_end] [near [dict get $sample i0_ua] 40 1e-9]
} -result {{1 1 1} 1 1 1 1}

test sample-interpolated {an error of 1% per unit of x reads -0.25, 0.333 and -0.7% between the sweep points, with its sign, and the worst is 0.7 wherever it lies} -body {
    set table [sweep_table [file join $scratch slope sweep.txt] -1 1 slope]
    set last [rajex::mc::measure_sample $table {-0.25 0.3333 -0.7}]
    set first [rajex::mc::measure_sample $table {-0.7 0.3333 -0.25}]
    list [lmap value [dict get $last relerr] {format %.4f $value}] [format %.4f [dict get $last relerr_worst_pct]] \
        [format %.4f [dict get $first relerr_worst_pct]]
} -result {{-0.2500 0.3333 -0.7000} 0.7000 0.7000}

test sample-range-either-side {a flat sweep 3.46 wide keeps 30.05 dB, and one 3.45 wide 29.97 dB, which misses the yield} -body {
    set wide [rajex::mc::measure_sample [sweep_table [file join $scratch wide sweep.txt] 0 3.46 flat] {1}]
    set narrow [rajex::mc::measure_sample [sweep_table [file join $scratch narrow sweep.txt] 0 3.45 flat] {1}]
    list [format %.3f [dict get $wide range_db]] [format %.3f [dict get $narrow range_db]] \
        [rajex::mc::range_yield [list [dict get $wide range_db] [dict get $narrow range_db]] 30]
} -result {30.053 29.966 0.5}

proc dead {x} {
    return -1.0
}

test sample-dead {a sample whose output is zero everywhere has no range, which is 0 dB} -body {
    set sample [rajex::mc::measure_sample [sweep_table [file join $scratch dead sweep.txt] -1 1 dead] {0}]
    list [dict get $sample range_db] [dict get $sample x_lo] [format %.1f [lindex [dict get $sample relerr] 0]]
} -result {0.0 {} -100.0}

test sample-outside {an input outside the sweep fails} -body {
    rajex::mc::measure_sample [sweep_table [file join $scratch outside sweep.txt] -1 1 flat] {1.5}
} -returnCodes error -match glob -result {mc: input x = 1.5 lies outside the sweep of *}

test sample-missing {a missing sweep table fails} -body {
    rajex::mc::measure_sample [file join $scratch nothing sweep.txt] {0}
} -returnCodes error -match glob -result {*sweep.txt is missing}

test sample-garbled {a sweep table with text in a number column fails} -body {
    set path [sweep_table [file join $scratch garbled sweep.txt] -1 1 flat]
    write $path [string map {"0.900000" "nan(x)"} [read_text $path]]
    rajex::mc::measure_sample $path {0}
} -returnCodes error -match glob -result {*holds 'nan(x)', not a number}

test sample-no-bias {a sweep table whose I0 is zero fails} -body {
    set path [sweep_table [file join $scratch nobias sweep.txt] -1 1 flat]
    set lines [split [string trim [read_text $path]] \n]
    set fixed [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend fixed [join [lreplace $line 2 2 0.0]]
    }
    write $path [join $fixed \n]\n
    rajex::mc::measure_sample $path {0}
} -returnCodes error -match glob -result {mc: i0 in * must be above zero*}

# DECK AGAINST STUDY

test agree-within {a deck range 0.15 dB from the study's is kept beside it} -body {
    set sample [dict create corner ss sample 4 range_db 33.00 x_lo -1 x_hi 2.8]
    dict get [rajex::mc::agree $sample [dict create range_deck_db 33.15]] range_deck_db
} -result 33.15

test agree-past {a deck range 0.25 dB from the study's, above or below, fails} -body {
    set sample [dict create corner ss sample 4 range_db 33.00 x_lo -1 x_hi 2.8]
    list [catch {rajex::mc::agree $sample [dict create range_deck_db 33.25]}] \
        [catch {rajex::mc::agree $sample [dict create range_deck_db 32.75]}]
} -result {1 1}

test agree-one-sided {a deck that finds a range where the study found none fails, and the other way round} -body {
    set none [dict create corner ss sample 4 range_db 0.0 x_lo "" x_hi ""]
    set some [dict create corner ss sample 5 range_db 33.0 x_lo -1 x_hi 2.8]
    list [catch {rajex::mc::agree $none [dict create range_deck_db 3.0]}] [catch {rajex::mc::agree $some {}}] \
        [dict get [rajex::mc::agree $none {}] range_deck_db]
} -result {1 1 {}}

# NETLIST

test netlist-small {the small netlist has three devices, two wiring resistors and one capacitor, and base nets without Magic's suffixes} -body {
    set netlist [rajex::mc::read_netlist [file join $cases small.spice] $kit]
    list [llength [dict get $netlist devices]] [dict get $netlist resistors] [dict get $netlist capacitors] \
        [dict get [lindex [dict get $netlist devices] 1] nets]
} -result {3 2 1 {iout iin vdd vdd}}

test netlist-missing {a missing netlist fails and names what to run first} -body {
    rajex::mc::read_netlist [file join $scratch none exp_cell.spice] $kit
} -returnCodes error -match glob -result {no extracted netlist at *; run `make draw extract` first}

proc garbled {name from to} {
    set text [string map [list $from $to] [read_text [file join $::cases small.spice]]]
    rajex::mc::read_netlist [write [file join $::scratch $name exp_cell.spice] $text] $::kit
}

test netlist-no-subckt {a netlist without exp_cell fails} -body {
    set path [write [file join $scratch empty exp_cell.spice] "* exp_cell, extracted by Magic\n"]
    rajex::mc::read_netlist $path $kit
} -returnCodes error -match glob -result {*is garbled: it has no subcircuit exp_cell}

test netlist-before {another subcircuit before exp_cell fails} -body {
    garbled nosub ".subckt exp_cell" ".subckt other_cell"
} -returnCodes error -match glob -result {*is garbled: line 2 comes before the subcircuit exp_cell}

test netlist-ports {exp_cell with its ports in another order fails} -body {
    garbled ports "vdd vddb vss iin iout iref" "vdd vddb vss iout iin iref"
} -returnCodes error -match glob -result {*is garbled: exp_cell has ports 'vdd vddb vss iout iin iref', not 'vdd vddb vss iin iout iref'}

test netlist-no-ends {exp_cell without .ends fails} -body {
    garbled noends ".ends exp_cell" ""
} -returnCodes error -match glob -result {*is garbled: exp_cell has no .ends}

test netlist-model {a device of another model fails} -body {
    garbled model "vss vss sky130_fd_pr__nfet_01v8" "vss vss sky130_fd_pr__nfet_g5v0d10v5"
} -returnCodes error -match glob -result {*line 5 uses 'sky130_fd_pr__nfet_g5v0d10v5', not a sky130 core device}

test netlist-element {a voltage source in the cell fails} -body {
    garbled source "Cw0 iin iout 1.5e-15" "V0 iin iout 0"
} -returnCodes error -match glob -result {*line 8 holds 'V0', which the study does not read}

test netlist-no-width {a device without w fails} -body {
    garbled width "ps=1.42 w=1.13 l=1.8" "ps=1.42 l=1.8"
} -returnCodes error -match glob -result {*line 5 has no w}

test netlist-value {a resistor whose value is text fails} -body {
    garbled value "iout__a_10_20t3 3.5" "iout__a_10_20t3 wire"
} -returnCodes error -match glob -result {*not a number: 'wire'}

test netlist-after {a device after the end of exp_cell fails} -body {
    garbled after ".ends exp_cell" ".ends exp_cell\nX9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"
} -returnCodes error -match glob -result {*line 10 follows the end of exp_cell}

test netlist-beside-all {a netlist beside a file all.spice fails, because the kit's corner files would read that file} -body {
    set path [write [file join $scratch beside exp_cell.spice] [read_text [file join $cases small.spice]]]
    write [file join $scratch beside all.spice] "* any\n"
    rajex::mc::read_netlist $path $kit
} -returnCodes error -match glob -result {*lies beside a file all.spice*}

# CONTRIBUTOR GROUPS

set core [rajex::design::read design/sky130/core.tcl]
set design [rajex::draw::segmented $core design/sky130/segments.tcl]

test groups-finger-form {every device of the finger form falls to its own schematic device, and a railed device is a dummy} -body {
    set text [rajex::netlist::fingers $design exp_cell]
    set text [string map [list ".ends" "XDUMMY_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1.8 W=5.06\n.ends"] $text]
    set netlist [rajex::mc::read_netlist [write [file join $scratch fingers exp_cell.spice] $text] $kit]
    set owners [rajex::mc::device_groups $netlist $design]
    set names [lmap device [dict get $netlist devices] {regsub {_[0-9]+$} [string range [dict get $device name] 1 end] ""}]
    list [expr {[lrange $owners 0 end-1] eq [lrange $names 0 end-1]}] [lindex $owners end] \
        [rajex::mc::group_of M5] [rajex::mc::group_of MR2] [rajex::mc::group_of M11] [rajex::mc::group_of MO1]
} -result {1 dummy core rising_copies falling segment_outputs}

test groups-unknown-net {a device on a net that the schematic does not have fails} -body {
    set text [rajex::netlist::fingers $design exp_cell]
    set text [string map [list ".ends" "XODD_1 stray iin vdd vdd sky130_fd_pr__pfet_01v8 L=1.8 W=5.06\n.ends"] $text]
    set netlist [rajex::mc::read_netlist [write [file join $scratch stray exp_cell.spice] $text] $kit]
    rajex::mc::device_groups $netlist $design
} -returnCodes error -result {device XODD_1 (stray iin vdd) matches no schematic device}

test groups-netlist {the pair's netlist quenches every device outside the pair and no device of it} -body {
    set text [rajex::netlist::fingers $design exp_cell]
    set netlist [rajex::mc::read_netlist [write [file join $scratch quench exp_cell.spice] $text] $kit]
    set owners [rajex::mc::device_groups $netlist $design]
    set quenched {}
    set kept {}
    foreach line [split [rajex::mc::group_netlist $netlist $owners pair] \n] {
        if {![string match X* $line]} {
            continue
        }
        set device [regsub {_[0-9]+$} [string range [lindex $line 0] 1 end] ""]
        if {[string match "* mult=1e12" $line]} {
            lappend quenched $device
        } else {
            lappend kept $device
        }
    }
    list [lsort -unique $kept] [expr {"MSP" in $quenched || "MSN" in $quenched}] [expr {"M5" in $quenched}]
} -result {{MSN MSP} 0 1}

# NGSPICE RUNS

test first-error-head {a parse error's head takes its cause from the next line} -body {
    rajex::ngspice::first_error "Circuit: x\nError on line 70536 or its substitute:\ncould not find a valid modelname\n    Simulation interrupted due to error!\n"
} -result {Error on line 70536 or its substitute: could not find a valid modelname}

test first-error-plain {a one-line error is kept as it is, and a log without one says so} -body {
    list [rajex::ngspice::first_error "Note: x\nWarning: singular matrix:  check node x\n"] \
        [rajex::ngspice::first_error "Note: nothing here\n"]
} -result {{Warning: singular matrix:  check node x} {exit status non-zero}}

test run-failed-cases {a run fails on a non-zero exit before its simulation, or on trouble in its text, and not on a non-zero exit after it} -body {
    list [rajex::ngspice::failed "Circuit: x\nError: unknown subckt\n" 1] \
        [rajex::ngspice::failed "Circuit: x\nSimulation executed\n" 1] \
        [rajex::ngspice::failed "Circuit: x\nSimulation executed\n" 0] \
        [rajex::ngspice::failed "Circuit: x\nWarning: singular matrix\nSimulation executed\n" 0]
} -result {1 0 0 1}

test run-many-stops {after a run fails no more runs are started, and the first failure is raised} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $cases refusing]:$saved
    set runs [lmap n {1 2 3} {dict create folder [file join $scratch stops run$n] deck "stop\n.end\n"}]
    set status [catch {rajex::ngspice::run_many $runs 1} message]
    set ::env(PATH) $saved
    list $status $message [file exists [file join $scratch stops run1 ngspice.log]] \
        [file exists [file join $scratch stops run2 ngspice.log]] [file exists [file join $scratch stops run3 ngspice.log]]
} -match glob -result {1 {ngspice failed in */stops/run1: Error: unknown subckt: x1 a b missing} 1 0 0}

test run-many-counter {a counting report prints a line as each run ends, with its count and the batch size} -body {
    set report [rajex::ngspice::counter derive "fits at every corner" 3]
    foreach index {2 0 1} {
        {*}$report $index
    }
} -output "derive: fits at every corner, 1 of 3 runs ended\nderive: fits at every corner, 2 of 3 runs ended\nderive: fits at every corner, 3 of 3 runs ended\n"

test run-many-counter-waiting {an empty index prints a line without counting a run} -body {
    set report [rajex::ngspice::counter mc "samples at ss" 2]
    {*}$report ""
    {*}$report 1
} -output "mc: samples at ss, 0 of 2 runs ended, the others still running\nmc: samples at ss, 1 of 2 runs ended\n"

# Two runs of 3 s one after the other, with a line due after each 1 s
# without an end, or after 30 s, which no run reaches
proc slow_runs {beat} {
    set saved_path $::env(PATH)
    set saved_beat $rajex::ngspice::beat
    set ::env(PATH) [file join $::cases slow]:$saved_path
    set rajex::ngspice::beat $beat
    set runs [lmap n {1 2} {dict create folder [file join $::scratch slow$beat run$n] deck "slow\n.end\n"}]
    try {
        rajex::ngspice::run_many $runs 1 [rajex::ngspice::counter mc "samples at ss" 2]
    } finally {
        set ::env(PATH) $saved_path
        set rajex::ngspice::beat $saved_beat
    }
    return
}

test run-many-waiting {a batch prints a line each beat in which no run ends} -body {
    slow_runs 1
} -match regexp -output {^(mc: samples at ss, 0 of 2 runs ended, the others still running\n){2,}mc: samples at ss, 1 of 2 runs ended\n(mc: samples at ss, 1 of 2 runs ended, the others still running\n){2,}mc: samples at ss, 2 of 2 runs ended\n$}

test run-many-waiting-none {a batch whose runs end within the beat prints only their ends} -body {
    slow_runs 30
} -output "mc: samples at ss, 1 of 2 runs ended\nmc: samples at ss, 2 of 2 runs ended\n"

# COMMAND LINE

proc mc_exec {args} {
    set status [catch {exec [info nameofexecutable] rajex.tcl mc {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

test cli-nokit {kit nokit fails in one line} -body {
    mc_exec -kit nokit -runs 4 -seed 1
} -result {1 {rajex: unknown kit 'nokit' (known: sg13g2, sky130)}}

test cli-runs {-runs 0, 1, a hex form and text fail, each with its own message} -body {
    lmap runs {0 1 0x10 many} {mc_exec -kit sky130 -runs $runs -seed 1}
} -result {{1 {rajex: mc: -runs takes a whole number of at least 2, not '0'}} {1 {rajex: mc: -runs takes a whole number of at least 2, not '1'}} {1 {rajex: mc: -runs takes a whole number of at least 2, not '0x10'}} {1 {rajex: mc: -runs takes a whole number of at least 2, not 'many'}}}

test cli-jobs {-jobs 0 fails} -body {
    mc_exec -kit sky130 -runs 4 -seed 1 -jobs 0
} -result {1 {rajex: mc: -jobs takes a whole number of at least 1, not '0'}}

test cli-seed {a garbled seed fails} -body {
    mc_exec -kit sky130 -runs 4 -seed 1.5
} -result {1 {rajex: mc: -seed takes a whole number of at least 1, not '1.5'}}

test cli-seed-missing {a missing seed fails} -body {
    mc_exec -kit sky130 -runs 4
} -result {1 {rajex: mc: -seed is missing}}

test cli-corner {an unknown corner fails} -body {
    mc_exec -kit sky130 -runs 4 -seed 1 -corner sf
} -result {1 {rajex: mc: -corner takes all or one of tt, ss, ff, not 'sf'}}

test cli-contributors {contributors at a corner the study does not run fail} -body {
    mc_exec -kit sky130 -runs 4 -seed 1 -corner ss -contributors tt
} -result {1 {rajex: mc: -contributors takes none or a corner that the study runs (ss), not 'tt'}}

test cli-netlist-missing {a missing netlist fails, names what to run, and writes no report} -body {
    file delete -force runs/mc-sky130-901
    list [mc_exec -kit sky130 -runs 4 -seed 901 -netlist [file join $scratch none exp_cell.spice]] \
        [file exists runs/mc-sky130-901/report.md]
} -match glob -result {{1 {rajex: no extracted netlist at *; run `make draw extract` first}} 0}

test cli-netlist-garbled {a garbled netlist fails and writes no report} -body {
    file delete -force runs/mc-sky130-902
    set path [write [file join $scratch cli exp_cell.spice] "* nothing here\n"]
    list [mc_exec -kit sky130 -runs 4 -seed 902 -netlist $path] [file exists runs/mc-sky130-902/report.md]
} -match glob -result {{1 {rajex: netlist * is garbled: it has no subcircuit exp_cell}} 0}

test cli-no-gnuplot {without gnuplot on PATH the study fails before it simulates} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch nowhere]
    set result [mc_exec -kit sky130 -runs 4 -seed 1]
    set ::env(PATH) $saved
    return $result
} -result {1 {rajex: mc: gnuplot is not on PATH (Debian package gnuplot-nox), and the histogram needs it}}

test cli-no-mismatch {a kit without mismatch models fails} -body {
    mc_exec -kit sg13g2 -runs 4 -seed 1
} -result {1 {rajex: kit sg13g2 has no mismatch corner 'tt'}}

cleanupTests
file delete -force $base
