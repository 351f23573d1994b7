package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests layout]
configure -tmpdir [file join $root build tests layout]
lappend auto_path [file join $root lib]
package require rajex::design
package require rajex::layout

testConstraint magic [expr {[auto_execok magic] ne ""}]

set core [rajex::design::read [file join $root design sky130 core.tcl]]

# HELPERS

proc pitches {design} {
    return [dict create pfet [rajex::layout::pitch $design pfet] nfet [rajex::layout::pitch $design nfet]]
}

proc changed {design args} {
    dict set design {*}[lrange $args 0 end-1] [lindex $args end]
    return $design
}

proc without {design args} {
    dict unset design {*}$args
    return $design
}

# Width-weighted centre of a device's halves, and the centre of its array
proc centroid {placements device} {
    set weight 0.0
    set sumx 0.0
    set sumy 0.0
    foreach entry $placements {
        if {[dict get $entry device] eq $device} {
            set width [dict get $entry width]
            set weight [expr {$weight + $width}]
            set sumx [expr {$sumx + $width * ([dict get $entry x] + $width / 2.0)}]
            set sumy [expr {$sumy + $width * [dict get $entry y]}]
            set array [dict get $entry array]
        }
    }
    set xs {}
    set ys {}
    foreach entry $placements {
        if {[dict get $entry array] eq $array} {
            lappend xs [dict get $entry x] [expr {[dict get $entry x] + [dict get $entry width]}]
            lappend ys [dict get $entry y]
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [expr {$sumx / $weight}] [expr {$sumy / $weight}] \
        [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}] $array]
}

proc rows_of {placements} {
    set rows [dict create]
    foreach entry $placements {
        dict lappend rows [dict get $entry row] $entry
    }
    dict for {row entries} $rows {
        dict set rows $row [lsort -real -command {apply {{a b} {
            expr {[dict get $a x] < [dict get $b x] ? -1 : ([dict get $a x] > [dict get $b x] ? 1 : 0)}
        }}} $entries]
    }
    return $rows
}

# Devices of each row from left to right, halves marked
proc row_names {placements} {
    set result {}
    dict for {row entries} [rows_of $placements] {
        lappend result $row [lmap entry $entries {string cat [dict get $entry device] [dict get $entry half]}]
    }
    return $result
}

# One entry of a hand-built placement
proc cell {device half row x y fingers} {
    return [dict create device $device half $half array pfet row $row x $x y $y \
        width [expr {$fingers + 0.5}] fingers $fingers]
}

# Three unequal devices (6, 2 and 1 fingers a half) at pitch 1, rows reversed
proc good_array {} {
    return [list \
        [cell dummy "" A 0 10 1] [cell M3 a A 2 10 6] [cell M1 a A 9 10 2] [cell M5 a A 12 10 1] [cell dummy "" A 14 10 1] \
        [cell dummy "" B 0 5 1] [cell M5 b B 2 5 1] [cell M1 b B 4 5 2] [cell M3 b B 7 5 6] [cell dummy "" B 14 5 1]]
}

# One device moved d to the right in x, or to a row d above the array centre
proc offset_x {d} {
    return [list \
        [cell dummy "" A 0 10 1] [cell M1 a A [expr {2 + $d}] 10 4] [cell dummy "" A 20 10 1] \
        [cell dummy "" B 0 5 1] [cell M1 b B [expr {15 + $d}] 5 4] [cell dummy "" B 20 5 1]]
}

proc offset_y {d} {
    set y [expr {7.5 + $d}]
    return [list \
        [cell dummy "" A 0 10 1] [cell dummy "" A 20 10 1] \
        [cell dummy "" M 0 $y 1] [cell M1 a M 2 $y 4] [cell M1 b M 15 $y 4] [cell dummy "" M 20 $y 1] \
        [cell dummy "" B 0 5 1] [cell dummy "" B 20 5 1]]
}

set unit_pitch {pfet 1.0}

# COMMON-CENTROID PATTERN

test layout-pattern-1.1 {every row of the core design has a dummy at both ends} -body {
    set result {}
    dict for {row entries} [rows_of [rajex::layout::pattern $core]] {
        lappend result $row [dict get [lindex $entries 0] device] [dict get [lindex $entries end] device]
    }
    lsort -stride 3 $result
} -result {A dummy dummy B dummy dummy C dummy dummy D dummy dummy}

