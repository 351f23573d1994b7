package provide rajex::segment 0.1
package require rajex::options
package require rajex::kit
package require rajex::design
package require rajex::netlist
package require rajex::ngspice
package require rajex::measure
package require rajex::bench
package require rajex::derive
package require rajex::draw

namespace eval rajex::segment {
    namespace export run score direction fractions coarse_indices thresholds supply_ok bandwidth_ok load_ok

    variable guard        0.1      ;# guard band under the bound while scoring, dB
    variable supply_most  0.9e-3   ;# largest supply current at ff within a candidate's range, A
    variable bandwidth_least 22e6  ;# least mid-range bandwidth at ss with the wiring allowance, Hz
    variable pair         {units 8 diode 8} ;# shared pair on X and the diodes it feeds, units
    variable copy         8        ;# units of each segment's copies of the pair's diodes
    variable rise         8        ;# units of the rising side's nfet diode MDR and of each copy MR of it
    variable rise_length  3.89     ;# channel of MDR and every MR, um; twice the unit's finger pitch less the gap, so that their stubs keep to the line grid
    variable turn         4        ;# units of a turning mirror's diode and copy
    variable search_sweep {-3.5 5 0.02} ;# candidates' sweep in x: first, last, step
    variable final_sweep  {-4 8 0.01}  ;# the chosen design's sweep, whose ranges the segment files record
    variable windows      {linear {-0.6 0.1} quadratic {-1.0 0.1}} ;# where a segment may start, in x from the edge
    variable spacing      {linear 3 quadratic 4} ;# threshold counts between coarse points
    variable quadratic_units {2 4 8} ;# Ma and Mb counts tried
    variable out_most     16       ;# largest output copy, units
    variable diode_most   8        ;# largest linear diode, units
    variable s1_span      {0.0625 4} ;# s1 searched
    variable s1_coarse    6        ;# s1 values on the coarse grid
    variable rounds       4        ;# refinement rounds at the most
    variable least_gain   0.01     ;# extension that counts, dB
    variable tries        5        ;# best candidates tried in turn against the bandwidth floor
    variable variants     {mixed {linear quadratic} linear {linear} quadratic {quadratic}}
    variable wiring       {iin 160 sr 110 sf 170 fall 110 z {75 125 150}} ;# wiring allowance of the ac check, fF, about 1.2 times the extracted exp_cell's; the last z value serves later segments
    variable non_convergence {{*rror*} {*iteration limit*} {*no convergence*} {*not converge*}} ;# besides the failures of every run
}

# RULES

# Smallest range over the corners, and the corner that sets it. Equal ranges
# go to the corner named first.
proc rajex::segment::score {ranges} {
    if {[catch {dict size $ranges} size] || $size == 0} {
        error "segment: no corner ranges to score"
    }
    set worst ""
    dict for {corner range} $ranges {
        set value [rajex::measure::number $range "segment: range at $corner"]
        if {$worst eq "" || $value < $least} {
            set worst $corner
            set least $value
        }
    }
    list $least $worst
}

# Flow-in where the output is low or not positive, flow-out where it is high
proc rajex::segment::direction {error} {
    if {$error eq ""} {
        return in
    }
    set value [rajex::measure::number $error "segment: gain error"]
    expr {$value < 0 ? "in" : "out"}
}

proc rajex::segment::supply_ok {supply} {
    variable supply_most
    expr {[rajex::measure::number $supply "segment: supply"] <= $supply_most}
}

proc rajex::segment::bandwidth_ok {bandwidth} {
    variable bandwidth_least
    expr {[rajex::measure::number $bandwidth "segment: bandwidth"] >= $bandwidth_least}
}

proc rajex::segment::load_ok {load share} {
    expr {[rajex::measure::number $load "segment: X load"] <= [rajex::measure::number $share "segment: X share"]}
}

# DRAWABLE RATIOS

# Every ratio out/diode of whole counts within [low, high], as {value out
# diode}, sorted, one entry a value with its smallest counts
proc rajex::segment::fractions {outs diodes low high} {
    set seen [dict create]
    foreach diode $diodes {
        foreach out $outs {
            if {![string is integer -strict $out] || ![string is integer -strict $diode] || $out < 1 || $diode < 1} {
                error "segment: unit counts must be whole and at least 1 (out $out, diode $diode)"
            }
            set value [expr {double($out) / $diode}]
            if {$value < $low - 1e-12 || $value > $high + 1e-12} {
                continue
            }
            set key [format %.12g $value]
            if {![dict exists $seen $key]} {
                dict set seen $key [list $value $out $diode]
            }
        }
    }
    if {[dict size $seen] == 0} {
        error "segment: no drawable ratio lies within $low to $high"
    }
    lsort -real -index 0 [dict values $seen]
}

# Indices of about $count entries of a sorted list of ratios, spread evenly
# in log, first and last included
proc rajex::segment::coarse_indices {values count} {
    set size [llength $values]
    if {$size == 0} {
        error "segment: the candidate set is empty"
    }
    if {$count < 2 || $size <= $count} {
        return [lsearch -all $values *]
    }
    set low [expr {log([lindex $values 0 0])}]
    set high [expr {log([lindex $values end 0])}]
    set picked {}
    for {set k 0} {$k < $count} {incr k} {
        set target [expr {$low + ($high - $low) * $k / ($count - 1.0)}]
        set best 0
        set distance Inf
        for {set index 0} {$index < $size} {incr index} {
            set gap [expr {abs(log([lindex $values $index 0]) - $target)}]
            if {$gap < $distance} {
                set distance $gap
                set best $index
            }
        }
        if {$best ni $picked} {
            lappend picked $best
        }
    }
    lsort -integer $picked
}

