package provide rajex::mc 0.1
package require rajex::options
package require rajex::kit
package require rajex::design
package require rajex::draw
package require rajex::bench
package require rajex::measure
package require rajex::ngspice
package require rajex::derive
package require md5

namespace eval rajex::mc {
    namespace export run read_netlist measure_sample summary percentile range_yield worst_sample \
        corner_figures device_groups

    variable least_db 30      ;# range a sample must keep to count toward the yield, dB
    variable share 5          ;# percentile of the range that the report gives
    variable temperature 27   ;# C, nominal
    variable bin_pct 0.5      ;# histogram bin of relative error, %
    variable ports {vdd vddb vss iin iout iref}
    variable rails {vdd vddb vss}
    variable quench 1e12      ;# mult that shrinks a device's mismatch draw to nothing
    variable agree_db 0.2     ;# largest gap between the deck's range and the study's, dB

    # CONTRIBUTOR GROUPS
    # Schematic devices by role; a name ending in * takes every segment's
    # device of that kind
    variable groups {
        core            {M1 M2 M5}
        falling         {M6 M11 M7}
        bias            {M3 M4 M8}
        pair            {MSP MSN}
        rising_copies   {MDR MR*}
        falling_copies  {MDF MF*}
        thresholds      {MT*}
        segment_outputs {MA* MB* MO*}
    }
}

# NETLIST

# The extracted netlist of exp_cell: its devices with their terminals' base
# nets (the part before "__", as Magic names the pieces of a net), and its
# counts of wiring resistors and capacitors
proc rajex::mc::read_netlist {path kit} {
    variable ports
    if {![file exists $path]} {
        error "no extracted netlist at $path; run `make draw extract` first"
    }
    # The kit's corner files include all.spice by a relative name, and
    # ngspice read such a file beside the netlist in place of the kit's
    if {[file exists [file join [file dirname $path] all.spice]]} {
        error "netlist $path lies beside a file all.spice, which the kit's corner files would read; move one of them"
    }
    set in [open $path]
    set text [read $in]
    close $in

    # Continuation lines join the line before them
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist $path is garbled: line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set models [list [dict get $kit nfet] [dict get $kit pfet]]
    set state before
    set devices {}
    set resistors 0
    set capacitors 0
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        switch -- $state {
            before {
                if {$head ne ".subckt" || [lindex $fields 1] ne "exp_cell"} {
                    error "netlist $path is garbled: line $number comes before the subcircuit exp_cell"
                }
                if {[lrange $fields 2 end] ne $ports} {
                    error "netlist $path is garbled: exp_cell has ports '[lrange $fields 2 end]', not '$ports'"
                }
                set state inside
            }
            inside {
                switch -glob -- $head {
                    .ends* {
                        set state after
                    }
                    x* {
                        if {[llength $fields] < 6} {
                            error "netlist $path is garbled: line $number has too few fields for a device"
                        }
                        set model [lindex $fields 5]
                        if {$model ni $models} {
                            error "netlist $path is garbled: line $number uses '$model', not a [dict get $kit name] core device"
                        }
                        set sizes [dict create]
                        foreach field [lrange $fields 6 end] {
                            if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key value]} {
                                error "netlist $path is garbled: line $number holds '$field'"
                            }
                            dict set sizes [string tolower $key] $value
                        }
                        foreach key {w l} {
                            if {![dict exists $sizes $key]} {
                                error "netlist $path is garbled: line $number has no $key"
                            }
                            rajex::measure::positive [dict get $sizes $key] "netlist $path line $number: $key"
                        }
                        set nets [lmap net [lrange $fields 1 4] {regsub {__.*$} $net ""}]
                        lappend devices [dict create name [lindex $fields 0] nets $nets model $model \
                            w [dict get $sizes w] l [dict get $sizes l] line $number]
                    }
                    r* - c* {
                        if {[llength $fields] != 4} {
                            error "netlist $path is garbled: line $number is not a two-terminal element with a value"
                        }
                        rajex::measure::positive [lindex $fields 3] "netlist $path line $number: value"
                        if {[string match r* $head]} {
                            incr resistors
                        } else {
                            incr capacitors
                        }
                    }
                    default {
                        error "netlist $path is garbled: line $number holds '[lindex $fields 0]', which the study does not read"
                    }
                }
            }
            after {
                if {$head ne ".end"} {
                    error "netlist $path is garbled: line $number follows the end of exp_cell"
                }
            }
        }
    }
    if {$state eq "before"} {
        error "netlist $path is garbled: it has no subcircuit exp_cell"
    }
    if {$state eq "inside"} {
        error "netlist $path is garbled: exp_cell has no .ends"
    }
    if {![llength $devices]} {
        error "netlist $path is garbled: exp_cell holds no device"
    }
    dict create path [file normalize $path] text $text devices $devices \
        resistors $resistors capacitors $capacitors md5 [string tolower [md5::md5 -hex $text]]
}