test layout-pattern-1.2 {both halves of each device hold half its units} -body {
    set placements [rajex::layout::pattern $core]
    set result {}
    foreach device {M1 M2 M3 M4 M5 M6} {
        set halves {}
        foreach entry $placements {
            if {[dict get $entry device] eq $device} {
                lappend halves [dict get $entry half] [dict get $entry fingers] [dict get $entry width]
            }
        }
        set halves [lsort -stride 3 $halves]
        lassign $halves - fingers width - other otherwidth
        lappend result $device [expr {$fingers == $other && $width == $otherwidth
            && 2 * $fingers == [dict get $core devices $device units]}]
    }
    set result
} -result {M1 1 M2 1 M3 1 M4 1 M5 1 M6 1}

test layout-pattern-1.3 {each device's centroid lies within one finger pitch of its array's centre} -body {
    set placements [rajex::layout::pattern $core]
    set result {}
    foreach device {M1 M2 M3 M4 M5 M6} {
        lassign [centroid $placements $device] x y cx cy array
        set pitch [rajex::layout::pitch $core $array]
        lappend result $device [expr {abs($x - $cx) <= $pitch && abs($y - $cy) <= $pitch}]
    }
    set result
} -result {M1 1 M2 1 M3 1 M4 1 M5 1 M6 1}

test layout-pattern-1.4 {the second row of an array is the first one reversed} -body {
    set rows [rows_of [rajex::layout::pattern $core]]
    lmap row {A B C D} {lmap entry [dict get $rows $row] {string cat [dict get $entry device] [dict get $entry half]}}
} -result {{dummy M3a M1a M5a dummy} {dummy M5b M1b M3b dummy} {dummy M4a M2a M6a dummy} {dummy M6b M2b M4b dummy}}

test layout-pattern-1.5 {cells of a row are spaced, not overlapped} -body {
    set result {}
    dict for {row entries} [rows_of [rajex::layout::pattern $core]] {
        foreach left [lrange $entries 0 end-1] right [lrange $entries 1 end] {
            if {[dict get $left x] + [dict get $left width] >= [dict get $right x]} {
                lappend result "$row [dict get $left device] [dict get $right device]"
            }
        }
    }
    set result
} -result {}

test layout-pattern-1.6 {the checker finds nothing wrong with the core pattern} -body {
    rajex::layout::pattern_errors [rajex::layout::pattern $core] [pitches $core]
} -result {}

# EXP CELL PATTERN

set with_m9 [changed $core devices M9 {kind pfet units 2}]

test layout-exp-1.1 {exp_cell has a mirror, a pfet and an nfet array of reversed rows} -body {
    row_names [rajex::layout::pattern $core exp_cell]
} -result {A {dummy M11a M7a dummy} B {dummy M7b M11b dummy} C {dummy M8a M1a M5a M3a dummy} D {dummy M3b M5b M1b M8b dummy} E {dummy M4a M2a M6a dummy} F {dummy M6b M2b M4b dummy}}

test layout-exp-1.2 {M9 joins the pfet array beside M5 when the design gives it units} -body {
    set rows [row_names [rajex::layout::pattern $with_m9 exp_cell]]
    list [dict get $rows C] [dict get $rows D]
} -result {{dummy M8a M1a M5a M9a M3a dummy} {dummy M3b M9b M5b M1b M8b dummy}}

test layout-exp-1.3 {M9 of no units is left out} -body {
    set placements [rajex::layout::pattern [changed $core devices M9 {kind pfet units 0}] exp_cell]
    lsearch -all -inline [lmap entry $placements {dict get $entry device}] M9
} -result {}

test layout-exp-1.4 {both halves of each exp_cell device hold half its units} -body {
    set result {}
    foreach design [list $core $with_m9] {
        set placements [rajex::layout::pattern $design exp_cell]
        foreach device [dict keys [dict get $design devices]] {
            set halves {}
            foreach entry $placements {
                if {[dict get $entry device] eq $device} {
                    lappend halves [dict get $entry half] [dict get $entry fingers] [dict get $entry width]
                }
            }
            lassign [lsort -stride 3 $halves] half fingers width other more otherwidth
            if {$half ne "a" || $other ne "b" || $fingers != $more || $width != $otherwidth
                    || 2 * $fingers != [dict get $design devices $device units]} {
                lappend result $device
            }
        }
    }
    set result
} -result {}

