package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/mc_sim
configure -tmpdir [file normalize build/tests/mc_sim]
lappend auto_path [file join [pwd] lib]
package require rajex::mc
package require md5

set work [file normalize build/tests/mc_sim/work]
file delete -force $work
file mkdir $work
set cases [file normalize tests/cases/mc]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# rajex.tcl mc with PATH given, as status and output
proc mc_exec {path args} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set status [catch {exec [info nameofexecutable] rajex.tcl mc {*}$args 2>@1} output]
    set ::env(PATH) $saved
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string trim $output]
}

# Columns of samples.csv as a list of dicts
proc samples {folder} {
    set lines [split [string trim [read_text [file join $folder samples.csv]]] \n]
    set names [split [lindex $lines 0] ,]
    lmap line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $names value [split $line ,] {
            dict set row $name $value
        }
        set row
    }
}

# The finger form, as Rajex writes it for segment: the same cell without
# wiring, which runs in seconds. The failing and dead netlists are made
# from it, so that every device still matches the design.
set core [rajex::design::read design/sky130/core.tcl]
set design [rajex::draw::segmented $core design/sky130/segments.tcl]
set finger_text [rajex::netlist::fingers $design exp_cell]
proc netlist {name text} {
    set path [file join $::work $name exp_cell.spice]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}
set fingers [netlist fingers $finger_text]

# SEEDS AND JOBS

test jobs-repeat {the same seeds give the same samples with one and with four jobs, and a line for each finished sample} -body {
    lassign [mc_exec $::env(PATH) -kit sky130 -runs 4 -seed 903 -corner ss -jobs 1 -netlist $fingers] one output
    set first [read_text runs/mc-sky130-903/samples.csv]
    lassign [mc_exec $::env(PATH) -kit sky130 -runs 4 -seed 903 -corner ss -jobs 4 -netlist $fingers] four more
    set second [read_text runs/mc-sky130-903/samples.csv]
    list $one $four [expr {$first eq $second}] [llength [split [string trim $first] \n]] \
        [regexp -all {mc: ss sample [1-4] of 4 \(seed 90[3-6]\) ended} $output] \
        [regexp -all {mc: ss sample [1-4] of 4 \(seed 90[3-6]\) ended} $more] \
        [file exists runs/mc-sky130-903/relerr_hist.png] [file exists runs/mc-sky130-903/report.md] \
        [file exists runs/mc-sky130-903/pid]
} -result {0 0 1 5 4 4 1 1 0}

test seeds-differ {four seeds give four samples} -body {
    llength [lsort -unique [lmap row [samples runs/mc-sky130-903] {dict get $row relerr_pct_5}]]
} -result 4

# CONTRIBUTORS

