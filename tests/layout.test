package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests layout]
configure -tmpdir [file join $root build tests layout]
lappend auto_path [file join $root lib]
package require rajex::design
package require rajex::layout
package require rajex::draw

testConstraint magic [expr {[auto_execok magic] ne ""}]

set core [rajex::design::read [file join $root design sky130 core.tcl]]
set exp [rajex::draw::segmented $core [file join $root design sky130 segments.tcl]]

# Every device form once, as in segment_schematic.test: a linear upper
# segment flowing in, a linear lower one flowing out with a negative
# threshold, and two quadratic ones that turn. Its MO2 has one unit, which
# the layout refuses, so the drawable design gives it two.
set made_up {
    {type linear side upper direction in s1 0.4 i_seg 0.53125 scale 0.571429 units {copy 8 threshold 17 ma 5 out 2}}
    {type linear side lower direction out s1 0.25 i_seg -0.75 scale 0.571429 units {copy 8 threshold 24 mb 4 out 1}}
    {type quadratic side upper direction out s1 0.5 i_seg 1.0 scale 0.571429 units {copy 8 threshold 32 ma 4 mb 4 out 2 turn 4}}
    {type quadratic side lower direction in s1 0.75 i_seg 0.25 scale 0.571429 units {copy 8 threshold 8 ma 4 mb 4 out 3 turn 4}}
}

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