test layout-exp-1.5 {the checker finds nothing wrong with exp_cell, with and without M9} -body {
    list [rajex::layout::pattern_errors [rajex::layout::pattern $core exp_cell] [rajex::layout::pitches $core exp_cell]] \
        [rajex::layout::pattern_errors [rajex::layout::pattern $with_m9 exp_cell] [rajex::layout::pitches $with_m9 exp_cell]]
} -result {{} {}}

test layout-exp-1.6 {each exp_cell device's centroid lies within one finger pitch of its array's centre} -body {
    set result {}
    foreach design [list $core $with_m9] {
        set placements [rajex::layout::pattern $design exp_cell]
        foreach device [dict keys [dict get $design devices]] {
            lassign [centroid $placements $device] x y cx cy array
            set pitch [dict get [rajex::layout::pitches $design exp_cell] $array]
            if {abs($x - $cx) > $pitch || abs($y - $cy) > $pitch} {
                lappend result $device
            }
        }
    }
    set result
} -result {}

test layout-exp-1.7 {every array has the pitch of its kind} -body {
    set pitches [rajex::layout::pitches [changed $core unit nfet l 1.2] exp_cell]
    list [dict keys $pitches] [expr {[dict get $pitches mirror] == [rajex::layout::pitch $core pfet]
        && [dict get $pitches pfet] == [rajex::layout::pitch $core pfet]
        && [dict get $pitches nfet] == [rajex::layout::pitch [changed $core unit nfet l 1.2] nfet]
        && [dict get $pitches nfet] != [dict get $pitches pfet]}]
} -result {{mirror pfet nfet} 1}

test layout-exp-1.8 {both pfet arrays share the n ring, split by one bar, and the p ring holds all three} -body {
    set plan [rajex::layout::floorplan $core exp_cell]
    set rows [dict get $plan rows]
    lassign [dict get $plan rings n bars] bar
    lassign [dict get $plan rings p bars] pbar
    list [llength [dict get $plan rings n bars]] \
        [expr {[dict get $rows B bottom] > $bar && [dict get $rows C pad] < $bar}] \
        [expr {[dict get $plan rings n bottom] > $pbar && [dict get $rows E pad] < $pbar}] \
        [expr {[dict get $plan rings p bottom] < [dict get $rows F bottom]
            && [dict get $plan rings p top] > [dict get $plan rings n top]
            && [dict get $plan rings p left] < [dict get $plan rings n left]
            && [dict get $plan rings p right] > [dict get $plan rings n right]}]
} -result {1 1 1 1}

test layout-exp-1.9 {the iin line stops below the mirror array} -body {
    set plan [rajex::layout::floorplan $core exp_cell]
    lassign [dict get $plan ends iin] bottom top
    set iin [lmap track [dict get $plan tracks] {expr {[dict get $track net] eq "iin" ? [dict get $track y] : [continue]}}]
    list [expr {$top < [lindex [dict get $plan rings n bars] 0]}] \
        [expr {$bottom < [tcl::mathfunc::min {*}$iin] && $top > [tcl::mathfunc::max {*}$iin]}] \
        [lsort -unique [lmap track [dict get $plan tracks] {
            expr {[dict get $track net] eq "iin" ? [dict get $track array] : [continue]}
        }]]
} -result {1 1 {nfet pfet}}

test layout-exp-1.10 {quad_cell's lines run the cell's full height} -body {
    set plan [rajex::layout::floorplan $core]
    lsort -unique [dict values [dict get $plan ends]]
} -result [list [list 0 [dict get [rajex::layout::floorplan $core] height]]]

test layout-exp-1.11 {no line of either cell lies on a stub column} -body {
    set result {}
    foreach cell {quad_cell exp_cell} {
        set text [rajex::layout::script $core $cell.gds $cell]
        set columns {}
        foreach line [lsearch -all -inline -regexp [split $text \n] {^\s*rect via1 }] {
            lappend columns [expr {([lindex $line 2] + [lindex $line 4]) / 2.0}]
        }
        set pitch [rajex::layout::pitch $core pfet]
        dict for {net x} [dict get [rajex::layout::floorplan $core $cell] lines] {
            foreach column $columns {
                if {abs($x - $column) < $pitch / 4.0 - 0.01} {
                    lappend result "$cell $net"
                    break
                }
            }
        }
    }
    set result
} -result {}