# Schematic device of each extracted device, by the device's model, gate,
# unordered drain and source, width and length. A device with every
# terminal on a rail is a dummy. Every other device must match exactly one
# schematic device.
proc rajex::mc::device_groups {netlist design} {
    variable rails
    set signatures [dict create]
    foreach line [split [rajex::netlist::fingers $design exp_cell] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "X"} {
            continue
        }
        lassign $fields name drain gate source body model
        if {![regexp {L=(\S+)} $line -> length] || ![regexp {W=(\S+)} $line -> width]} {
            error "the finger form's line '$line' has no L or W"
        }
        set device [regsub {_[0-9]+$} [string range $name 1 end] ""]
        set key [signature $model $drain $gate $source $width $length]
        if {[dict exists $signatures $key] && [dict get $signatures $key] ne $device} {
            error "schematic devices [dict get $signatures $key] and $device look alike, so the contributors can't be told apart"
        }
        dict set signatures $key $device
    }

    set result {}
    foreach device [dict get $netlist devices] {
        lassign [dict get $device nets] drain gate source
        set key [signature [dict get $device model] $drain $gate $source [dict get $device w] [dict get $device l]]
        if {[dict exists $signatures $key]} {
            lappend result [dict get $signatures $key]
        } elseif {$drain in $rails && $gate in $rails && $source in $rails} {
            lappend result dummy
        } else {
            error "device [dict get $device name] ($drain $gate $source) matches no schematic device"
        }
    }
    return $result
}

proc rajex::mc::signature {model drain gate source width length} {
    format "%s %s %s %.4f %.4f" $model $gate [lsort [list $drain $source]] $width $length
}

# The group that a schematic device falls in
proc rajex::mc::group_of {device} {
    variable groups
    dict for {group members} $groups {
        foreach member $members {
            if {[string match $member $device]} {
                return $group
            }
        }
    }
    error "schematic device $device is in no contributor group"
}

# The netlist with every device outside $group given a mult so large that
# its mismatch draw vanishes. The kit divides each draw by sqrt(l w mult)
# and uses mult nowhere else, and every device still draws in the same
# order, so the group keeps the draws of the whole sample.
proc rajex::mc::group_netlist {netlist owners group} {
    variable quench
    set lines [split [dict get $netlist text] \n]
    if {[llength $owners] != [llength [dict get $netlist devices]]} {
        error "the contributor netlist of $group has [llength $owners] owners for [llength [dict get $netlist devices]] devices"
    }
    foreach device [dict get $netlist devices] owner $owners {
        if {$owner eq "dummy" || [group_of $owner] ne $group} {
            set index [expr {[dict get $device line] - 1}]
            if {![string match -nocase "[dict get $device name] *" [string trimleft [lindex $lines $index]]]} {
                error "line [dict get $device line] of the netlist does not hold [dict get $device name]"
            }
            lset lines $index "[lindex $lines $index] mult=$quench"
        }
    }
    join $lines \n
}

# ONE SAMPLE