# Below the segments' thresholds (input 1, x = -0.81) the segment devices
# carry nothing, so a group of them that kept its mismatch there would show
# that the quench had failed
test contributors-finger-form {the group of every device repeats the study's sigma, the core leads below the thresholds, and the segment groups add nothing there} -body {
    lassign [mc_exec $::env(PATH) -kit sky130 -runs 3 -seed 907 -corner ss -jobs 4 -contributors ss -netlist $fingers] \
        status output
    if {$status} {
        error "mc failed: $output"
    }
    set report [read_text runs/mc-sky130-907/report.md]
    set rows [dict create]
    foreach line [split $report \n] {
        if {[regexp {^\| (\w+) \| [^|]* \| ([-0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) \|$} $line \
                -> group a b c d e]} {
            dict set rows $group [list $a $b $c $d $e]
        }
    }
    set study {}
    foreach n {1 2 3 4 5} {
        if {![regexp "\\| ss \\| $n \\| \\S+ \\| \\S+ \\| (\\S+) \\|" $report -> sigma]} {
            error "the report has no sigma row for input $n"
        }
        lappend study $sigma
    }
    set every [dict get $rows every]
    set gaps [lmap a $every b $study {expr {abs($a - $b)}}]
    set input1 [lindex $every 0]
    list [expr {[tcl::mathfunc::max {*}$gaps] < 0.01}] \
        [expr {[lindex [dict get $rows core] 0] > 0.3 * $input1}] \
        [lmap group {pair rising_copies falling_copies thresholds segment_outputs} {
            expr {[lindex [dict get $rows $group] 0] < 0.05 * $input1}
        }]
} -result {1 1 {1 1 1 1 1}}

# SECOND SIMULATION

# The study's short form that CI runs (make mc-check) on the extracted
# netlist, made here only when no run of that netlist and sweep is at hand.
# A run older than the code is made again, because it may hold a bug that
# the code no longer has, or miss one that it has.
proc check_run {} {
    lassign $rajex::bench::sweep low high step
    set folder runs/mc-sky130-1
    set netlist build/sky130/extracted/exp_cell.spice
    if {![file exists $netlist]} {
        error "no extracted netlist at $netlist; run `make draw extract` first"
    }
    set wanted [string tolower [md5::md5 -hex [read_text $netlist]]]
    set report [file join $folder report.md]
    set newer {}
    if {[file exists $report]} {
        set made [file mtime $report]
        set newer [lmap path [list rajex.tcl {*}[glob lib/*.tcl]] {
            if {[file mtime $path] > $made} {set path} else continue
        }]
    }
    if {[file exists $report] && ![file exists [file join $folder pid]] && $newer eq {}} {
        set text [read_text $report]
        if {[string first "`tclsh rajex.tcl mc -kit sky130 -runs 4 -seed 1 -corner ss " $text] >= 0
                && [string first "(MD5 $wanted)" $text] >= 0
                && [string first "from $low to $high in steps of $step and in quarter steps" $text] >= 0} {
            return $folder
        }
    }
    lassign [mc_exec $::env(PATH) -kit sky130 -runs 4 -seed 1 -corner ss -jobs 2] status output
    if {$status} {
        error "mc failed: $output"
    }
    return $folder
}

# The four samples of the short form on the extracted netlist against the
# same samples of signoff's mc bench, which simulates the extracted cell of
# its own run at operating points on the exact inputs. The study
# interpolates its sweep instead, which moves the error by a few thousandths
# of a point. The sigma of the four is held to a hand calculation of theirs.
test crosscheck-signoff {the study's error at each input repeats signoff's mc bench on the same seeds within 0.01 %, and so does sigma} -body {
    set folder [check_run]
    set out [file join $work signoff]
    file delete -force $out
    catch {exec signoff sim signoff/exp_sky130.toml mc --corner ss --samples 4 --out $out 2>@1} signoff_output
    set rows [samples $folder]
    if {[llength $rows] != 4} {
        error "the short form holds [llength $rows] samples, not 4"
    }
    set gaps {}
    set theirs {}
    foreach row $rows sample {1 2 3 4} {
        set log [read_text [file join $out spec mc ss_sample_$sample run.log]]
        set values {}
        foreach n {1 2 3 4 5} {
            if {![regexp "relerr_pct_$n = (\\S+)" $log -> value]} {
                error "signoff's sample $sample printed no relerr_pct_$n"
            }
            lappend values $value
            lappend gaps [expr {abs($value - [dict get $row relerr_pct_$n])}]
        }
        lappend theirs $values
    }
    set report [read_text [file join $folder report.md]]
    set sigma_gaps {}
    foreach n {1 2 3 4 5} {
        if {![regexp "\\| ss \\| $n \\| \\S+ \\| \\S+ \\| (\\S+) \\|" $report -> sigma]} {
            error "the report has no sigma row for input $n"
        }
        set column [lmap values $theirs {lindex $values $n-1}]
        set mean [expr {[tcl::mathop::+ {*}$column] / 4.0}]
        set sum 0.0
        foreach value $column {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        lappend sigma_gaps [expr {abs($sigma - sqrt($sum / 3.0))}]
    }
    list [expr {[tcl::mathfunc::max {*}$gaps] < 0.01}] [expr {[tcl::mathfunc::max {*}$sigma_gaps] < 0.01}] \
        [llength [lsort -unique -real [lmap values $theirs {lindex $values 4}]]]
} -result {1 1 4}

# FAILURES

test fail-refused {a netlist that ngspice refuses fails with a one-line error, starts no more runs, and leaves no report} -body {
    set path [netlist refused [regsub {(XM5_1 [^\n]*) nf=1} $finger_text {\1 nf=abc}]]
    file delete -force runs/mc-sky130-904
    lassign [mc_exec $::env(PATH) -kit sky130 -runs 3 -seed 904 -corner ss -jobs 1 -netlist $path] status output
    list $status [lindex [split $output \n] end] \
        [file exists runs/mc-sky130-904/work/ss/sample2/ngspice.log] \
        [glob -nocomplain -tails -directory runs/mc-sky130-904 *.md *.csv *.png pid]
} -match glob -result {1 {rajex: ngspice failed in runs/mc-sky130-904/work/ss/sample1: *} 0 {}}

test fail-stalled {a sweep that stops short fails and leaves no report (a stand-in ngspice that prints what the deck prints then)} -body {
    file delete -force runs/mc-sky130-905
    lassign [mc_exec [file join $cases stalled]:$::env(PATH) -kit sky130 -runs 2 -seed 905 -corner ss \
        -netlist $fingers] status output
    list $status [lindex [split $output \n] end] [glob -nocomplain -tails -directory runs/mc-sky130-905 *.md *.csv *.png pid]
} -match glob -result {1 {rajex: ngspice run in runs/mc-sky130-905/work/ss/sample* printed no value for 'i0_ua'} {}}

test fail-gnuplot {a gnuplot that fails removes the samples file it followed and writes no report} -body {
    file delete -force runs/mc-sky130-908
    lassign [mc_exec [file join $cases broken_gnuplot]:$::env(PATH) -kit sky130 -runs 2 -seed 908 -corner ss \
        -jobs 2 -netlist $fingers] status output
    list $status [lindex [split $output \n] end] [glob -nocomplain -tails -directory runs/mc-sky130-908 *.md *.csv *.png *.dat *.gp pid]
} -result {1 {rajex: mc: gnuplot failed: gnuplot: cannot open the png terminal} {}}

test dead-sample {a cell whose output is shorted to vss has no range in any sample, by the deck and by the study} -body {
    set path [netlist dead [string map [list ".ends" "Rw_dead iout vss 1\n.ends"] $finger_text]]
    lassign [mc_exec $::env(PATH) -kit sky130 -runs 2 -seed 906 -corner ss -jobs 2 -netlist $path] status output
    if {$status} {
        error "mc failed: $output"
    }
    set rows [samples runs/mc-sky130-906]
    list [lmap row $rows {dict get $row range_db}] [lmap row $rows {dict get $row range_deck_db}] \
        [regexp {\| ss \| 0.0% \(0 of 2\) \|} [read_text runs/mc-sky130-906/report.md]]
} -result {{0.0000 0.0000} {{} {}} 1}

cleanupTests