# The core design with a made-up pair and segments
proc segmented {segments} {
    global core
    return [dict merge $core [dict create pair {units 8 diode 8} segments $segments]]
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


# The committed exp_cell with M5's fingers one fifth wider than the pfet unit's
set wide_m5 [changed $exp devices M5 w 6.07]

# Device lines of a script by name: x, bottom, rotation and parameters
proc device_lines {text} {
    set result [dict create]
    foreach line [lsearch -all -inline -regexp [split $text \n] {^\s*device }] {
        dict set result [lindex $line 1] [list [lindex $line 4] [lindex $line 5] [lindex $line 6] [lindex $line 7]]
    }
    return $result
}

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

set with_m9 [changed $exp devices M9 {kind pfet units 2}]
set drawable [segmented [string map {{mb 4 out 1} {mb 4 out 2}} $made_up]]

test layout-exp-1.1 {exp_cell has the mirror, core pfet, segment pfet, rising, segment nfet and core nfet arrays, rows reversed} -body {
    row_names [rajex::layout::pattern $exp exp_cell]
} -result [list \
    A {dummy M11a M7a dummy} B {dummy M7b M11b dummy} \
    C {dummy M8a M1a M5a MSPa MDFa M3a dummy} D {dummy M3b MDFb MSPb M5b M1b M8b dummy} \
    S2A {dummy MF2a MT2a MA2a MO2a dummy} S2B {dummy MO2b MA2b MT2b MF2b dummy} \
    S1A {dummy MF1a MT1a MA1a MO1a dummy} S1B {dummy MO1b MA1b MT1b MF1b dummy} \
    RA {dummy MDRa MR1a MR2a dummy} RB {dummy MR2b MR1b MDRb dummy} \
    SA {dummy MB2a dummy} SB {dummy MB2b dummy} \
    E {dummy M4a M2a MSNa M6a dummy} F {dummy M6b MSNb M2b M4b dummy}]

test layout-exp-1.2 {M9 joins the pfet array between MDF and M3 when the design gives it units} -body {
    set rows [row_names [rajex::layout::pattern $with_m9 exp_cell]]
    list [dict get $rows C] [dict get $rows D]
} -result {{dummy M8a M1a M5a MSPa MDFa M9a M3a dummy} {dummy M3b M9b MDFb MSPb M5b M1b M8b dummy}}

test layout-exp-1.3 {M9 of no units is left out} -body {
    set placements [rajex::layout::pattern [changed $exp devices M9 {kind pfet units 0}] exp_cell]
    lsearch -all -inline [lmap entry $placements {dict get $entry device}] M9
} -result {}

test layout-exp-1.4 {the halves of each exp_cell device hold its units, one finger apart only for an odd count} -body {
    set result {}
    foreach design [list $exp $with_m9 $drawable] {
        set placements [rajex::layout::pattern $design exp_cell]
        dict for {device values} [rajex::netlist::devices $design exp_cell] {
            set halves [dict create]
            foreach entry $placements {
                if {[dict get $entry device] eq $device} {
                    dict lappend halves [dict get $entry half] [dict get $entry fingers]
                }
            }
            set units [dict get $values units]
            if {[lsort [dict keys $halves]] ne {a b} || [dict get $halves a] + [dict get $halves b] != $units
                    || abs([dict get $halves a] - [dict get $halves b]) != $units % 2} {
                lappend result $device
            }
        }
    }
    set result
} -result {}

test layout-exp-1.5 {the checker finds nothing wrong with exp_cell, with and without M9} -body {
    lmap design [list $exp $with_m9] {
        rajex::layout::pattern_errors [rajex::layout::pattern $design exp_cell] [rajex::layout::pitches $design exp_cell]
    }
} -result {{} {}}

test layout-exp-1.6 {each exp_cell device's centroid lies within one finger pitch of its array's centre} -body {
    set result {}
    foreach design [list $exp $with_m9] {
        set placements [rajex::layout::pattern $design exp_cell]
        set pitches [rajex::layout::pitches $design exp_cell]
        foreach device [dict keys [rajex::netlist::devices $design exp_cell]] {
            lassign [centroid $placements $device] x y cx cy array
            set pitch [dict get $pitches $array]
            if {abs($x - $cx) > $pitch || abs($y - $cy) > $pitch} {
                lappend result $device
            }
        }
    }
    set result
} -result {}

test layout-exp-1.7 {every array has the pitch of its devices' length, the rising array twice the unit pitch} -body {
    list [dict map {array pitch} [rajex::layout::pitches $exp exp_cell] {format %.3f $pitch}] \
        [dict map {array pitch} [rajex::layout::pitches [changed $exp unit nfet l 1.2] exp_cell] {format %.3f $pitch}]
} -result {{mirror 2.090 pfet 2.090 segment2 2.090 segment1 2.090 rising 4.180 segments 2.090 nfet 2.090}\
 {mirror 2.090 pfet 2.090 segment2 2.090 segment1 2.090 rising 4.180 segments 1.490 nfet 1.490}}

test layout-exp-1.8 {the n ring holds every pfet array with a bar between neighbours, and the p ring holds all arrays} -body {
    set plan [rajex::layout::floorplan $exp exp_cell]
    set rows [dict get $plan rows]
    set arrays [dict get [rajex::layout::layout_of exp_cell $exp] arrays]
    set result {}
    foreach kind {pfet nfet} ring {n p} {
        set stack [lmap {array info} $arrays {expr {[dict get $info kind] eq $kind ? $array : [continue]}}]
        set between {}
        foreach upper [lrange $stack 0 end-1] lower [lrange $stack 1 end] {
            set floor [dict get $rows [lindex [dict get $arrays $lower rows] 0] pad]
            set ceiling [dict get $rows [lindex [dict get $arrays $upper rows] 1] bottom]
            lappend between [llength [lmap bar [dict get $plan rings $ring bars] {
                expr {$bar > $floor && $bar < $ceiling ? $bar : [continue]}
            }]]
        }
        lappend result $ring [llength [dict get $plan rings $ring bars]] $between
    }
    set n [dict get $plan rings n]
    set p [dict get $plan rings p]
    lappend result [expr {[dict get $n bottom] < [dict get $rows S1B bottom] && [dict get $n top] > [dict get $rows A pad]
        && [dict get $p bottom] < [dict get $rows F bottom] && [dict get $p top] > [dict get $n top]
        && [dict get $p left] < [dict get $n left] && [dict get $p right] > [dict get $n right]}]
} -result {n 3 {1 1 1} p 3 {1 1} 1}

test layout-exp-1.9 {the iin line stops below the mirror array} -body {
    set plan [rajex::layout::floorplan $exp exp_cell]
    lassign [dict get $plan ends iin] bottom top
    set iin [lmap track [dict get $plan tracks] {expr {[dict get $track net] eq "iin" ? [dict get $track y] : [continue]}}]
    list [expr {$top < [dict get $plan rows B bottom]}] \
        [expr {$bottom < [tcl::mathfunc::min {*}$iin] && $top > [tcl::mathfunc::max {*}$iin]}] \
        [lsort -unique [lmap track [dict get $plan tracks] {
            expr {[dict get $track net] eq "iin" ? [dict get $track array] : [continue]}
        }]]
} -result {1 1 {nfet pfet}}

test layout-exp-1.10 {quad_cell's lines run the cell's full height} -body {
    set plan [rajex::layout::floorplan $core]
    lsort -unique [dict values [dict get $plan ends]]
} -result [list [list 0 [dict get [rajex::layout::floorplan $core] height]]]

test layout-exp-1.11 {no line of either cell, nor of the made-up segments, lies on a stub column} -body {
    set result {}
    foreach {cell design} [list quad_cell $core exp_cell $exp exp_cell $drawable] {
        set text [rajex::layout::script $design $cell.gds $cell]
        set columns {}
        foreach line [lsearch -all -inline -regexp [split $text \n] {^\s*rect via1 }] {
            lappend columns [expr {([lindex $line 2] + [lindex $line 4]) / 2.0}]
        }
        set pitch [rajex::layout::pitch $design pfet]
        dict for {net x} [dict get [rajex::layout::floorplan $design $cell] lines] {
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
    set plan [rajex::layout::floorplan $exp exp_cell]
    set iref [lmap track [dict get $plan tracks] {expr {[dict get $track net] eq "iref" ? [dict get $track y] : [continue]}}]
    lassign [dict get $plan ends iref] bottom top
    list [llength $iref] [format %.3f [expr {[lindex $iref 0] - $bottom}]] [format %.3f [expr {$top - $bottom}]]
} -result {1 0.170 0.600}

test layout-exp-1.13 {the n ring holds every pfet array, whichever is the widest} -body {
    set result {}
    set wide [string map {{threshold 37} {threshold 301}} [dict get $exp segments]]
    foreach design [list [changed $exp devices M11 units 2] [changed $exp devices M11 units 200] [changed $exp segments $wide]] {
        set plan [rajex::layout::floorplan $design exp_cell]
        set kinds [dict map {array info} [dict get [rajex::layout::layout_of exp_cell $design] arrays] {dict get $info kind}]
        set spans [dict create]
        foreach entry [dict get $plan placements] {
            if {[dict get $kinds [dict get $entry array]] eq "pfet"} {
                dict lappend spans [dict get $entry array] [dict get $entry x] [expr {[dict get $entry x] + [dict get $entry width]}]
            }
        }
        set widest [lindex [lsort -real -decreasing -index 1 [lmap {array xs} $spans {
            list $array [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        }]] 0 0]
        set xs [concat {*}[dict values $spans]]
        lappend result $widest [expr {[dict get $plan rings n left] < [tcl::mathfunc::min {*}$xs]
            && [dict get $plan rings n right] > [tcl::mathfunc::max {*}$xs]}]
    }
    set result
} -result {pfet 1 mirror 1 segment2 1}

test layout-exp-1.14 {an odd count's extra finger goes to half a for an array's first odd device and to half b for its second} -body {
    set devices [rajex::layout::devices $exp exp_cell]
    lmap device {MT1 MA1 MT2} {list $device [dict get $devices $device fingers]}
} -result {{MT1 {a 9 b 8}} {MA1 {a 2 b 3}} {MT2 {a 19 b 18}}}

test layout-exp-1.15 {a third odd device of an array takes its extra finger in half a again} -body {
    set design [segmented {{type linear side upper direction in s1 0.4 i_seg 0.5 scale 0.5 units {copy 8 threshold 17 ma 5 out 3}}}]
    set devices [rajex::layout::devices $design exp_cell]
    lmap device [dict get [rajex::layout::layout_of exp_cell $design] arrays segment1 devices] {
        list $device [dict get $devices $device fingers]
    }
} -result {{MT1 {a 9 b 8}} {MA1 {a 2 b 3}} {MO1 {a 2 b 1}} {MF1 {a 4 b 4}}}

test layout-exp-1.16 {the segment arrays lie in order, segment2 down to segment1 above rising above segments above nfet} -body {
    set plan [rajex::layout::floorplan $exp exp_cell]
    set order {}
    foreach item [lsort -real -decreasing -index 1 [lmap {row info} [dict get $plan rows] {
        list [dict get $info array] [dict get $info y]
    }]] {
        if {[lindex $order end] ne [lindex $item 0]} {
            lappend order [lindex $item 0]
        }
    }
    list [dict keys [rajex::layout::pitches $exp exp_cell]] $order
} -result [lrepeat 2 {mirror pfet segment2 segment1 rising segments nfet}]

test layout-exp-1.17 {each segment's pfets fill an array of their own, its MR the rising array and its other nfets the segments array, last segment first, odd counts inside} -body {
    dict map {array info} [dict get [rajex::layout::layout_of exp_cell $drawable] arrays] {
        list [dict get $info kind] [dict get $info rows] [dict get $info devices]
    }
} -result {mirror {pfet {A B} {M11 M7}} pfet {pfet {C D} {M8 M1 M5 MSP MDF M9 M3}}\
 segment4 {pfet {S4A S4B} {MT4 MF4 MA4 MD4 ME4}} segment3 {pfet {S3A S3B} {MT3 MF3 MA3 MO3}}\
 segment2 {pfet {S2A S2B} MF2} segment1 {pfet {S1A S1B} {MF1 MT1 MA1 MO1}}\
 rising {nfet {RA RB} {MDR MR4 MR1 MR3 MR2}} segments {nfet {SA SB} {MB4 MD3 ME3 MO4 MB3 MT2 MO2 MB2}}\
 nfet {nfet {E F} {M4 M2 MSN M6}}}

test layout-exp-1.18 {segment 1's nfets sit mid-row in the rising and segments arrays, with a device on either side} -body {
    set found 0
    set result {}
    foreach design [list $exp $drawable] {
        set rows [row_names [rajex::layout::pattern $design exp_cell]]
        foreach row {RA RB SA SB} {
            if {![dict exists $rows $row]} {
                continue
            }
            set names [dict get $rows $row]
            foreach index [lsearch -all -regexp $names {^M[A-Z]1[ab]$}] {
                incr found
                if {"dummy" in [list [lindex $names $index-1] [lindex $names $index+1]]} {
                    lappend result [lindex $names $index]
                }
            }
        }
    }
    list $found $result
} -result {4 {}}

test layout-exp-1.19 {a turned segment adds its t line before vss and puts MD and ME in an array of their kind} -body {
    set plan [rajex::layout::floorplan $drawable exp_cell]
    set arrays {}
    foreach entry [dict get $plan placements] {
        if {[regexp {^M[DE][0-9]+$} [dict get $entry device]] && [dict get $entry half] eq "a"} {
            lappend arrays [dict get $entry device] [dict get $entry array]
        }
    }
    list [dict keys [dict get [rajex::layout::floorplan $exp exp_cell] lines]] [dict keys [dict get $plan lines]] \
        [lsort -stride 2 $arrays]
} -result {{vdd vddb iref iout iin bias fall sr sf z1 z2 vss} {vdd vddb iref iout iin bias fall sr sf t3 t4 z1 z2 z3 z4 vss}\
 {MD3 segments MD4 segment4 ME3 segments ME4 segment4}}

test layout-exp-1.20 {each z line runs only between its own tracks, from the rising and segments arrays up to its segment's pfets} -body {
    set result {}
    foreach design [list $exp $drawable] {
        set plan [rajex::layout::floorplan $design exp_cell]
        dict for {net ends} [dict get $plan ends] {
            if {![string match z* $net]} {
                continue
            }
            set levels {}
            set arrays {}
            foreach track [dict get $plan tracks] {
                if {[dict get $track net] eq $net} {
                    lappend levels [dict get $track y]
                    lappend arrays [dict get $track array]
                }
            }
            lassign $ends bottom top
            lappend result $net [lsort -unique $arrays] [format %.3f [expr {[tcl::mathfunc::min {*}$levels] - $bottom}]] \
                [format %.3f [expr {$top - [tcl::mathfunc::max {*}$levels]}]]
        }
    }
    set result
} -result {z1 {rising segment1} 0.170 0.170 z2 {rising segment2 segments} 0.170 0.170\
 z1 {rising segment1} 0.170 0.170 z2 {rising segment2 segments} 0.170 0.170 z3 {rising segment3 segments} 0.170 0.170\
 z4 {rising segment4 segments} 0.170 0.170}

test layout-exp-1.21 {the checker finds nothing wrong with the made-up segments of every form, MO4 of 3 units included} -body {
    rajex::layout::pattern_errors [rajex::layout::pattern $drawable exp_cell] [rajex::layout::pitches $drawable exp_cell]
} -result {}

test layout-exp-1.22 {a core device of its own finger width keeps its fingers and reports its width} -body {
    set devices [rajex::layout::devices $wide_m5 exp_cell]
    lmap name {M5 M1 MSP} {list $name [dict get $devices $name w] [dict get $devices $name fingers]}
} -result {{M5 6.07 {a 2 b 2}} {M1 5.06 {a 7 b 7}} {MSP 5.06 {a 4 b 4}}}

test layout-exp-1.23 {the rising array holds MDR at the row ends and MR1 mid-row, at twice the unit pitch} -body {
    set result {}
    foreach design [list $exp $drawable] {
        set rows [row_names [rajex::layout::pattern $design exp_cell]]
        set upper [lrange [dict get $rows RA] 1 end-1]
        set lower [lrange [dict get $rows RB] 1 end-1]
        lappend result [lindex $upper 0] [lindex $lower end] [llength $upper] [lsearch $upper MR1a] [lsearch $lower MR1b]
    }
    set pitch [dict get [rajex::layout::pitches $exp exp_cell] rising]
    lappend result [format %.3f $pitch] [format %.3f [expr {$pitch / [rajex::layout::pitch $exp nfet]}]]
} -result {MDRa MDRb 3 1 1 MDRa MDRb 5 2 2 4.180 2.000}

test layout-exp-1.24 {array_length fails on an array that mixes lengths and gives the unit's for one with no placed device} -body {
    set devices [rajex::layout::devices $exp exp_cell]
    set layout [dict create arrays {
        mixed {kind nfet rows {SA SB} devices {MDR MB2}}
        empty {kind nfet rows {SA SB} devices {M9 MX}}
    }]
    set status [catch {rajex::layout::array_length $exp $devices $layout mixed} message]
    list $status [llength [split $message \n]] $message \
        [rajex::layout::array_length $exp $devices $layout empty] \
        [rajex::layout::array_length [changed $exp unit nfet l 1.2] $devices $layout empty]
} -result {1 1 {array mixed mixes channel lengths 1.8, 3.89} 1.8 1.2}

test layout-exp-1.25 {without length_rise the rising array has the unit pitch, whatever the unit's length} -body {
    set result {}
    foreach design [list [without $exp pair length_rise] [changed [without $exp pair length_rise] unit nfet l 1.2]] {
        set pitches [rajex::layout::pitches $design exp_cell]
        lappend result [format %.3f [dict get $pitches rising]] [format %.3f [rajex::layout::pitch $design nfet]] \
            [dict get [rajex::layout::devices $design exp_cell] MDR l]
    }
    set result
} -result {2.090 2.090 1.8 1.490 1.490 1.2}

test layout-exp-1.26 {every stub column of the rising array lies a quarter unit pitch off every line} -body {
    set result {}
    foreach design [list $exp $drawable] {
        set plan [rajex::layout::floorplan $design exp_cell]
        set text [rajex::layout::script $design exp_cell.gds exp_cell]
        set bars [dict get $plan rings p bars]
        set floor [tcl::mathfunc::max {*}[lmap bar $bars {expr {$bar < [dict get $plan rows RB bottom] ? $bar : [continue]}}]]
        set ceiling [tcl::mathfunc::min {*}[lmap bar $bars {expr {$bar > [dict get $plan rows RA pad] ? $bar : [continue]}}]]
        set xs {}
        foreach entry [dict get $plan placements] {
            if {[dict get $entry array] eq "rising"} {
                lappend xs [dict get $entry x] [expr {[dict get $entry x] + [dict get $entry width]}]
            }
        }
        set columns {}
        foreach line [lsearch -all -inline -regexp [split $text \n] {^\s*rect via1 }] {
            set x [expr {([lindex $line 2] + [lindex $line 4]) / 2.0}]
            set y [expr {([lindex $line 3] + [lindex $line 5]) / 2.0}]
            if {$y > $floor && $y < $ceiling && $x > [tcl::mathfunc::min {*}$xs] && $x < [tcl::mathfunc::max {*}$xs]} {
                lappend columns $x
            }
        }
        set columns [lsort -unique -real $columns]
        set half [expr {[rajex::layout::pitch $design pfet] / 2.0}]
        set off {}
        dict for {net x} [dict get $plan lines] {
            foreach column $columns {
                set steps [expr {($column - $x) / $half}]
                if {abs(abs($steps - floor($steps)) - 0.5) > 0.01 / $half} {
                    lappend off "$net $column"
                }
            }
        }
        lappend result [expr {[llength $columns] > 0}] $off
    }
    set result
} -result {1 {} 1 {}}

# The segment generator keeps length_rise at 3.89 um, where the rising pitch
# is twice the unit's. The netlist takes other lengths too, and most of them
# put the rising array's stubs under the lines.
test layout-exp-1.27 {a rising length whose stubs would fall on the lines is refused in one line} -body {
    set status [catch {rajex::layout::script [changed $exp pair length_rise 2.3] exp_cell.gds exp_cell} message]
    list $status [llength [split $message \n]]
} -result {1 1}

test layout-exp-1.28 {the segments array is left out when every segment nfet is an MR} -body {
    set design [segmented {{type linear side upper direction in s1 0.4 i_seg 0.5 scale 0.5 units {copy 8 threshold 17 ma 5 out 2}}}]
    list [dict keys [dict get [rajex::layout::layout_of exp_cell $design] arrays]] \
        [dict keys [rajex::layout::pitches $design exp_cell]]
} -result [lrepeat 2 {mirror pfet segment1 rising nfet}]

test layout-exp-2.1 {an exp design without the mirror fails} -body {
    rajex::layout::pattern [without $exp devices M11] exp_cell
} -returnCodes error -result {design has no device M11}

test layout-exp-2.2 {an odd M9 unit count fails} -body {
    rajex::layout::pattern [changed $exp devices M9 {kind pfet units 3}] exp_cell
} -returnCodes error -result {device M9 has 3 units; it needs an even count of at least 2, one half on each side}

test layout-exp-2.3 {an unknown cell fails} -body {
    rajex::layout::pattern $core nocell
} -returnCodes error -result {no layout for cell 'nocell'; the cells are quad_cell, exp_cell}

test layout-exp-2.4 {a device left out of the arrays, or placed twice, fails} -setup {
    set saved $rajex::layout::cells
} -body {
    dict set rajex::layout::cells exp_cell arrays mirror devices {M11}
    set left [catch {rajex::layout::pattern $exp exp_cell} leftmessage]
    dict set rajex::layout::cells exp_cell arrays mirror devices {M11 M7 M7}
    set twice [catch {rajex::layout::pattern $exp exp_cell} twicemessage]
    list $left $leftmessage $twice $twicemessage
} -cleanup {
    set rajex::layout::cells $saved
} -result {1 {device M7 of exp_cell needs exactly one place in the arrays} 1 {device M7 of exp_cell needs exactly one place in the arrays}}

test layout-exp-2.5 {a line of a net with no track fails} -setup {
    set saved $rajex::layout::cells
} -body {
    dict set rajex::layout::cells exp_cell line_order {vdd vddb iref iout iin bias fall sr sf vss nowhere}
    rajex::layout::floorplan $exp exp_cell
} -cleanup {
    set rajex::layout::cells $saved
} -returnCodes error -result {net nowhere of exp_cell has a line but no track}

test layout-exp-2.6 {a device of one unit fails in one line} -body {
    set status [catch {rajex::layout::pattern [segmented $made_up] exp_cell} message]
    list $status [llength [split $message \n]] $message
} -result {1 1 {device MO2 of exp_cell has 1 unit; it needs at least 2, one in each half}}

test layout-exp-2.7 {exp_cell of a design without segments fails} -body {
    rajex::layout::pattern $core exp_cell
} -returnCodes error -result {design has no pair; exp_cell takes the segments file}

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

test layout-check-1.7 {halves two fingers apart are caught, whichever is larger} -body {
    set placements [good_array]
    set first [lreplace $placements 1 1 [cell M3 a A 2 10 4]]
    set second [lreplace $placements 8 8 [cell M3 b B 7 5 4]]
    list [lsearch -inline -all [rajex::layout::pattern_errors $first $unit_pitch] *apart*] \
        [lsearch -inline -all [rajex::layout::pattern_errors $second $unit_pitch] *apart*]
} -result {{{device M3 has halves of 4 and 6 fingers, more than one apart}} {{device M3 has halves of 6 and 4 fingers, more than one apart}}}

test layout-check-1.8 {a row without a dummy at its left or its right end is caught} -body {
    set placements [good_array]
    list [rajex::layout::pattern_errors [lreplace $placements 0 0] $unit_pitch] \
        [rajex::layout::pattern_errors [lreplace $placements 9 9] $unit_pitch]
} -result {{{row A has no dummy at its left end}} {{row B has no dummy at its right end}}}

test layout-check-1.9 {a device with a missing half is caught} -body {
    rajex::layout::pattern_errors [lreplace [good_array] 2 2] $unit_pitch
} -result {{device M1 does not have exactly one half a and one half b}}

test layout-check-1.10 {halves one finger apart pass, whichever is larger} -body {
    set placements [good_array]
    list [rajex::layout::pattern_errors [lreplace $placements 1 1 [cell M3 a A 2 10 5]] $unit_pitch] \
        [rajex::layout::pattern_errors [lreplace $placements 8 8 [cell M3 b B 7 5 5]] $unit_pitch]
} -result {{} {}}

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
    set text [rajex::layout::script $exp exp_cell.gds exp_cell]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^\s*pin }] {lrange $line 1 2}
} -result {{vdd 1} {vddb 2} {vss 3} {iin 4} {iout 5} {iref 6}}

test layout-script-1.5 {exp_cell's script places every half and dummy, one nwell and both rings} -body {
    set text [rajex::layout::script $with_m9 exp_cell.gds exp_cell]
    set placed [lmap line [lsearch -all -inline -regexp [split $text \n] {^\s*device }] {lindex $line 1}]
    list [llength $placed] [lsort [lsearch -all -inline -glob $placed M9*]] \
        [llength [regexp -all -line -inline {^\s*rect nwell } $text]] \
        [regexp -line {^\s*rect nsc } $text] [regexp -line {^\s*rect psc } $text] \
        [regexp -line {^proc exp_cell \{\} \{$} $text] [regexp -line {^\s*load exp_cell$} $text]
} -result {78 {M9a M9b} 1 1 1 1 1}

# The checksum was taken from a generator whose quad_cell passed DRC and LVS,
# for one fixed design, so any change to quad_cell's drawing shows here. It
# last changed when the pins took their class and use and the script began
# to write the LEF, with the GDS's shapes unchanged.
test layout-script-1.6 {quad_cell's script is the signed-off one} -body {
    set design {kit sky130 unit {nfet {w 1.13 l 1.8} pfet {w 5.06 l 1.8}} devices {M1 {kind pfet units 14}
        M2 {kind nfet units 14} M3 {kind pfet units 32} M4 {kind nfet units 32} M5 {kind pfet units 4} M6 {kind nfet units 2}}}
    set text [rajex::layout::script $design quad_cell.gds]
    list [string length $text] [zlib crc32 $text]
} -result {26279 1570877375}

test layout-script-1.7 {a wider M5 reaches its extra 1.010 um further down in row C and keeps row D's bottom} -body {
    set lines [device_lines [rajex::layout::script $wide_m5 exp_cell.gds exp_cell]]
    set result {}
    foreach row {C D} half {a b} {
        set others [lsort -unique [lmap {name line} $lines {
            expr {[regexp "^(dummy$row\\d+|(M8|M1|MSP|MDF|M3)$half)\$" $name] ? [lindex $line 1] : [continue]}
        }]]
        lassign [dict get $lines M5$half] x bottom rotated parameters
        lappend result $row $rotated $parameters [llength $others] [format %.3f [expr {[lindex $others 0] - $bottom}]]
    }
    set result
} -result {C 0 {w 6.07 l 1.8 nf 2} 1 1.010 D 1 {w 6.07 l 1.8 nf 2} 1 0.000}

test layout-script-1.8 {a wider M5 changes no other device line and no place of its own} -body {
    set unit [device_lines [rajex::layout::script $exp exp_cell.gds exp_cell]]
    set wide [device_lines [rajex::layout::script $wide_m5 exp_cell.gds exp_cell]]
    set changed [lmap name [dict keys $unit] {expr {[dict get $unit $name] eq [dict get $wide $name] ? [continue] : $name}}]
    list [expr {[dict keys $unit] eq [dict keys $wide]}] $changed \
        [lmap name $changed {expr {[lindex [dict get $wide $name] 0] eq [lindex [dict get $unit $name] 0]}}]
} -result {1 {M5a M5b} {1 1}}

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
    set gds [rajex::layout::draw $exp $folder exp_cell]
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
    set status [catch {rajex::layout::draw [changed [changed $exp unit pfet l 2.005] pair length_rise 4.3] $folder exp_cell} message]
    list $status [llength [split $message \n]] \
        [string match "magic failed on *exp_cell.tcl: exp_cell layout failed: device * came out at *" $message] \
        [file exists [file join $folder exp_cell.gds]]
} -cleanup {
    removeDirectory draw
} -result {1 1 1 0}

test layout-draw-2.4 {draw refuses in one line a layout that the pattern checker faults, before magic runs} -setup {
    set folder [makeDirectory draw]
} -body {
    set status [catch {rajex::layout::draw $drawable $folder exp_cell} message]
    list $status [llength [split $message \n]] $message [file exists [file join $folder exp_cell.tcl]]
} -cleanup {
    removeDirectory draw
} -result {1 1 {exp_cell is not drawn: device MO4 has its centroid 3.826 um off in x and 0.905 um off in y from the centre of array segments} 0}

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