# Threshold counts, in units of the bias branch and in rising order, that
# start a segment within its window. A linear segment starts where
# s Iin = I_seg, and a quadratic one at its knee, 4 I0a before (upper side)
# or after (lower side) that point.
proc rajex::segment::thresholds {type side edge scale bias {quad 0}} {
    variable windows
    lassign [dict get $windows $type] inward outward
    if {$side eq "upper"} {
        set from [expr {$edge + $inward}]
        set to [expr {$edge + $outward}]
    } else {
        set from [expr {$edge - $outward}]
        set to [expr {$edge - $inward}]
    }
    set offset 0
    if {$type eq "quadratic"} {
        set offset [expr {($side eq "upper" ? 4 : -4) * $quad}]
    }
    set low [expr {int(ceil($bias * $scale * $from + $offset))}]
    set high [expr {int(floor($bias * $scale * $to + $offset))}]
    set counts {}
    for {set n $low} {$n <= $high} {incr n} {
        if {$n != 0} {
            lappend counts $n
        }
    }
    if {[llength $counts] == 0} {
        error "segment: no threshold count lies within x = $from to $to"
    }
    return $counts
}

# CANDIDATES

# A candidate as a segment of the design file
proc rajex::segment::as_segment {candidate bias scale} {
    variable copy
    variable rise
    variable turn
    set n [dict get $candidate threshold]
    set units [dict create copy $copy threshold [expr {abs($n)}] out [dict get $candidate out]]
    if {$rise != $copy} {
        dict set units copy_rise $rise
    }
    if {[dict get $candidate type] eq "quadratic"} {
        dict set units ma [dict get $candidate diode]
        dict set units mb [dict get $candidate diode]
    } elseif {[dict get $candidate side] eq "upper"} {
        dict set units ma [dict get $candidate diode]
    } else {
        dict set units mb [dict get $candidate diode]
    }
    if {([dict get $candidate side] eq "upper") != ([dict get $candidate direction] eq "in")} {
        dict set units turn $turn
    }
    dict create type [dict get $candidate type] side [dict get $candidate side] \
        direction [dict get $candidate direction] \
        s1 [format %.6g [expr {double([dict get $candidate out]) / [dict get $candidate diode]}]] \
        i_seg [format %.6g [expr {double($n) / $bias}]] scale [format %.6g $scale] units $units
}

# Candidates that share a netlist: same type, side, direction and kind of
# threshold device
proc rajex::segment::group_of {candidate} {
    list [dict get $candidate type] [dict get $candidate side] [dict get $candidate direction] \
        [expr {[dict get $candidate threshold] > 0 ? "source" : "sink"}]
}

proc rajex::segment::key_of {candidate} {
    list {*}[group_of $candidate] [dict get $candidate threshold] [dict get $candidate diode] [dict get $candidate out]
}

# The ratio list of a type: linear over every diode count, quadratic over
# the one diode count of Ma and Mb
proc rajex::segment::ratio_list {type diode} {
    variable out_most
    variable diode_most
    variable s1_span
    set outs {}
    for {set out 1} {$out <= $out_most} {incr out} {
        lappend outs $out
    }
    set diodes $diode
    if {$type eq "linear"} {
        set diodes {}
        for {set d 1} {$d <= $diode_most} {incr d} {
            lappend diodes $d
        }
    }
    fractions $outs $diodes {*}$s1_span
}

# Coarse grid of one side and type
proc rajex::segment::coarse {type side direction edge scale bias} {
    variable spacing
    variable quadratic_units
    variable s1_coarse
    set candidates {}
    set quads [expr {$type eq "quadratic" ? $quadratic_units : {0}}]
    foreach quad $quads {
        set counts [thresholds $type $side $edge $scale $bias $quad]
        set ratios [ratio_list $type $quad]
        set step [dict get $spacing $type]
        set picked {}
        for {set k [expr {([llength $counts] - 1) % $step / 2}]} {$k < [llength $counts]} {incr k $step} {
            lappend picked [lindex $counts $k]
        }
        foreach n $picked {
            foreach index [coarse_indices $ratios $s1_coarse] {
                lassign [lindex $ratios $index] value out diode
                lappend candidates [dict create type $type side $side direction $direction \
                    threshold $n diode $diode out $out quad $quad ratio $index]
            }
        }
    }
    return $candidates
}

# Every drawable candidate of one side and type within the windows: the
# plain grid that the benchmark searches
proc rajex::segment::full_grid {type side direction edge scale bias} {
    variable quadratic_units
    set candidates {}
    set quads [expr {$type eq "quadratic" ? $quadratic_units : {0}}]
    foreach quad $quads {
        set ratios [ratio_list $type $quad]
        foreach n [thresholds $type $side $edge $scale $bias $quad] {
            set index 0
            foreach entry $ratios {
                lassign $entry value out diode
                lappend candidates [dict create type $type side $side direction $direction \
                    threshold $n diode $diode out $out quad $quad ratio $index]
                incr index
            }
        }
    }
    return $candidates
}

# Neighbours of a candidate on the drawable grid: one threshold count and
# one ratio either way, within the threshold's sign
proc rajex::segment::neighbours {candidate} {
    set ratios [ratio_list [dict get $candidate type] [dict get $candidate quad]]
    set result {}
    foreach dn {-1 0 1} {
        foreach dr {-1 0 1} {
            if {$dn == 0 && $dr == 0} {
                continue
            }
            set n [expr {[dict get $candidate threshold] + $dn}]
            set index [expr {[dict get $candidate ratio] + $dr}]
            if {$n == 0 || ($n > 0) != ([dict get $candidate threshold] > 0)} {
                continue
            }
            if {$index < 0 || $index >= [llength $ratios]} {
                continue
            }
            lassign [lindex $ratios $index] value out diode
            set next $candidate
            dict set next threshold $n
            dict set next ratio $index
            dict set next out $out
            dict set next diode $diode
            lappend result $next
        }
    }
    return $result
}

# SIMULATION

# The bench elements around the cell: supplies, iout held at VDD/2, iref in
# its window and the input source
proc rajex::segment::bench_lines {vdd} {
    list "x1 vdd vddb 0 iin iout iref exp_cell" "vdd vdd 0 $vdd" "vddb vddb 0 $vdd" \
        "vout iout 0 [rajex::netlist::number [expr {$vdd / 2.0}]]" \
        "viref iref 0 [rajex::netlist::number [set rajex::bench::viref]]" "iin iin 0 dc 0"
}

# Models, supply and netlist in front of a bench deck of exp_cell
proc rajex::segment::prelude {kit corner vdd design form} {
    list [rajex::kit::lib_lines $kit $corner] ".param vdd=[rajex::netlist::number $vdd]" \
        [string trimright [rajex::netlist::$form $design exp_cell]]
}