test layout-exp-1.12 {a line of one via is stretched to the least metal3 length} -body {
    set plan [rajex::layout::floorplan $core exp_cell]
    set vss [lmap track [dict get $plan tracks] {expr {[dict get $track net] eq "vss" ? [dict get $track y] : [continue]}}]
    lassign [dict get $plan ends vss] bottom top
    list [llength $vss] [format %.3f [expr {[lindex $vss 0] - $bottom}]] [format %.3f [expr {$top - $bottom}]]
} -result {1 0.170 0.600}

test layout-exp-1.13 {the n ring holds the wider pfet array, whichever of the two it is} -body {
    set result {}
    foreach units {2 200} {
        set design [changed $core devices M11 units $units]
        set plan [rajex::layout::floorplan $design exp_cell]
        set widths [dict create]
        foreach entry [dict get $plan placements] {
            dict lappend widths [dict get $entry array] [dict get $entry x] [expr {[dict get $entry x] + [dict get $entry width]}]
        }
        set low [tcl::mathfunc::min {*}[dict get $widths mirror] {*}[dict get $widths pfet]]
        set high [tcl::mathfunc::max {*}[dict get $widths mirror] {*}[dict get $widths pfet]]
        set wider [expr {[tcl::mathfunc::max {*}[dict get $widths mirror]] - [tcl::mathfunc::min {*}[dict get $widths mirror]]
            > [tcl::mathfunc::max {*}[dict get $widths pfet]] - [tcl::mathfunc::min {*}[dict get $widths pfet]] ? "mirror" : "pfet"}]
        lappend result $wider [expr {[dict get $plan rings n left] < $low && [dict get $plan rings n right] > $high}]
    }
    set result
} -result {pfet 1 mirror 1}

test layout-exp-2.1 {an exp design without the mirror fails} -body {
    rajex::layout::pattern [without $core devices M11] exp_cell
} -returnCodes error -result {design has no device M11}

test layout-exp-2.2 {an odd M9 unit count fails} -body {
    rajex::layout::pattern [changed $core devices M9 {kind pfet units 3}] exp_cell
} -returnCodes error -result {device M9 has 3 units; it needs an even count of at least 2, one half on each side}

test layout-exp-2.3 {an unknown cell fails} -body {
    rajex::layout::pattern $core nocell
} -returnCodes error -result {no layout for cell 'nocell'; the cells are quad_cell, exp_cell}

test layout-exp-2.4 {a device left out of the arrays, or placed twice, fails} -setup {
    set saved $rajex::layout::cells
} -body {
    dict set rajex::layout::cells exp_cell arrays mirror devices {M11}
    set left [catch {rajex::layout::pattern $core exp_cell} leftmessage]
    dict set rajex::layout::cells exp_cell arrays mirror devices {M11 M7 M7}
    set twice [catch {rajex::layout::pattern $core exp_cell} twicemessage]
    list $left $leftmessage $twice $twicemessage
} -cleanup {
    set rajex::layout::cells $saved
} -result {1 {device M7 of exp_cell needs exactly one place in the arrays} 1 {device M7 of exp_cell needs exactly one place in the arrays}}

test layout-exp-2.5 {a line of a net with no track fails} -setup {
    set saved $rajex::layout::cells
} -body {
    dict set rajex::layout::cells exp_cell line_order {vdd vddb iref iout iin bias fall vss nowhere}
    rajex::layout::floorplan $core exp_cell
} -cleanup {
    set rajex::layout::cells $saved
} -returnCodes error -result {net nowhere of exp_cell has a line but no track}

# PATTERN CHECKER

test layout-check-1.1 {a reversed pattern of unequal devices passes in both list orders} -body {
    list [rajex::layout::pattern_errors [good_array] $unit_pitch] \
        [rajex::layout::pattern_errors [lreverse [good_array]] $unit_pitch]
} -result {{} {}}