# Relative error at each input, its worst, and the range of one sample's
# sweep table. The error is interpolated linearly in x between the sweep
# points on each side of the input.
proc rajex::mc::measure_sample {table inputs} {
    set bound_db $rajex::bench::bound
    set columns [rajex::ngspice::table $table {iin i0 iout}]
    set i0 [rajex::measure::positive [lindex [dict get $columns i0] 0] "mc: i0 in $table"]
    set ik [expr {$i0 / 8.0}]
    set xs [lmap value [dict get $columns iin] {expr {[rajex::measure::number $value "mc: iin in $table"] / $i0}}]
    set outputs [lmap value [dict get $columns iout] {rajex::measure::number $value "mc: iout in $table"}]
    if {[llength $xs] < 2} {
        error "mc: $table holds fewer than two points"
    }

    set relerr {}
    foreach input $inputs {
        set input [rajex::measure::number $input "mc: input"]
        if {$input < [lindex $xs 0] || $input > [lindex $xs end]} {
            error "mc: input x = $input lies outside the sweep of $table"
        }
        set j 0
        while {$j < [llength $xs] - 2 && [lindex $xs $j+1] < $input} {
            incr j
        }
        set x0 [lindex $xs $j]
        set x1 [lindex $xs $j+1]
        if {$x1 <= $x0} {
            error "mc: x does not rise in $table at row [expr {$j + 2}]"
        }
        set r0 [expr {[lindex $outputs $j] / ($ik * exp($x0))}]
        set r1 [expr {[lindex $outputs $j+1] / ($ik * exp($x1))}]
        lappend relerr [expr {100.0 * ($r0 + ($r1 - $r0) * ($input - $x0) / ($x1 - $x0) - 1.0)}]
    }

    set sample [dict create i0_ua [expr {$i0 * 1e6}] relerr $relerr \
        relerr_worst_pct [tcl::mathfunc::max {*}[lmap value $relerr {expr {abs($value)}}]]]
    # A sample with no point in the bound has no range, which is a figure
    # of its own: zero, and a miss of the yield
    if {[catch {rajex::measure::range $xs $outputs $ik $bound_db} range]} {
        if {![string match "range: no point within the bound*" $range]} {
            error "mc: $table: $range"
        }
        return [dict merge $sample [dict create range_db 0.0 x_lo "" x_hi "" at_start 0 at_end 0]]
    }
    dict merge $sample [dict filter $range key range_db x_lo x_hi at_start at_end]
}

# STATISTICS

proc rajex::mc::checked {values what} {
    if {![llength $values]} {
        error "mc: no samples of $what"
    }
    lmap value $values {rajex::measure::number $value "mc: $what"}
}