# The cell's subcircuit with the wiring allowance on its inner nodes, each
# a capacitor to vss in front of the .ends line
proc rajex::segment::wired {text count} {
    variable wiring
    set lines {}
    dict for {net value} $wiring {
        if {$net eq "z"} {
            continue
        }
        lappend lines "Cwire_$net $net vss [rajex::netlist::number $value]f"
    }
    set values [dict get $wiring z]
    for {set i 1} {$i <= $count} {incr i} {
        set value [lindex $values [expr {min($i, [llength $values]) - 1}]]
        lappend lines "Cwire_z$i z$i vss [rajex::netlist::number $value]f"
    }
    set index [string last "\n.ends" $text]
    if {$index < 0} {
        error "segment: the cell's netlist has no .ends line"
    }
    return "[string range $text 0 $index][join $lines \n][string range $text $index end]"
}

# A deck whose last segment takes its threshold, diode and output counts
# from parameters
proc rajex::segment::session_deck {kit corner design vdd} {
    set index [llength [dict get $design segments]]
    set parameters [dict create MT$index p_t MA$index p_d MB$index p_d MO$index p_o]
    set lines [list "* segment candidates, $corner" [rajex::kit::lib_lines $kit $corner]]
    if {$index > 0} {
        lappend lines ".param p_t=1 p_d=1 p_o=1"
    }
    lappend lines [string trimright [rajex::netlist::multiples $design exp_cell $parameters]] \
        {*}[bench_lines $vdd] .end
    return "[join $lines \n]\n"
}