test layout-check-1.2 {a second row left unreversed puts unequal devices off centre} -body {
    set broken [list \
        [cell dummy "" A 0 10 1] [cell M3 a A 2 10 6] [cell M1 a A 9 10 2] [cell M5 a A 12 10 1] [cell dummy "" A 14 10 1] \
        [cell dummy "" B 0 5 1] [cell M3 b B 2 5 6] [cell M1 b B 9 5 2] [cell M5 b B 12 5 1] [cell dummy "" B 14 5 1]]
    list [lsort [rajex::layout::pattern_errors $broken $unit_pitch]] \
        [lsort [rajex::layout::pattern_errors [lreverse $broken] $unit_pitch]]
} -result [lrepeat 2 [list \
    {device M1 has its centroid 2.500 um off in x and 0.000 um off in y from the centre of array pfet} \
    {device M3 has its centroid 2.500 um off in x and 0.000 um off in y from the centre of array pfet} \
    {device M5 has its centroid 5.000 um off in x and 0.000 um off in y from the centre of array pfet}]]

test layout-check-1.3 {a centroid just inside one pitch in x passes} -body {
    rajex::layout::pattern_errors [offset_x 0.99] $unit_pitch
} -result {}

test layout-check-1.4 {a centroid just past one pitch in x fails, moved either way} -body {
    list [llength [rajex::layout::pattern_errors [offset_x 1.01] $unit_pitch]] \
        [llength [rajex::layout::pattern_errors [offset_x -1.01] $unit_pitch]]
} -result {1 1}

test layout-check-1.5 {a centroid just inside one pitch in y passes} -body {
    rajex::layout::pattern_errors [offset_y 0.99] $unit_pitch
} -result {}

test layout-check-1.6 {a centroid just past one pitch in y fails, above or below} -body {
    list [rajex::layout::pattern_errors [offset_y 1.01] $unit_pitch] \
        [rajex::layout::pattern_errors [offset_y -1.01] $unit_pitch]
} -result {{{device M1 has its centroid 0.000 um off in x and 1.010 um off in y from the centre of array pfet}} {{device M1 has its centroid 0.000 um off in x and 1.010 um off in y from the centre of array pfet}}}

test layout-check-1.7 {halves of unequal fingers are caught, whichever is larger} -body {
    set placements [good_array]
    set first [lreplace $placements 1 1 [cell M3 a A 2 10 5]]
    set second [lreplace $placements 8 8 [cell M3 b B 7 5 5]]
    list [lsearch -inline -all [rajex::layout::pattern_errors $first $unit_pitch] *unequal*] \
        [lsearch -inline -all [rajex::layout::pattern_errors $second $unit_pitch] *unequal*]
} -result {{{device M3 has unequal halves of 5 and 6 fingers}} {{device M3 has unequal halves of 6 and 5 fingers}}}

test layout-check-1.8 {a row without a dummy at its left or its right end is caught} -body {
    set placements [good_array]
    list [rajex::layout::pattern_errors [lreplace $placements 0 0] $unit_pitch] \
        [rajex::layout::pattern_errors [lreplace $placements 9 9] $unit_pitch]
} -result {{{row A has no dummy at its left end}} {{row B has no dummy at its right end}}}

test layout-check-1.9 {a device with a missing half is caught} -body {
    rajex::layout::pattern_errors [lreplace [good_array] 2 2] $unit_pitch
} -result {{device M1 does not have exactly one half a and one half b}}

test layout-check-2.1 {an entry without a key fails} -body {
    rajex::layout::pattern_errors [list [dict remove [cell dummy "" A 0 10 1] y]] $unit_pitch
} -returnCodes error -match glob -result {placement entry has no y: *}

test layout-check-2.2 {a garbled coordinate fails} -body {
    rajex::layout::pattern_errors [list [changed [cell dummy "" A 0 10 1] x 1.2.3]] $unit_pitch
} -returnCodes error -match glob -result {placement entry has a garbled x: *}

test layout-check-2.3 {an entry that is no dict fails} -body {
    rajex::layout::pattern_errors {{device dummy half}} $unit_pitch
} -returnCodes error -match glob -result {placement entry has no device: *}

test layout-check-2.4 {an empty placement list fails} -body {
    rajex::layout::pattern_errors {} $unit_pitch
} -returnCodes error -result {placement list is empty}

test layout-check-2.5 {an array without a pitch fails} -body {
    rajex::layout::pattern_errors [good_array] {nfet 1.0}
} -returnCodes error -result {no finger pitch for array pfet}