# Count, mean, sample sigma, least, greatest and largest magnitude
proc rajex::mc::summary {values {what "relative error"}} {
    set values [checked $values $what]
    set count [llength $values]
    if {$count < 2} {
        error "mc: sigma of $what needs at least two samples, not $count"
    }
    dict create count $count mean [expr {[tcl::mathop::+ {*}$values] / double($count)}] \
        sigma [rajex::derive::sigma $values] least [tcl::mathfunc::min {*}$values] \
        greatest [tcl::mathfunc::max {*}$values] \
        largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# The p-th percentile, interpolated linearly between the sorted values at
# rank p (n - 1) / 100 from the least
proc rajex::mc::percentile {values share {what range}} {
    set values [lsort -real [checked $values $what]]
    set share [rajex::measure::number $share "mc: percentile"]
    if {$share < 0 || $share > 100} {
        error "mc: a percentile lies from 0 to 100, not $share"
    }
    set rank [expr {$share / 100.0 * ([llength $values] - 1)}]
    set below [expr {int(floor($rank))}]
    set above [expr {min($below + 1, [llength $values] - 1)}]
    set low [lindex $values $below]
    expr {$low + ($rank - $below) * ([lindex $values $above] - $low)}
}

# Input (from 1) of the largest error magnitude; the first of equals
proc rajex::mc::worst_input {relerr} {
    set values [checked $relerr "relative error"]
    set best 0
    for {set n 1} {$n < [llength $values]} {incr n} {
        if {abs([lindex $values $n]) > abs([lindex $values $best])} {
            set best $n
        }
    }
    expr {$best + 1}
}

# Share of samples whose range is at least $least dB
proc rajex::mc::range_yield {ranges least} {
    set ranges [checked $ranges range]
    set kept 0
    foreach range $ranges {
        if {$range >= $least} {
            incr kept
        }
    }
    expr {double($kept) / [llength $ranges]}
}

# The sample of greatest worst relative error; the first of equals
proc rajex::mc::worst_sample {samples} {
    if {![llength $samples]} {
        error "mc: no samples to take the worst of"
    }
    set worst {}
    foreach sample $samples {
        set value [rajex::measure::number [dict get $sample relerr_worst_pct] "mc: worst relative error"]
        if {$worst eq "" || $value > [dict get $worst relerr_worst_pct]} {
            set worst $sample
        }
    }
    return $worst
}

# Figures of one corner's samples
proc rajex::mc::corner_figures {samples count} {
    variable least_db
    variable share
    if {![llength $samples]} {
        error "mc: no samples"
    }
    set inputs {}
    for {set n 0} {$n < $count} {incr n} {
        set values {}
        foreach sample $samples {
            set relerr [dict get $sample relerr]
            if {[llength $relerr] != $count} {
                error "mc: sample [dict get $sample sample] has [llength $relerr] inputs, not $count"
            }
            lappend values [lindex $relerr $n]
        }
        lappend inputs [summary $values "relative error at input [expr {$n + 1}]"]
    }
    set ranges [lmap sample $samples {dict get $sample range_db}]
    set ends 0
    foreach sample $samples {
        if {[dict get $sample at_start] || [dict get $sample at_end]} {
            incr ends
        }
    }
    dict create inputs $inputs worst [worst_sample $samples] \
        yield [range_yield $ranges $least_db] least [tcl::mathfunc::min {*}[checked $ranges range]] \
        percentile [percentile $ranges $share] mean [expr {[tcl::mathop::+ {*}$ranges] / double([llength $ranges])}] \
        ends $ends count [llength $samples]
}

# The sample with the deck's own range beside the study's. Both must find
# an in-bound interval or neither, and the two ranges must agree.
proc rajex::mc::agree {sample printed} {
    variable agree_db
    set label "[dict get $sample corner] sample [dict get $sample sample]"
    set found [expr {[dict get $sample x_lo] ne ""}]
    if {[dict exists $printed range_deck_db] != $found} {
        error "mc: at $label the deck [expr {$found ? {found no} : {found an}}] in-bound interval and the study [expr {$found ? {found one} : {none}}]"
    }
    if {!$found} {
        return [dict set sample range_deck_db ""]
    }
    set deck [rajex::measure::number [dict get $printed range_deck_db] "mc: range_deck_db at $label"]
    if {abs($deck - [dict get $sample range_db]) > $agree_db} {
        error [format "mc: at %s the deck's range is %.3f dB and the study's %.3f dB, more than %.2f dB apart" \
            $label $deck [dict get $sample range_db] $agree_db]
    }
    dict set sample range_deck_db $deck
}

# THE STUDY

proc rajex::mc::whole {value least what} {
    if {![regexp {^[0-9]{1,10}$} $value] || [scan $value %d] < $least} {
        error "mc: -$what takes a whole number of at least $least, not '$value'"
    }
    scan $value %d
}

# Model, seed, temperature, supply and netlist lines of one sample's deck
proc rajex::mc::prelude {kit corner seed vdd netlist} {
    variable temperature
    list [rajex::kit::lib_lines $kit $corner 1] ".option seed=$seed klu" ".temp $temperature" \
        ".param vdd=[rajex::netlist::number $vdd]" ".include $netlist"
}

# A line as each run ends, and one when none ended for a while (empty index)
proc rajex::mc::progress {index} {
    variable labels
    variable finished
    if {$index eq ""} {
        puts "mc: $finished of [llength $labels] runs ended, the others still running"
    } else {
        incr finished
        puts "mc: [lindex $labels $index] ended, $finished of [llength $labels] runs"
    }
    flush stdout
}

proc rajex::mc::run_labelled {runs labels_given jobs} {
    variable labels $labels_given
    variable finished 0
    rajex::ngspice::run_many $runs $jobs [namespace current]::progress
}

proc rajex::mc::run {argv} {
    set usage "-kit K -runs N -seed S \[-corner tt|ss|ff|all\] \[-jobs J\] \[-netlist FILE\] \[-contributors none|CORNER\]"
    set options [rajex::options::parse mc $argv [dict create kit "" runs "" seed "" corner all jobs [rajex::options::cores] \
        netlist default contributors none] $usage]
    set kit [rajex::kit::get [dict get $options kit]]
    set name [dict get $kit name]
    set count [whole [dict get $options runs] 2 runs]
    set first [whole [dict get $options seed] 1 seed]
    set jobs [whole [dict get $options jobs] 1 jobs]
    if {$first + $count - 1 > 2147483647} {
        error "mc: seeds $first on for $count samples pass 2147483647"
    }
    set corners [dict get $options corner]
    if {$corners eq "all"} {
        set corners [dict get $kit corners]
    } elseif {$corners ni [dict get $kit corners]} {
        error "mc: -corner takes all or one of [join [dict get $kit corners] {, }], not '$corners'"
    }
    foreach corner $corners {
        rajex::kit::lib_lines $kit $corner 1
    }
    set contributors [dict get $options contributors]
    if {$contributors ne "none" && $contributors ni $corners} {
        error "mc: -contributors takes none or a corner that the study runs ([join $corners {, }]), not '$contributors'"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "mc: gnuplot is not on PATH (Debian package gnuplot-nox), and the histogram needs it"
    }

    set source [file join design $name core.tcl]
    set core [rajex::design::read $source]
    rajex::design::require $core $source {kit vdd unit devices weights mc_inputs}
    set design [rajex::draw::segmented $core [file join design $name segments.tcl]]
    set inputs [rajex::bench::mc_inputs $design]
    set path [dict get $options netlist]
    if {$path eq "default"} {
        set path [file join build $name extracted exp_cell.spice]
    }
    set netlist [read_netlist $path $kit]
    set owners [device_groups $netlist $design]

    # The netlist is copied into the run folder, and every deck reads the
    # copy, so a new extraction during the study changes no sample
    set folder [file join runs mc-$name-$first]
    claim $folder
    catch {
        set work [file join $folder work]
        file mkdir $work
        set copy [file normalize [file join $work exp_cell.spice]]
        save $copy [dict get $netlist text]
        dict set netlist copy $copy
        study $kit $name $corners $contributors $count $first $jobs $design $core $inputs $netlist $owners \
            $folder $work $argv
    } result options
    file delete [file join $folder pid]
    return -options $options $result
}

# Takes the run folder for this process, emptied, unless a live study holds it
proc rajex::mc::claim {folder} {
    set lock [file join $folder pid]
    if {[file exists $lock]} {
        set in [open $lock]
        set owner [string trim [read $in]]
        close $in
        if {[string is integer -strict $owner] && [file exists /proc/$owner]} {
            error "mc: $folder is in use by the study of process $owner"
        }
    }
    file delete -force $folder
    file mkdir $folder
    save $lock [pid]\n
}

proc rajex::mc::study {kit name corners contributors count first jobs design core inputs netlist owners folder work argv} {
    set vdd [dict get $core vdd]
    set spiceinit [dict get $kit mc_spiceinit]

    # SAMPLES
    set runs {}
    set labels {}
    foreach corner $corners {
        for {set sample 1} {$sample <= $count} {incr sample} {
            set seed [expr {$first + $sample - 1}]
            lappend runs [dict create folder [file join $work $corner sample$sample] \
                deck [rajex::bench::mc_sweep $design [prelude $kit $corner $seed $vdd [dict get $netlist copy]]] \
                expect [rajex::bench::mc_sweep_figures] spiceinit $spiceinit]
            lappend labels "$corner sample $sample of $count (seed $seed)"
        }
    }
    set values [run_labelled $runs $labels $jobs]
    set samples [dict create]
    set index 0
    foreach corner $corners {
        for {set sample 1} {$sample <= $count} {incr sample} {
            set table [file join [dict get [lindex $runs $index] folder] sweep.txt]
            set measured [dict merge [dict create corner $corner sample $sample \
                seed [expr {$first + $sample - 1}]] [measure_sample $table $inputs]]
            dict lappend samples $corner [agree $measured [lindex $values $index]]
            incr index
        }
    }
    set figures [dict create]
    foreach corner $corners {
        dict set figures $corner [corner_figures [dict get $samples $corner] [llength $inputs]]
    }

    # CONTRIBUTORS
    set shares {}
    if {$contributors ne "none"} {
        set shares [contributions $kit $contributors $design $netlist $owners $first $count $vdd \
            [file join $work contributors] $jobs]
    }

    set study [dict create kit $kit command "tclsh rajex.tcl mc [join $argv]" netlist $netlist \
        corners $corners count $count first $first inputs $inputs samples $samples figures $figures \
        contributors $contributors shares $shares spiceinit $spiceinit]
    write_outputs $study $folder
    print $study $folder
    return $study
}

# Sigma at each input with the mismatch of one group at a time, and of every
# device, from the mc bench at the same seeds
proc rajex::mc::contributions {kit corner design netlist owners first count vdd folder jobs} {
    variable groups
    file mkdir $folder
    set present [lsort -unique [lmap owner $owners {expr {$owner eq "dummy" ? "dummy" : [group_of $owner]}}]]
    set names {}
    dict for {group members} $groups {
        if {$group in $present} {
            lappend names $group
        }
    }
    # No file here may be named all.spice (see read_netlist), so the group
    # of every device is named every
    set runs {}
    set labels {}
    foreach group [concat $names every] {
        set path [file normalize [file join $folder $group.spice]]
        set out [open $path w]
        puts -nonewline $out [expr {$group eq "every" ? [dict get $netlist text] : [group_netlist $netlist $owners $group]}]
        close $out
        for {set sample 1} {$sample <= $count} {incr sample} {
            set seed [expr {$first + $sample - 1}]
            lappend runs [dict create folder [file join $folder $group sample$sample] \
                deck [rajex::bench::mc $design [prelude $kit $corner $seed $vdd $path] mc] \
                expect [rajex::bench::mc_figures] spiceinit [dict get $kit mc_spiceinit]]
            lappend labels "contributors $corner $group sample $sample of $count (seed $seed)"
        }
    }
    set values [run_labelled $runs $labels $jobs]
    set result [dict create]
    set index 0
    set figures [lrange [rajex::bench::mc_figures] 0 end-1]
    foreach group [concat $names every] {
        set block [lrange $values $index [expr {$index + $count - 1}]]
        incr index $count
        dict set result $group [lmap figure $figures {
            dict get [summary [lmap sample $block {dict get $sample $figure}] "$group $figure"] sigma
        }]
    }
    return $result
}

# OUTPUTS

proc rajex::mc::csv_lines {study} {
    set count [llength [dict get $study inputs]]
    set head {corner sample seed i0_ua}
    for {set n 1} {$n <= $count} {incr n} {
        lappend head relerr_pct_$n
    }
    lappend head relerr_worst_pct range_db range_deck_db x_lo x_hi at_start at_end
    set lines [list [join $head ,]]
    dict for {corner list} [dict get $study samples] {
        foreach sample $list {
            set row [list $corner [dict get $sample sample] [dict get $sample seed] \
                [format %.5f [dict get $sample i0_ua]]]
            foreach value [dict get $sample relerr] {
                lappend row [format %.5f $value]
            }
            lappend row [format %.5f [dict get $sample relerr_worst_pct]] [format %.4f [dict get $sample range_db]]
            set deck [dict get $sample range_deck_db]
            lappend row [expr {$deck eq "" ? "" : [format %.4f $deck]}]
            foreach key {x_lo x_hi} {
                set value [dict get $sample $key]
                lappend row [expr {$value eq "" ? "" : [format %.5f $value]}]
            }
            lappend row [dict get $sample at_start] [dict get $sample at_end]
            lappend lines [join $row ,]
        }
    }
    return $lines
}

proc rajex::mc::report_lines {study} {
    variable least_db
    variable share
    variable quench
    variable agree_db
    variable groups
    set bound_db $rajex::bench::bound
    lassign $rajex::bench::sweep low high step
    set kit [dict get $study kit]
    set netlist [dict get $study netlist]
    set first [dict get $study first]
    set count [dict get $study count]
    set inputs [dict get $study inputs]
    set last [expr {$first + $count - 1}]
    set lines [list "# Monte Carlo study of exp_cell on [dict get $kit name]" "" \
        "Written by `[dict get $study command]`. Every sample is a dc sweep of the netlist below with the kit's mismatch models, x = Iin/I0 from $low to $high in steps of $step and in quarter steps where the error crosses the bound, comes within $rajex::bench::near dB of it or holds an input, with I0 read from the sample's own bias branch at Iin = 0. The relative error at an input is Iout/((I0/8) exp(x)) - 1, interpolated linearly between the sweep points on each side. The range is taken within $bound_db dB of (I0/8) exp(x), as the dc bench takes it." "" \
        "| Item | Value |" "|---|---|" \
        "| Netlist | [dict get $netlist path] (MD5 [dict get $netlist md5]), [llength [dict get $netlist devices]] devices, [dict get $netlist resistors] resistors, [dict get $netlist capacitors] capacitors, read from a copy in work/ |" \
        "| Models | [join [lmap corner [dict get $study corners] {rajex::kit::lib_lines $kit $corner 1}] {, }], the kit's mismatch sections, with nominal resistors and capacitors; exp_cell has no kit resistor or capacitor |" \
        "| Init file | [dict get $study spiceinit] |" \
        "| Samples | $count a corner, seeds $first to $last; sample k has seed [expr {$first - 1}] + k at every corner |" \
        "| Inputs (x) | [join $inputs {, }] |" ""]

    lappend lines "## Relative error" "" "| Corner | Input | x | Mean (%) | Sigma (%) | Least (%) | Greatest (%) |" "|---|---|---|---|---|---|---|"
    dict for {corner figures} [dict get $study figures] {
        set n 0
        foreach summary [dict get $figures inputs] x $inputs {
            incr n
            lappend lines [format "| %s | %d | %s | %.3f | %.3f | %.3f | %.3f |" $corner $n $x \
                [dict get $summary mean] [dict get $summary sigma] [dict get $summary least] [dict get $summary greatest]]
        }
    }

    lappend lines "" "## Range" "" \
        "The yield is the share of samples whose range is at least $least_db dB. The ${share}th percentile is interpolated linearly between sorted samples." "" \
        "Each sample's deck also takes its range in ngspice's control language, as the dc bench does, and the study stops where the two differ by more than $agree_db dB. The last column gives their largest difference." "" \
        "| Corner | Yield | Least (dB) | ${share}th percentile (dB) | Mean (dB) | Ranges that end at a sweep end | Largest gap to the deck's range (dB) |" "|---|---|---|---|---|---|---|"
    dict for {corner figures} [dict get $study figures] {
        set gap 0.0
        foreach sample [dict get $study samples $corner] {
            if {[dict get $sample range_deck_db] ne ""} {
                set gap [expr {max($gap, abs([dict get $sample range_deck_db] - [dict get $sample range_db]))}]
            }
        }
        lappend lines [format "| %s | %.1f%% (%d of %d) | %.2f | %.2f | %.2f | %d | %.4f |" $corner \
            [expr {100 * [dict get $figures yield]}] [expr {round([dict get $figures yield] * [dict get $figures count])}] \
            [dict get $figures count] [dict get $figures least] [dict get $figures percentile] [dict get $figures mean] \
            [dict get $figures ends] $gap]
    }

    lappend lines "" "## Worst sample" "" "The sample of greatest relative error over the five inputs at each corner." "" \
        "| Corner | Sample | Seed | Worst relative error (%) | At input | Range (dB) |" "|---|---|---|---|---|---|"
    dict for {corner figures} [dict get $study figures] {
        set worst [dict get $figures worst]
        lappend lines [format "| %s | %d | %d | %.3f | %d | %.2f |" $corner [dict get $worst sample] [dict get $worst seed] \
            [dict get $worst relerr_worst_pct] [worst_input [dict get $worst relerr]] [dict get $worst range_db]]
    }

    if {[dict get $study contributors] ne "none"} {
        set corner [dict get $study contributors]
        set shares [dict get $study shares]
        lappend lines "" "## Contributors at $corner" "" \
            "Sigma (%) of the relative error with the mismatch of one group of devices at a time, from the mc bench's operating points at the same seeds. Every other device is given mult = $quench, which the kit's models use only to divide the device's mismatch draw by sqrt(l w mult), so its draw shrinks by a factor of [format %g [expr {sqrt($quench)}]] while every device still draws in the same order. The group's draws are therefore those of the whole sample. The row every has every device drawn, and the root sum of squares adds the groups." ""
        set head "| Group | Devices |"
        set rule "|---|---|"
        foreach x $inputs {
            append head " x = $x |"
            append rule "---|"
        }
        lappend lines $head $rule
        set squares [lrepeat [llength $inputs] 0.0]
        dict for {group sigmas} $shares {
            if {$group eq "every"} {
                continue
            }
            lappend lines "| $group | [join [dict get $groups $group] {, }] | [join [lmap value $sigmas {format %.3f $value}] { | }] |"
            set squares [lmap square $squares value $sigmas {expr {$square + $value * $value}}]
        }
        lappend lines "| root sum of squares | | [join [lmap square $squares {format %.3f [expr {sqrt($square)}]}] { | }] |"
        lappend lines "| every | every device | [join [lmap value [dict get $shares every] {format %.3f $value}] { | }] |"
    }
    lappend lines "" "The samples are in samples.csv and the histogram of relative error at each input in relerr_hist.png."
    return $lines
}

proc rajex::mc::histogram_script {study} {
    variable bin_pct
    set corners [dict get $study corners]
    set first [dict get $study first]
    set count [dict get $study count]
    set xs [join [dict get $study inputs]]
    set title "exp_cell relative output error, $count samples a corner, seeds $first to [expr {$first + $count - 1}]"
    return [join [list \
        "set terminal pngcairo size 900,1300 font ',10' noenhanced" \
        "set output 'relerr_hist.png'" \
        "width = $bin_pct" \
        "bin(v) = width * floor(v / width) + width / 2" \
        "inputs = '$xs'" \
        "set style fill transparent solid 0.35 border" \
        "set boxwidth width" \
        "set ylabel 'samples'" \
        "set xlabel 'relative error (%)'" \
        "set key top right" \
        "set multiplot layout [llength [dict get $study inputs]],1 title '$title'" \
        "do for \[n = 1:[llength [dict get $study inputs]]\] {" \
        "    set title sprintf('input %d, x = %s', n, word(inputs, n))" \
        "    plot for \[corner in '[join $corners]'\] 'relerr_'.corner.'.dat' using (bin(column(n))):(1) smooth frequency with boxes title corner" \
        "}" \
        "unset multiplot"] \n]
}

# Writes samples.csv, the histogram and report.md. A failure removes every
# file written, so no partial report stays behind.
proc rajex::mc::write_outputs {study folder} {
    set written {}
    set status [catch {
        set path [file join $folder samples.csv]
        lappend written $path
        save $path [join [csv_lines $study] \n]\n
        dict for {corner list} [dict get $study samples] {
            set path [file join $folder relerr_$corner.dat]
            lappend written $path
            save $path [join [lmap sample $list {join [lmap value [dict get $sample relerr] {format %.6f $value}]}] \n]\n
        }
        set path [file join $folder histogram.gp]
        lappend written $path [file join $folder relerr_hist.png]
        save $path [histogram_script $study]\n
        set here [pwd]
        cd $folder
        set failed [catch {exec gnuplot histogram.gp 2>@1} message]
        cd $here
        if {$failed} {
            error "mc: gnuplot failed: [lindex [split $message \n] 0]"
        }
        if {![file exists [file join $folder relerr_hist.png]] || [file size [file join $folder relerr_hist.png]] == 0} {
            error "mc: gnuplot wrote no relerr_hist.png"
        }
        set path [file join $folder report.md]
        lappend written $path
        save $path [join [report_lines $study] \n]\n
    } message options]
    if {$status} {
        foreach path $written {
            file delete -force $path
        }
        return -options $options $message
    }
}

proc rajex::mc::save {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc rajex::mc::print {study folder} {
    variable share
    set inputs [dict get $study inputs]
    puts [format "%-6s %5s %10s %10s %10s" corner input x mean_pct sigma_pct]
    dict for {corner figures} [dict get $study figures] {
        set n 0
        foreach summary [dict get $figures inputs] x $inputs {
            incr n
            puts [format "%-6s %5d %10s %10.3f %10.3f" $corner $n $x [dict get $summary mean] [dict get $summary sigma]]
        }
    }
    dict for {corner figures} [dict get $study figures] {
        set worst [dict get $figures worst]
        puts [format "%s: range yield %.1f%% of %d, least %.2f dB, %sth percentile %.2f dB; worst sample %d (seed %d), %.3f%%" \
            $corner [expr {100 * [dict get $figures yield]}] [dict get $figures count] [dict get $figures least] $share \
            [dict get $figures percentile] [dict get $worst sample] [dict get $worst seed] [dict get $worst relerr_worst_pct]]
    }
    puts "mc: wrote [file join $folder report.md], samples.csv and relerr_hist.png"
}