# One job: set the counts, reset, read I0 at Iin = 0 and sweep
proc rajex::segment::job_lines {candidate file sweep} {
    lassign $sweep first last step
    set lines {}
    if {$candidate ne ""} {
        lappend lines "alterparam p_t=[expr {abs([dict get $candidate threshold])}]" \
            "alterparam p_d=[dict get $candidate diode]" "alterparam p_o=[dict get $candidate out]" reset
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" op \
        "let i0 = -vddb#branch" "print i0" \
        "let start = [rajex::netlist::number $first] * i0" \
        "let stop = [rajex::netlist::number [expr {$last + $step / 2.0}]] * i0" \
        "let step = [rajex::netlist::number $step] * i0" \
        {dc iin $&start $&stop $&step} \
        "let output = vout#branch" \
        "let supply = -vdd#branch - vddb#branch" \
        "wrdata $file output supply" "destroy all"
    return $lines
}

# A job's sweep as x (against I0 at Iin = 0), output and supply
proc rajex::segment::read_job {text path sweep {keep 0}} {
    variable non_convergence
    set values [rajex::ngspice::parse $text]
    if {[rajex::ngspice::trouble $text $non_convergence]} {
        error "ngspice failed or did not converge in [file dirname $path]: [rajex::ngspice::first_error $text]"
    }
    if {![dict exists $values i0]} {
        error "ngspice printed no I0 in [file dirname $path]"
    }
    set i0 [rajex::measure::positive [dict get $values i0] "segment: I0"]
    set table [rajex::ngspice::table $path {i-sweep output supply}]
    set count [rajex::bench::sweep_count $sweep]
    if {[llength [dict get $table output]] != $count} {
        error "ngspice did not converge in [file dirname $path]: the sweep has\
            [llength [dict get $table output]] of $count points"
    }
    if {!$keep} {
        file delete $path
    }
    dict create i0 $i0 x [lmap value [dict get $table i-sweep] {expr {$value / $i0}}] \
        output [dict get $table output] supply [dict get $table supply]
}

# The range of one corner's sweep against a bound, with the supply's
# largest value within it and the error just outside each end
proc rajex::segment::judge {curve bound} {
    # A candidate that leaves no point within the bound scores zero
    if {[catch {rajex::measure::range [dict get $curve x] [dict get $curve output] \
            [expr {[dict get $curve i0] / 8.0}] $bound} range]} {
        if {![string match "range: no point within*" $range]} {
            error $range
        }
        return [dict create range_db 0 x_lo 0 x_hi 0 at_start 0 at_end 0 supply 0 \
            error_below "" error_above "" below_positive 0 above_positive 0]
    }
    set x [dict get $curve x]
    set errors [dict get $range error]
    set most 0
    set below ""
    set above ""
    set last [expr {[llength $x] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set xv [lindex $x $index]
        if {$xv < [dict get $range x_lo]} {
            set below $index
        } elseif {$xv <= [dict get $range x_hi]} {
            set most [expr {max($most, [lindex [dict get $curve supply] $index])}]
        } elseif {$above eq ""} {
            set above $index
        }
    }
    dict create range_db [dict get $range range_db] x_lo [dict get $range x_lo] x_hi [dict get $range x_hi] \
        at_start [dict get $range at_start] at_end [dict get $range at_end] supply $most \
        error_below [expr {$below eq "" ? "" : [lindex $errors $below]}] \
        error_above [expr {$above eq "" ? "" : [lindex $errors $above]}] \
        below_positive [expr {$below eq "" ? 1 : [lindex [dict get $curve output] $below] > 0}] \
        above_positive [expr {$above eq "" ? 1 : [lindex [dict get $curve output] $above] > 0}]
}

# Simulates candidates of one design at every corner. Candidates are grouped
# by netlist; each group and corner is one ngspice session. Returns the
# judged candidates in the order given, each with its ranges, score and
# supply at ff. An empty candidate string judges the design as it is.
proc rajex::segment::evaluate {context design candidates} {
    variable guard
    variable runs
    variable simulations
    set kit [dict get $context kit]
    set vdd [dict get $context vdd]
    set bound [expr {[dict get $context bound] - $guard}]
    set sweep [dict get $context sweep]
    set corners [dict get $kit corners]

    # Groups in order of first appearance
    set groups [dict create]
    set index 0
    foreach candidate $candidates {
        set group [expr {$candidate eq "" ? "base" : [group_of $candidate]}]
        dict lappend groups $group $index
        incr index
    }
    set specs {}
    set plan {}
    dict for {group members} $groups {
        set trial $design
        if {$group ne "base"} {
            set first [lindex $candidates [lindex $members 0]]
            dict lappend trial segments [as_segment $first [dict get $context bias] [dict get $context scale]]
        }
        foreach corner $corners {
            set folder [file join [dict get $context folder] run[incr runs] $corner]
            set jobs {}
            foreach member $members {
                lappend jobs [job_lines [lindex $candidates $member] sweep_$member.txt $sweep]
            }
            lappend specs [dict create folder $folder deck [session_deck $kit $corner $trial $vdd] jobs $jobs]
            lappend plan [list $corner $folder $members]
        }
    }
    set outputs [rajex::ngspice::sessions $specs [dict get $context lanes] [dict get $kit spiceinit] \
        [rajex::ngspice::counter segment "[llength $candidates] candidates at every corner" [llength $specs]]]

    set judged [lrepeat [llength $candidates] {}]
    foreach entry $plan texts $outputs {
        lassign $entry corner folder members
        if {[llength $texts] != [llength $members]} {
            error "ngspice in $folder answered [llength $texts] of [llength $members] jobs"
        }
        foreach member $members text $texts {
            set curve [read_job $text [file join $folder sweep_$member.txt] $sweep]
            set verdict [judge $curve $bound]
            set entry [lindex $judged $member]
            dict set entry ranges $corner $verdict
            lset judged $member $entry
        }
    }
    set results {}
    foreach candidate $candidates entry $judged {
        set ranges [dict create]
        dict for {corner verdict} [dict get $entry ranges] {
            dict set ranges $corner [dict get $verdict range_db]
        }
        lassign [score $ranges] least worst
        lappend results [dict create candidate $candidate verdicts [dict get $entry ranges] \
            score $least worst $worst supply_ff [dict get $entry ranges ff supply]]
    }
    incr simulations [expr {[llength $candidates] * [llength $corners]}]
    return $results
}

# The mid-range bandwidth at ss from the ac bench, on the design's netlist
proc rajex::segment::bandwidth {context design folder {form multiples}} {
    variable simulations
    set kit [dict get $context kit]
    set prelude [prelude $kit ss [dict get $context vdd] $design $form]
    lset prelude end [wired [lindex $prelude end] [llength [dict get $design segments]]]
    set deck [rajex::bench::ac $design $prelude]
    set values [rajex::ngspice::run $folder $deck {bandwidth_mhz} [dict get $kit spiceinit]]
    incr simulations
    expr {[dict get $values bandwidth_mhz] * 1e6}
}

# The shared pair's gate load on X at ss with Iin = 0, and the share of X's
# capacitance that derive left to the segments: half of what holds X's pole
# at 25 MHz, from derive's predicted pole and capacitance at ss
proc rajex::segment::x_load {context design folder} {
    set core_share [set rajex::derive::core_share]
    set x_budget [set rajex::derive::x_budget]
    set kit [dict get $context kit]
    set predicted [dict get $design predicted ss]
    set pole [expr {[dict get $predicted x_pole_mhz] * 1e6}]
    set capacitance [expr {[dict get $predicted x_cap_ff] * 1e-15}]
    set share [expr {(1 - $core_share) * $capacitance * $pole / $x_budget}]

    set format [dict get $kit opname]
    set lines [list "* segment X load, ss" [rajex::kit::lib_lines $kit ss] \
        [string trimright [rajex::netlist::multiples $design exp_cell]] {*}[bench_lines [dict get $context vdd]] \
        .control op]
    set terms {}
    foreach name {MSP MSN} {
        set kind [dict get [rajex::netlist::terminals exp_cell $design] $name kind]
        lappend terms "[format $format x1.x[string tolower $name] [dict get $kit $kind]]\[cgg\]"
    }
    lappend lines "let load = [join $terms { + }]" "print load" .endc .end
    set values [rajex::ngspice::run $folder "[join $lines \n]\n" {load} [dict get $kit spiceinit]]
    dict create load [dict get $values load] share $share
}

# The side's edge and direction, from the worst corner's interval, or ""
# where the interval touches the end of the sweep
proc rajex::segment::edges {verdict} {
    set sides {}
    if {![dict get $verdict at_end]} {
        set error [expr {[dict get $verdict above_positive] ? [dict get $verdict error_above] : ""}]
        dict set sides upper [list [dict get $verdict x_hi] [direction $error]]
    }
    if {![dict get $verdict at_start]} {
        set error [expr {[dict get $verdict below_positive] ? [dict get $verdict error_below] : ""}]
        dict set sides lower [list [dict get $verdict x_lo] [direction $error]]
    }
    return $sides
}

# Judged candidates from the highest score down; equal scores keep their order
proc rajex::segment::ranked {judged} {
    set order {}
    set index 0
    foreach entry $judged {
        lappend order [list $index [dict get $entry score]]
        incr index
    }
    set order [lsort -real -decreasing -index 1 $order]
    lmap pair $order {lindex $judged [lindex $pair 0]}
}

proc rajex::segment::describe {segment} {
    set text "[dict get $segment type] [dict get $segment side] flow-[dict get $segment direction],\
        I_seg/I0 [dict get $segment i_seg], s1 [dict get $segment s1]"
    if {[dict get $segment type] eq "quadratic"} {
        append text ", Ma = Mb = [dict get $segment units ma]"
    }
    return $text
}

# THE LOOP

proc rajex::segment::search {context design types label} {
    variable rounds
    variable least_gain
    variable tries
    variable simulations
    set bias [dict get $context bias]
    set scale [dict get $context scale]
    set folder [dict get $context folder]
    set start $simulations

    set base [lindex [evaluate $context $design {""}] 0]
    puts [format "segment %s: core, least range %.2f dB at %s (%s)" $label [dict get $base score] \
        [dict get $base worst] [ranges_text $base]]
    set steps {}
    set load ""
    for {set step 1} {$step <= [dict get $context maxseg]} {incr step} {
        set verdict [dict get $base verdicts [dict get $base worst]]
        set sides [edges $verdict]
        if {[dict size $sides] == 0} {
            puts "segment $label: step $step, the range reaches both ends of the sweep"
            break
        }
        if {$load eq ""} {
            set probe $design
            dict set probe segments {}
            set load [x_load $context $probe [file join $folder load]]
        }

        # Coarse grid
        set candidates {}
        dict for {side entry} $sides {
            lassign $entry edge flow
            foreach type $types {
                lappend candidates {*}[[dict get $context search] $type $side $flow $edge $scale $bias]
            }
        }
        set judged [evaluate $context $design $candidates]
        set seen [dict create]
        foreach entry $judged {
            dict set seen [key_of [dict get $entry candidate]] 1
        }

        # Local refinement around the best of each side and type
        set bests [dict create]
        foreach entry $judged {
            set candidate [dict get $entry candidate]
            set family [list [dict get $candidate side] [dict get $candidate type]]
            if {![supply_ok [dict get $entry supply_ff]]} {
                continue
            }
            if {![dict exists $bests $family] || [dict get $entry score] > [dict get $bests $family score]} {
                dict set bests $family $entry
            }
        }
        set last [expr {[dict get $context search] eq "coarse" ? $rounds : 0}]
        for {set round 1} {$round <= $last} {incr round} {
            set fresh {}
            dict for {family entry} $bests {
                foreach next [neighbours [dict get $entry candidate]] {
                    set key [key_of $next]
                    if {![dict exists $seen $key]} {
                        dict set seen $key 1
                        lappend fresh $next
                    }
                }
            }
            if {[llength $fresh] == 0} {
                break
            }
            set more [evaluate $context $design $fresh]
            lappend judged {*}$more
            set moved 0
            foreach entry $more {
                set candidate [dict get $entry candidate]
                set family [list [dict get $candidate side] [dict get $candidate type]]
                if {![supply_ok [dict get $entry supply_ff]] || ![dict exists $bests $family]} {
                    continue
                }
                if {[dict get $entry score] > [dict get $bests $family score] + 1e-9} {
                    dict set bests $family $entry
                    set moved 1
                }
            }
            if {!$moved} {
                break
            }
        }

        # Rules, then the bandwidth of the best in turn
        set kept ""
        set rejected {}
        set tried 0
        set over_supply 0
        set over_load 0
        foreach entry [ranked $judged] {
            if {[dict get $entry score] <= [dict get $base score] + $least_gain} {
                break
            }
            if {![supply_ok [dict get $entry supply_ff]]} {
                incr over_supply
                continue
            }
            if {![load_ok [dict get $load load] [dict get $load share]]} {
                incr over_load
                continue
            }
            if {$tried >= $tries} {
                break
            }
            incr tried
            set trial $design
            dict lappend trial segments [as_segment [dict get $entry candidate] $bias $scale]
            set hertz [bandwidth $context $trial [file join $folder ac_${label}_${step}_$tried]]
            if {[bandwidth_ok $hertz]} {
                set kept $entry
                dict set kept bandwidth $hertz
                break
            }
            lappend rejected [format "%.1f MHz" [expr {$hertz / 1e6}]]
        }
        if {$kept eq ""} {
            set reasons [list "[llength $judged] tried"]
            if {$over_supply} {
                lappend reasons "$over_supply that extend it draw over [format %.2f [expr {[set [namespace current]::supply_most] * 1e3}]] mA at ff"
            }
            if {$over_load} {
                lappend reasons "$over_load that extend it load X over the segments' share"
            }
            if {[llength $rejected]} {
                lappend reasons "ss bandwidth too low: [join $rejected {, }]"
            }
            puts "segment $label: step $step, no candidate extends the range ([join $reasons {; }])"
            break
        }
        set segment [as_segment [dict get $kept candidate] $bias $scale]
        dict lappend design segments $segment
        puts [format "segment %s: step %d, %s side at x = %.3f (%s), kept %s: least range %.2f dB at %s (%s), ff supply %.3f mA, ss bandwidth %.1f MHz, %d candidates" \
            $label $step [dict get $kept candidate side] \
            [expr {[dict get $kept candidate side] eq "upper" ? [dict get $verdict x_hi] : [dict get $verdict x_lo]}] \
            [dict get $base worst] [describe $segment] [dict get $kept score] [dict get $kept worst] \
            [ranges_text $kept] [expr {[dict get $kept supply_ff] * 1e3}] [expr {[dict get $kept bandwidth] / 1e6}] \
            [llength $judged]]
        lappend steps [dict create step $step candidates [llength $judged] score [format %.4f [dict get $kept score]]]
        set base $kept
    }
    dict create design $design steps $steps score [dict get $base score] \
        simulations [expr {$simulations - $start}] load $load
}

proc rajex::segment::ranges_text {entry} {
    set parts {}
    dict for {corner verdict} [dict get $entry verdicts] {
        lappend parts [format "%s %.2f" $corner [dict get $verdict range_db]]
    }
    join $parts ", "
}

# FIGURES OF THE CHOSEN DESIGN
# The design's own netlist as draw writes it, every finger a device, swept
# in steps of 0.01 and judged against the bound itself

proc rajex::segment::figures_deck {kit corner design vdd sweep} {
    set lines [list "* segment figures, $corner" [rajex::kit::lib_lines $kit $corner] \
        [string trimright [rajex::netlist::fingers $design exp_cell]] {*}[bench_lines $vdd] .control]
    lappend lines {*}[job_lines "" sweep.txt $sweep] .endc .end
    return "[join $lines \n]\n"
}

# x, output, gain error in dB (NaN where the output is not positive) and
# supply, for the plots
proc rajex::segment::error_table {curve path} {
    set ik [expr {[dict get $curve i0] / 8.0}]
    set lines [list "x output error_db supply"]
    foreach x [dict get $curve x] output [dict get $curve output] supply [dict get $curve supply] {
        set error [rajex::measure::gain_error $x $output $ik]
        lappend lines [format "%.6g %.6g %s %.6g" $x $output \
            [expr {$error eq "" ? "NaN" : [format %.6g $error]}] $supply]
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

proc rajex::segment::figures {context design folder} {
    variable simulations
    variable final_sweep
    set kit [dict get $context kit]
    set runs {}
    foreach corner [dict get $kit corners] {
        lappend runs [dict create folder [file join $folder $corner] \
            deck [figures_deck $kit $corner $design [dict get $context vdd] $final_sweep] \
            expect i0 spiceinit [dict get $kit spiceinit]]
    }
    rajex::ngspice::run_many $runs [dict get $context lanes] \
        [rajex::ngspice::counter segment "sweeps of the chosen design at every corner" [llength $runs]]
    incr simulations [llength $runs]
    set ranges [dict create]
    foreach corner [dict get $kit corners] {
        # The log is read again for the checks of non-convergence, which
        # run_many does not make
        set path [file join $folder $corner sweep.txt]
        set in [open [file join $folder $corner ngspice.log]]
        set text [read $in]
        close $in
        set curve [read_job $text $path $final_sweep 1]
        set verdict [judge $curve [dict get $context bound]]
        error_table $curve [file join $folder $corner gain_error.txt]
        dict set ranges $corner [dict create \
            range_db [format %.4f [dict get $verdict range_db]] \
            x_lo [format %.4f [dict get $verdict x_lo]] x_hi [format %.4f [dict get $verdict x_hi]] \
            supply_ma [format %.4f [expr {[dict get $verdict supply] * 1e3}]] \
            at_start [dict get $verdict at_start] at_end [dict get $verdict at_end]]
    }
    set hertz [bandwidth $context $design [file join $folder ac] fingers]
    dict create ranges $ranges bandwidth_ss_mhz [format %.2f [expr {$hertz / 1e6}]]
}

# COMMAND

proc rajex::segment::run {argv} {
    variable variants
    variable pair
    variable copy
    variable rise
    variable rise_length
    variable simulations
    variable runs
    set options [rajex::options::parse segment $argv \
        [dict create kit "" err 0.5 maxseg 5 variant all jobs [rajex::options::cores] o build benchmark 0 rise [set [namespace current]::rise]] \
        "-kit K \[-err DB\] \[-maxseg N\] \[-variant all|mixed|linear|quadratic\] \[-jobs N\] \[-o build|design\] \[-benchmark 0|1\] \[-rise N\]"]
    set kit [rajex::kit::get [dict get $options kit]]
    set name [dict get $kit name]
    set bound [dict get $options err]
    if {![string is double -strict $bound] || $bound <= 0.2 || $bound > 3} {
        error "segment: -err takes a bound in dB above 0.2 and at most 3, got '$bound'"
    }
    set maxseg [dict get $options maxseg]
    if {![string is integer -strict $maxseg] || $maxseg < 1 || $maxseg > 12} {
        error "segment: -maxseg takes a whole number from 1 to 12, got '$maxseg'"
    }
    set lanes [dict get $options jobs]
    if {![string is integer -strict $lanes] || $lanes < 1} {
        error "segment: -jobs takes a whole number of at least 1"
    }
    if {[dict get $options o] ni {build design}} {
        error "segment: -o takes build or design"
    }
    set chosen [dict get $options variant]
    if {$chosen eq "all"} {
        set chosen [dict keys $variants]
    } elseif {![dict exists $variants $chosen]} {
        error "segment: -variant takes all, mixed, linear or quadratic"
    }

    # Core design
    set source [file join design $name core.tcl]
    set design [rajex::design::read $source]
    rajex::design::require $design $source {kit vdd unit devices predicted {predicted ss x_pole_mhz} {predicted ss x_cap_ff}}
    if {[dict get $design kit] ne $name} {
        error "segment: $source is for kit [dict get $design kit], not $name"
    }
    set devices [dict get $design devices]
    foreach device {M1 M2 M3 M4} {
        if {![dict exists $devices $device units]} {
            error "design file $source is garbled: no units of $device"
        }
    }
    if {[dict get $devices M1 units] != [dict get $devices M2 units] || [dict get $devices M3 units] != [dict get $devices M4 units]} {
        error "segment: the shared pair needs M1 and M2, and M3 and M4, of equal unit counts"
    }
    set rise [dict get $options rise]
    if {![string is integer -strict $rise] || $rise < 1} {
        error "segment: -rise takes a whole number of at least 1"
    }
    if {[dict get $pair diode] != $copy} {
        error "segment: the pair's diodes and their copies must have equal unit counts"
    }
    dict set design pair $pair
    if {$rise != $copy} {
        dict set design pair diode_rise $rise
    }
    dict set design pair length_rise $rise_length
    dict set design segments {}
    # A check of the netlist before any run
    rajex::netlist::devices $design exp_cell

    # One run folder for each choice of variants, so that runs of different
    # variants can go on side by side
    set folder [file join build $name segment_[join $chosen _]]
    if {[dict get $options benchmark]} {
        append folder _benchmark
    }
    file delete -force $folder
    file mkdir $folder
    set simulations 0
    set runs 0
    set scale [expr {double([dict get $pair units]) / [dict get $devices M1 units] * $copy / [dict get $pair diode]}]
    set context [dict create kit $kit vdd [dict get $design vdd] bound $bound sweep [set [namespace current]::search_sweep] \
        lanes $lanes maxseg $maxseg folder $folder bias [dict get $devices M3 units] scale $scale search coarse]
    if {[dict get $options benchmark] ni {0 1}} {
        error "segment: -benchmark takes 0 or 1"
    }
    if {[dict get $options benchmark]} {
        return [benchmark $context $design [lindex $chosen 0] [file join build $name segment_benchmark.txt]]
    }

    set started [clock milliseconds]
    set results [dict create]
    foreach variant $chosen {
        set before $simulations
        set found [search $context $design [dict get $variants $variant] $variant]
        set final [figures $context [dict get $found design] [file join $folder figures_$variant]]
        dict set results $variant [dict merge $found $final [dict create simulations [expr {$simulations - $before}]]]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    print $results
    puts [format "segment: %d simulations in %.0f s with %d ngspice sessions at once" $simulations $seconds $lanes]

    # Files only once every variant has run
    set command "rajex.tcl segment -kit $name -err $bound -maxseg $maxseg"
    set written {}
    foreach variant $chosen {
        set target [file join [dict get $options o] $name [file_name $variant]]
        write $target $command $variant $bound $maxseg [dict get $results $variant]
        lappend written $target
    }
    puts "wrote [join $written {, }]"
    return $written
}

# The loop against a plain grid search over the same drawable candidates,
# one after the other in one run, with the simulations and time of each
proc rajex::segment::benchmark {context design variant target} {
    variable variants
    variable simulations
    set rows {}
    foreach search {coarse full_grid} {
        set simulations 0
        dict set context search $search
        set started [clock milliseconds]
        set found [search $context $design [dict get $variants $variant] "$variant ($search)"]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict set rows $search [dict create simulations $simulations seconds $seconds \
            score [dict get $found score] segments [llength [dict get $found design segments]] \
            kept [lmap segment [dict get $found design segments] {describe $segment}]]
    }
    set loop [dict get $rows coarse]
    set grid [dict get $rows full_grid]
    set lines [list "# Written by rajex.tcl segment -benchmark 1 on [info hostname], [clock format [clock seconds] -gmt 1]" \
        [format "search      simulations   seconds  least_range_db  segments"]]
    foreach search {coarse full_grid} {
        set row [dict get $rows $search]
        lappend lines [format "%-10s %12d %9.0f %15.2f %9d" $search [dict get $row simulations] \
            [dict get $row seconds] [dict get $row score] [dict get $row segments]]
    }
    lappend lines [format "ratio of simulations, loop over grid: %.3f" \
        [expr {double([dict get $loop simulations]) / [dict get $grid simulations]}]] \
        [format "ratio of time, loop over grid: %.3f" [expr {[dict get $loop seconds] / [dict get $grid seconds]}]]
    foreach search {coarse full_grid} {
        foreach text [dict get $rows $search kept] {
            lappend lines "$search kept: $text"
        }
    }
    file mkdir [file dirname $target]
    set out [open $target w]
    puts $out [join $lines \n]
    close $out
    puts [join $lines \n]
    puts "wrote $target"
    return $target
}

proc rajex::segment::file_name {variant} {
    expr {$variant eq "mixed" ? "segments.tcl" : "segments_$variant.tcl"}
}

proc rajex::segment::write {target command variant bound maxseg result} {
    variable guard
    set design [dict get $result design]
    set load [dict get $result load]
    set pairs [list kit [dict get $design kit] variant $variant err $bound guard $guard maxseg $maxseg \
        pair [dict get $design pair] segments [dict get $design segments] \
        ranges [dict get $result ranges] bandwidth_ss_mhz [dict get $result bandwidth_ss_mhz] \
        score_db [format %.4f [dict get $result score]] \
        x_load_ff [format %.1f [expr {[dict get $load load] * 1e15}]] \
        x_share_ff [format %.1f [expr {[dict get $load share] * 1e15}]] \
        steps [dict get $result steps] simulations [dict get $result simulations]]
    set lines [list "# Generated by $command; run segment again rather than edit it."]
    foreach {name value} $pairs {
        if {$name in {segments ranges steps} && [llength $value] > 0} {
            # One entry a line
            set entries {}
            if {$name eq "ranges"} {
                dict for {corner range} $value {
                    lappend entries "    $corner [list $range]"
                }
            } else {
                foreach entry $value {
                    lappend entries "    [list $entry]"
                }
            }
            lappend lines "set $name \{\n[join $entries \n]\n\}"
        } else {
            lappend lines [list set $name $value]
        }
    }
    file mkdir [file dirname $target]
    set temporary $target.tmp[pid]
    set out [open $temporary w]
    puts $out [join $lines \n]
    close $out
    if {[catch {file rename -force $temporary $target} message]} {
        file delete -force $temporary
        error "cannot write $target: $message"
    }
}

proc rajex::segment::print {results} {
    set corners {}
    dict for {variant result} $results {
        set corners [dict keys [dict get $result ranges]]
        break
    }
    puts [format "%-8s %9s %s" corner "" [join [lmap variant [dict keys $results] {format %-28s $variant}] ""]]
    foreach corner $corners {
        set cells {}
        dict for {variant result} $results {
            set range [dict get $result ranges $corner]
            lappend cells [format "%-28s" [format "%.2f dB, x %.2f to %.2f" [dict get $range range_db] \
                [dict get $range x_lo] [dict get $range x_hi]]]
        }
        puts [format "%-8s %9s %s" $corner range [join $cells ""]]
    }
    set cells {}
    dict for {variant result} $results {
        lappend cells [format "%-28s" "[llength [dict get $result design segments]] segments"]
    }
    puts [format "%-8s %9s %s" "" "" [join $cells ""]]
}

# CHECK OF THE COMMITTED SEGMENTS
# Every variant's netlist is swept again at each corner. Rajex's range must
# repeat the one its file records within $repeat dB, and the dc bench, which
# computes the range in ngspice's control language, must agree with Rajex's
# within $agree dB.

# One row of the check: the recorded range, Rajex's range swept again and the
# dc bench's, with the drift and the gap and the verdict
proc rajex::segment::compare_row {recorded simulated deck repeat agree} {
    set recorded [rajex::measure::number $recorded "segment -check: recorded range"]
    set simulated [rajex::measure::number $simulated "segment -check: Rajex's range"]
    set deck [rajex::measure::number $deck "segment -check: the dc bench's range"]
    set drift [expr {abs($simulated - $recorded)}]
    set gap [expr {abs($simulated - $deck)}]
    set verdict [expr {$drift <= $repeat && $gap <= $agree ? "ok" : "FAILED"}]
    list $recorded $simulated $deck $drift $gap $verdict
}

# MISMATCH

# Mean and sample sigma of each mc figure over the samples, and the largest
# worst-case error; every sample must hold every figure
proc rajex::segment::mismatch_table {samples} {
    set names [rajex::bench::mc_figures]
    if {[llength $samples] < 2} {
        error "segment -mismatch: sigma needs at least two samples, not [llength $samples]"
    }
    set result [dict create]
    foreach name $names {
        set values {}
        foreach sample $samples {
            if {[catch {dict get $sample $name} value]} {
                error "segment -mismatch: a sample has no $name"
            }
            lappend values [rajex::measure::number $value "segment -mismatch: $name"]
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        dict set result $name [dict create mean $mean sigma [rajex::derive::sigma $values] \
            largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]]
    }
    return $result
}

# Monte Carlo of the segmented cell in its finger form, as Magic extracts
# it: the mc bench at one corner, one sample a run with seeds from -seed on
proc rajex::segment::mismatch {argv} {
    set options [rajex::options::parse "segment -mismatch" $argv \
        [dict create kit "" samples 100 corner ss seed 1 jobs [rajex::options::cores] segments default] \
        "-mismatch -kit K \[-samples N\] \[-corner C\] \[-seed S\] \[-jobs N\] \[-segments FILE\]"]
    set kit [rajex::kit::get [dict get $options kit]]
    set name [dict get $kit name]
    foreach key {samples seed jobs} least {2 1 1} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "segment: -$key takes a whole number of at least $least"
        }
    }
    set corner [dict get $options corner]
    rajex::kit::lib_lines $kit $corner 1
    set source [file join design $name core.tcl]
    set core [rajex::design::read $source]
    rajex::design::require $core $source {kit vdd unit devices weights mc_inputs}
    set path [dict get $options segments]
    if {$path eq "default"} {
        set path [file join design $name segments.tcl]
    }
    set design [rajex::draw::segmented $core $path]
    set vdd [dict get $core vdd]

    set folder [file join build $name segment_mismatch $corner]
    file delete -force $folder
    set runs {}
    set first [dict get $options seed]
    for {set seed $first} {$seed < $first + [dict get $options samples]} {incr seed} {
        set prelude [list [rajex::kit::lib_lines $kit $corner 1] ".option seed=$seed" \
            ".param vdd=[rajex::netlist::number $vdd]" [string trimright [rajex::netlist::fingers $design exp_cell]]]
        lappend runs [dict create folder [file join $folder seed$seed] deck [rajex::bench::mc $design $prelude] \
            expect [rajex::bench::mc_figures] spiceinit [dict get $kit spiceinit]]
    }
    set table [mismatch_table [rajex::ngspice::run_many $runs [dict get $options jobs] \
        [rajex::ngspice::counter "segment -mismatch" "samples at $corner" [llength $runs]]]]

    puts "segment -mismatch: $path at $corner, [llength $runs] samples, seeds $first to [expr {$seed - 1}]"
    puts [format "%-18s %9s %10s %10s %11s" figure x mean_pct sigma_pct largest_pct]
    foreach figure [rajex::bench::mc_figures] x [concat [dict get $design mc_inputs] -] {
        dict with table $figure {}
        puts [format "%-18s %9s %10.3f %10.3f %11.3f" $figure $x $mean $sigma $largest]
    }
    return $table
}

proc rajex::segment::check {argv} {
    variable variants
    set options [rajex::options::parse "segment -check" $argv [dict create kit "" jobs [rajex::options::cores] from design] \
        "-check -kit K \[-jobs N\] \[-from design|build\]"]
    set kit [rajex::kit::get [dict get $options kit]]
    set name [dict get $kit name]
    set lanes [dict get $options jobs]
    if {![string is integer -strict $lanes] || $lanes < 1} {
        error "segment: -jobs takes a whole number of at least 1"
    }
    set repeat 0.05
    set agree 0.2
    set supply_agree 0.01
    set source [file join design $name core.tcl]
    set core [rajex::design::read $source]
    rajex::design::require $core $source {kit vdd unit devices}

    set folder [file join build $name segment_check]
    file delete -force $folder
    set failures 0
    set rows {}
    # Every file is read before the first run
    set files [dict create]
    foreach variant [dict keys $variants] {
        set path [file join [dict get $options from] $name [file_name $variant]]
        set segments [rajex::design::read $path]
        rajex::design::require $segments $path {pair segments ranges err}
        set design [rajex::draw::segmented $core $path]
        foreach corner [dict get $kit corners] {
            if {![dict exists $segments ranges $corner range_db]} {
                error "design file $path is garbled: no range at $corner"
            }
        }
        dict set files $variant [list $path $segments $design]
    }

    dict for {variant entry} $files {
        lassign $entry path segments design
        set context [dict create kit $kit vdd [dict get $core vdd] lanes $lanes bound [dict get $segments err]]
        set figures [figures $context $design [file join $folder $variant rajex]]

        # The dc bench on the same netlist
        set runs {}
        foreach corner [dict get $kit corners] {
            lappend runs [dict create folder [file join $folder $variant dc $corner] \
                deck [rajex::bench::dc $design \
                    [prelude $kit $corner [dict get $core vdd] $design fingers]] \
                expect range_db spiceinit [dict get $kit spiceinit]]
        }
        set decks [rajex::ngspice::run_many $runs $lanes \
            [rajex::ngspice::counter "segment -check" "dc bench of $variant at every corner" [llength $runs]]]
        foreach corner [dict get $kit corners] values $decks {
            lassign [compare_row [dict get $segments ranges $corner range_db] \
                [dict get $figures ranges $corner range_db] [dict get $values range_db] $repeat $agree] \
                recorded simulated deck drift gap verdict
            if {![dict exists $values supply_ma]} {
                error "the dc bench printed no supply_ma for $variant at $corner"
            }
            set supply [dict get $figures ranges $corner supply_ma]
            set share [expr {abs($supply - [dict get $values supply_ma]) / max(1e-12, abs([dict get $values supply_ma]))}]
            if {$share > $supply_agree} {
                set verdict FAILED
            }
            if {$verdict ne "ok"} {
                incr failures
            }
            lappend rows [format "%-10s %-6s %10.3f %10.3f %10.3f %10.3f %10.3f %10.4f %10.4f  %s" $variant $corner \
                $recorded $simulated $drift $deck $gap $supply [dict get $values supply_ma] $verdict]
        }
    }
    puts [format "%-10s %-6s %10s %10s %10s %10s %10s %10s %10s" variant corner recorded rajex drift dc_deck gap \
        supply_ma deck_ma]
    puts [join $rows \n]
    puts [format "limits: drift at most %.2f dB, gap at most %.2f dB, supplies within %.0f%%" $repeat $agree \
        [expr {$supply_agree * 100}]]
    if {$failures} {
        error "segment -check: $failures of [llength $rows] rows miss"
    }
    puts "segment -check: every row holds"
}