# DESIGN ERRORS

test layout-design-1.1 {an odd unit count fails} -body {
    rajex::layout::pattern [changed $core devices M5 units 7]
} -returnCodes error -result {device M5 has 7 units; it needs an even count of at least 2, one half on each side}

test layout-design-1.2 {a missing device fails} -body {
    rajex::layout::pattern [without $core devices M4]
} -returnCodes error -result {design has no device M4}

test layout-design-1.3 {a missing unit entry fails} -body {
    rajex::layout::pattern [without $core unit nfet]
} -returnCodes error -result {design has no nfet unit (w and l)}

test layout-design-1.4 {a missing unit length fails} -body {
    rajex::layout::pattern [without $core unit pfet l]
} -returnCodes error -result {design has no pfet unit (w and l)}

test layout-design-1.5 {a device without a unit count fails} -body {
    rajex::layout::pattern [without $core devices M2 units]
} -returnCodes error -result {device M2 has no unit count}

test layout-design-1.6 {a zero or negative width fails} -body {
    list [catch {rajex::layout::pattern [changed $core unit nfet w 0]} zero] $zero \
        [catch {rajex::layout::pattern [changed $core unit pfet w -3.075]} negative] $negative
} -result {1 {nfet unit w 0 is below the kit's least w 0.42} 1 {pfet unit w -3.075 is below the kit's least w 0.42}}

test layout-design-1.7 {a garbled width fails} -body {
    rajex::layout::pattern [changed $core unit pfet w 3.0.75]
} -returnCodes error -result {pfet unit w '3.0.75' is not a number}

test layout-design-1.8 {a device of the wrong kind fails} -body {
    rajex::layout::pattern [changed $core devices M1 kind nfet]
} -returnCodes error -result {device M1 must be a pfet}

test layout-design-1.9 {an unknown kit fails} -body {
    rajex::layout::pattern [changed $core kit nokit]
} -returnCodes error -match glob -result {unknown kit 'nokit' *}

test layout-design-1.10 {a kit without a Magic generator here fails} -body {
    rajex::layout::pattern [changed $core kit sg13g2]
} -returnCodes error -result {kit sg13g2 has no Magic device generator here}

# SCRIPT

test layout-script-1.1 {the script places every half and dummy of the pattern where the pattern says} -body {
    set text [rajex::layout::script $core quad_cell.gds]
    set placed {}
    foreach line [lsearch -all -inline -regexp [split $text \n] {^\s*device }] {
        lappend placed [lindex $line 4] [lindex $line 7]
    }
    set planned {}
    foreach entry [rajex::layout::pattern $core] {
        lappend planned [format %.3f [dict get $entry x]] [list w [dict get $core unit [dict get $entry array] w] \
            l [dict get $core unit [dict get $entry array] l] nf [dict get $entry fingers]]
    }
    expr {$placed eq $planned && [llength $placed] == 40}
} -result 1

test layout-script-1.2 {the script labels the six ports in port order} -body {
    set text [rajex::layout::script $core quad_cell.gds]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^\s*pin }] {lrange $line 1 2}
} -result {{vdd 1} {vddb 2} {vss 3} {x 4} {irise 5} {ifall 6}}

test layout-script-1.3 {the script draws both tap rings and writes the given GDS path} -body {
    set text [rajex::layout::script $core {build/sky130/layout/quad_cell.gds}]
    list [expr {[regexp -line {^\s*rect nsc } $text] && [regexp -line {^\s*rect psc } $text]}] \
        [regexp -line {^\s*gds write build/sky130/layout/quad_cell.gds$} $text]
} -result {1 1}

test layout-script-1.4 {exp_cell's script labels its six ports in port order} -body {
    set text [rajex::layout::script $core exp_cell.gds exp_cell]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^\s*pin }] {lrange $line 1 2}
} -result {{vdd 1} {vddb 2} {vss 3} {iin 4} {iout 5} {iref 6}}

test layout-script-1.5 {exp_cell's script places every half and dummy, one nwell and both rings} -body {
    set text [rajex::layout::script $with_m9 exp_cell.gds exp_cell]
    set placed [lmap line [lsearch -all -inline -regexp [split $text \n] {^\s*device }] {lindex $line 1}]
    list [llength $placed] [lsort [lsearch -all -inline -glob $placed M9*]] \
        [llength [regexp -all -line -inline {^\s*rect nwell } $text]] \
        [regexp -line {^\s*rect nsc } $text] [regexp -line {^\s*rect psc } $text] \
        [regexp -line {^proc exp_cell \{\} \{$} $text] [regexp -line {^\s*load exp_cell$} $text]
} -result {32 {M9a M9b} 1 1 1 1 1}

# The checksum was taken from the signed-off generator for one fixed design,
# so any change to quad_cell's drawing shows here
test layout-script-1.6 {quad_cell's script is the signed-off one} -body {
    set design {kit sky130 unit {nfet {w 1.13 l 1.8} pfet {w 5.06 l 1.8}} devices {M1 {kind pfet units 14}
        M2 {kind nfet units 14} M3 {kind pfet units 32} M4 {kind nfet units 32} M5 {kind pfet units 4} M6 {kind nfet units 2}}}
    set text [rajex::layout::script $design quad_cell.gds]
    list [string length $text] [zlib crc32 $text]
} -result {25379 1889682021}

# DRAWING

test layout-draw-1.0 {magic is on the path} -body {
    expr {[auto_execok magic] ne ""}
} -result 1

test layout-draw-1.1 {draw writes the script and a GDS of the core design} -constraints magic -setup {
    set folder [makeDirectory draw]
} -body {
    set gds [rajex::layout::draw $core $folder]
    list [expr {$gds eq [file join [file normalize $folder] quad_cell.gds]}] [file size $gds] \
        [file exists [file join $folder quad_cell.tcl]]
} -cleanup {
    removeDirectory draw
} -match glob -result {1 [1-9]* 1}

# The generator draws gates on a 10 nm grid, so 2.005 um fingers come out
# longer than planned and the row drifts off its box
test layout-draw-1.2 {draw fails in one line when a generated cell differs from the plan} -constraints magic -setup {
    set folder [makeDirectory draw]
} -body {
    set status [catch {rajex::layout::draw [changed $core unit pfet l 2.005] $folder} message]
    list $status [llength [split $message \n]] [string match "magic failed on *: quad_cell layout failed: device * came out at *" $message] \
        [file exists [file join $folder quad_cell.gds]]
} -cleanup {
    removeDirectory draw
} -result {1 1 1 0}

test layout-draw-2.1 {draw writes the script and a GDS of exp_cell} -constraints magic -setup {
    set folder [makeDirectory draw]
} -body {
    set gds [rajex::layout::draw $core $folder exp_cell]
    list [expr {$gds eq [file join [file normalize $folder] exp_cell.gds]}] [file size $gds] \
        [file exists [file join $folder exp_cell.tcl]] [file exists [file join $folder quad_cell.gds]]
} -cleanup {
    removeDirectory draw
} -match glob -result {1 [1-9]* 1 0}

test layout-draw-2.2 {draw of exp_cell with M9 writes a GDS} -constraints magic -setup {
    set folder [makeDirectory draw]
} -body {
    file size [rajex::layout::draw $with_m9 $folder exp_cell]
} -cleanup {
    removeDirectory draw
} -match glob -result {[1-9]*}

test layout-draw-2.3 {draw of exp_cell fails in one line naming exp_cell when a cell differs from the plan} -constraints magic -setup {
    set folder [makeDirectory draw]
} -body {
    set status [catch {rajex::layout::draw [changed $core unit pfet l 2.005] $folder exp_cell} message]
    list $status [llength [split $message \n]] \
        [string match "magic failed on *exp_cell.tcl: exp_cell layout failed: device * came out at *" $message] \
        [file exists [file join $folder exp_cell.gds]]
} -cleanup {
    removeDirectory draw
} -result {1 1 1 0}

test layout-draw-1.3 {draw of an unknown kit fails before magic runs} -setup {
    set folder [makeDirectory draw]
} -body {
    list [catch {rajex::layout::draw [changed $core kit nokit] $folder} message] $message \
        [file exists [file join $folder quad_cell.tcl]]
} -cleanup {
    removeDirectory draw
} -match glob -result {1 {unknown kit 'nokit' *} 0}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[info script] eq $::argv0} {
    exit $failed
}
