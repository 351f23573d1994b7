package provide rajex::layout 0.1
package require rajex::kit
package require rajex::netlist
package require rajex::schematic

namespace eval rajex::layout {
    namespace export pattern pattern_errors pitch pitches floorplan script draw

    # CELLS
    variable rails {pfet vdd nfet vss}
    variable taps {pfet n nfet p}  ;# ring that ties each kind's body
    variable uses {vdd power vddb power vss ground}  ;# port use, signal for the rest
    variable classes {in input out output inout inout}  ;# Magic port class of a symbol direction

    # Arrays are listed from the top of the cell down, every pfet array above
    # every nfet array. The second row of an array holds the first row's
    # devices in reverse order, rotated by 180 degrees. A device that the
    # design leaves out is skipped. Lines run the cell's full height, or only
    # between their own tracks. exp_cell keeps M1 and M5 mid-row and the
    # mirror array above the iin line's end, so iin has little metal. Its
    # segments are added from the design (with_segments), the first
    # segment's arrays next to the well edge, so that each z node stays
    # short. Its rails have straps and a metal4 plane (straps: rail and the
    # ring whose width they span).
    variable cells {
        quad_cell {
            arrays {
                pfet {kind pfet rows {A B} devices {M3 M1 M5}}
                nfet {kind nfet rows {C D} devices {M4 M2 M6}}
            }
            net_order  {vdd vddb vss x bias irise ifall}
            line_order {vdd vddb irise x bias ifall vss}
            lines      full
        }
        exp_cell {
            arrays {
                mirror {kind pfet rows {A B} devices {M11 M7}}
                pfet   {kind pfet rows {C D} devices {M8 M1 M5 MSP MDF M9 M3}}
                nfet   {kind nfet rows {E F} devices {M4 M2 MSN M6}}
            }
            net_order  {vdd vddb vss iin bias iout fall iref sr sf}
            line_order {vdd vddb iref iout iin bias fall sr sf vss}
            lines      own
            segments   {after pfet before nfet}
            straps     {vdd n vss p}
        }
    }

    # GENERATORS
    # Offsets of the kit's Magic MOS generator with guard 0, topc 1 and botc 0
    variable generators [dict create]
    dict set generators sky130 library       sky130
    dict set generators sky130 finger_extra  0.29   ;# finger pitch less gate length
    dict set generators sky130 diff_end      0.29   ;# diffusion past an outer gate
    dict set generators sky130 contact_inset 0.145  ;# diffusion end to the outer contact centre
    dict set generators sky130 poly_end      0.13   ;# gate poly past the diffusion
    dict set generators sky130 pad_reach     0.165  ;# poly past the gate contact centre
    dict set generators sky130 pfet well     0.18   ;# nwell past the device
    dict set generators sky130 pfet pad      0.32   ;# diffusion to gate contact centre
    dict set generators sky130 nfet well     0
    dict set generators sky130 nfet pad      0.275

    # ROUTING RULES
    variable rules [dict create]
    dict set rules grid           0.005
    dict set rules stub_width     0.26   ;# metal1 stub, one via1 wide
    dict set rules via1           0.26
    dict set rules via2           0.28
    dict set rules via_overhang   0.03   ;# metal1 past the via1 at a stub end
    dict set rules track_width    0.32   ;# metal2
    dict set rules track_pitch    0.6
    dict set rules track_overhang 0.2    ;# metal2 past the outer via of a track
    dict set rules line_width     0.4    ;# metal3
    dict set rules pad_to_track   0.6    ;# gate contact centre to the nearest gate track
    dict set rules diff_to_track  0.6    ;# diffusion edge to the nearest channel track
    dict set rules ring_to_track  0.8    ;# ring centre to the nearest track
    dict set rules ring_to_cell   0.7    ;# ring centre to the side of a device cell
    dict set rules ring_gap       1.2    ;# n ring to p ring, centre to centre
    dict set rules cell_margin    0.3    ;# cell edge to the outer ring centre, clear of the tap implant
    dict set rules tap_width      0.29   ;# ring diffusion
    dict set rules tap_li         0.17
    dict set rules tap_metal      0.32
    dict set rules tap_implant    0.125  ;# implant past the tap diffusion in the GDS
    dict set rules cut_width      0.17   ;# licon and mcon
    dict set rules cut_setback    0.4    ;# ring contacts stop short of a band end
    dict set rules well_margin    0.25   ;# nwell past the n ring diffusion
    dict set rules device_gap     0.3    ;# least diffusion gap between neighbour devices
    dict set rules line_overhang  0.03   ;# metal3 past the outer via2 of a line
    dict set rules line_least     0.6    ;# shortest line, for the metal3 area rule
    dict set rules pin_length     0.4    ;# pin label at the top of a line
    dict set rules tolerance      0.011  ;# generated cell against its planned box
    dict set rules strap_spacing  8.0    ;# rail straps across an array, centre to centre
    dict set rules strap_clear    2      ;# line pitches between the lines and the nearest strap
    dict set rules via3           0.32
    dict set rules plane_margin   1.0    ;# metal4 plane past the outer rail tracks
}

# DESIGN CHECKS

# The layout entry of a cell for a design, with the nets of every device
proc rajex::layout::layout_of {cell design} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no layout for cell '$cell'; the cells are [join [dict keys $cells] {, }]"
    }
    set entry [dict get $cells $cell]
    set terminals [rajex::netlist::terminals $cell $design]
    dict set entry terminals $terminals
    if {[dict exists $entry segments]} {
        set entry [with_segments $entry [llength [dict get $design segments]]]
    }
    return $entry
}

# A segmented cell's entry with an array of pfets for each segment, last
# segment first, after the array the table names, then before the one it
# names an array of the rising side's nfets (MDR and every MR, which may have
# a channel of their own) and one of every segment's other nfets. The rising
# array holds MDR at the row ends and the first segment's copy mid-row, the
# other nfet array the first segment's nfets mid-row, and every array keeps
# its odd counts near the middle, where the extra finger of a half moves the
# centroid least. Each segment adds its nodes (z, and t
# where it turns) to the track and line orders.
proc rajex::layout::with_segments {entry count} {
    set terminals [dict get $entry terminals]
    set pfet_after [dict get $entry segments after]
    set nfet_before [dict get $entry segments before]
    set nodes {}
    set pfet_arrays [dict create]
    set outer {}
    set middle {}
    set rise_outer {}
    set rise_middle {}
    for {set i $count} {$i >= 1} {incr i -1} {
        set own {}
        set nfets {}
        foreach role {MT MF MA MO MD ME MR MB} {
            set name $role$i
            if {![dict exists $terminals $name]} {
                continue
            }
            if {[dict get $terminals $name kind] eq "pfet"} {
                lappend own $name
            } else {
                lappend nfets $name
            }
        }
        if {[llength $own]} {
            dict set pfet_arrays segment$i [dict create kind pfet rows [list S${i}A S${i}B] \
                devices [odd_inside $terminals {} $own {}]]
        }
        set rising [lsearch -all -inline -exact $nfets MR$i]
        set nfets [lsearch -all -inline -exact -not $nfets MR$i]
        if {$i == 1} {
            set middle $nfets
            set rise_middle $rising
        } else {
            lappend outer {*}$nfets
            lappend rise_outer {*}$rising
        }
        lappend nodes z$i
        if {[dict exists $terminals MD$i]} {
            lappend nodes t$i
        }
    }
    set half [expr {[llength $rise_outer] / 2}]
    set rise_devices [list MDR {*}[odd_inside $terminals [lrange $rise_outer 0 $half-1] $rise_middle \
        [lrange $rise_outer $half end]]]
    set half [expr {[llength $outer] / 2}]
    set nfet_devices [odd_inside $terminals [lrange $outer 0 $half-1] $middle [lrange $outer $half end]]

    set arrays [dict create]
    dict for {array info} [dict get $entry arrays] {
        if {$array eq $nfet_before} {
            dict set arrays rising [dict create kind nfet rows {RA RB} devices $rise_devices]
            if {[llength $nfet_devices]} {
                dict set arrays segments [dict create kind nfet rows {SA SB} devices $nfet_devices]
            }
        }
        dict set arrays $array $info
        if {$array eq $pfet_after} {
            set arrays [dict merge $arrays $pfet_arrays]
        }
    }
    dict set entry arrays $arrays
    set nodes [lsort -dictionary $nodes]
    dict set entry net_order [concat [dict get $entry net_order] $nodes]
    set lines [dict get $entry line_order]
    dict set entry line_order [linsert $lines end-1 {*}$nodes]
    return $entry
}

# Devices before, in and after the middle of a row, with the odd counts of
# the outer groups moved next to the middle and those of the middle group
# to its centre
proc rajex::layout::odd_inside {terminals before middle after} {
    set centre_even [by_parity $terminals $middle 0]
    set split [expr {[llength $centre_even] / 2}]
    concat [by_parity $terminals $before 0] [by_parity $terminals $before 1] \
        [lrange $centre_even 0 $split-1] [by_parity $terminals $middle 1] [lrange $centre_even $split end] \
        [by_parity $terminals $after 1] [by_parity $terminals $after 0]
}

# The devices of names whose unit count is odd (1) or even (0), in order
proc rajex::layout::by_parity {terminals names odd} {
    lmap name $names {expr {[dict get $terminals $name units] % 2 == $odd ? $name : [continue]}}
}

# Fingers of each half, unit geometry and nets of every device, or a
# one-line error. A device of an odd count has one finger more in one half:
# in half a for the first, third and every other odd device of its array, in
# half b for the rest, so that the two rows stay about equally long.
proc rajex::layout::devices {design {cell quad_cell}} {
    variable generators
    set layout [layout_of $cell $design]
    set arrays [dict get $layout arrays]
    set netlist [rajex::netlist::devices $design $cell]
    set kit [dict get $design kit]
    if {![dict exists $generators $kit]} {
        error "kit $kit has no Magic device generator here"
    }
    set placed {}
    set extra [dict create]
    dict for {array info} $arrays {
        set odd 0
        foreach name [dict get $info devices] {
            lappend placed $name
            if {[dict exists $netlist $name] && [dict get $netlist $name units] % 2} {
                dict set extra $name [expr {$odd % 2 ? "b" : "a"}]
                incr odd
            }
        }
    }
    set result [dict create]
    dict for {name device} $netlist {
        if {[llength [lsearch -all -exact $placed $name]] != 1} {
            error "device $name of $cell needs exactly one place in the arrays"
        }
        set units [dict get $device units]
        if {$units < 2} {
            error "device $name of $cell has $units unit; it needs at least 2, one in each half"
        }
        set half [expr {$units / 2}]
        set fingers [dict create a $half b $half]
        if {[dict exists $extra $name]} {
            dict incr fingers [dict get $extra $name]
        }
        dict set result $name [dict create kind [dict get $device kind] \
            fingers $fingers w [dict get $device w] l [dict get $device l]]
    }
    return $result
}

# GEOMETRY

proc rajex::layout::snap {value} {
    variable rules
    set grid [dict get $rules grid]
    return [expr {round($value / $grid) * $grid}]
}

# Finger pitch of a kind's unit device
proc rajex::layout::pitch {design kind {cell quad_cell}} {
    variable generators
    devices $design $cell
    set kit [dict get $generators [dict get $design kit]]
    return [expr {[dict get $design unit $kind l] + [dict get $kit finger_extra]}]
}

# Channel length of an array's devices, the unit's where none is placed;
# every device of an array must have the same length
proc rajex::layout::array_length {design devices layout array} {
    set info [array_of $layout $array]
    set lengths [lsort -unique -real [lmap name [dict get $info devices] {
        expr {[dict exists $devices $name] ? [dict get $devices $name l] : [continue]}
    }]]
    if {[llength $lengths] > 1} {
        error "array $array mixes channel lengths [join $lengths {, }]"
    }
    if {[llength $lengths] == 0} {
        return [dict get $design unit [dict get $info kind] l]
    }
    return [lindex $lengths 0]
}

# Finger pitch of every array of a cell
proc rajex::layout::pitches {design {cell quad_cell}} {
    variable generators
    set kit [dict get $generators [dict get $design kit]]
    set devices [devices $design $cell]
    set layout [layout_of $cell $design]
    set result [dict create]
    dict for {array info} [dict get $layout arrays] {
        dict set result $array [expr {[array_length $design $devices $layout $array] + [dict get $kit finger_extra]}]
    }
    return $result
}

# Width and height of a generated cell of nf fingers
proc rajex::layout::cell_size {kit kind w l nf} {
    set well [dict get $kit $kind well]
    set pad [dict get $kit $kind pad]
    set pitch [expr {$l + [dict get $kit finger_extra]}]
    set core [expr {$nf * $pitch - [dict get $kit finger_extra] + 2 * [dict get $kit diff_end]}]
    set top [expr {max([dict get $kit pad_reach], $well)}]
    return [list [snap [expr {$core + 2 * $well}]] \
        [expr {[dict get $kit poly_end] + $well + $w + $pad + $top}]]
}

# An array's entry: kind, rows and devices
proc rajex::layout::array_of {layout array} {
    return [dict get $layout arrays $array]
}

# Row contents from left to right, each {device half fingers}
proc rajex::layout::row_contents {layout array devices second} {
    set order [dict get [array_of $layout $array] devices]
    set half a
    if {$second} {
        set order [lreverse $order]
        set half b
    }
    set contents [list {dummy "" 1}]
    foreach name $order {
        if {[dict exists $devices $name]} {
            lappend contents [list $name $half [dict get $devices $name fingers $half]]
        }
    }
    lappend contents {dummy "" 1}
    return $contents
}

# Cells of both rows of an array, each {device half fingers left width}, left
# measured from the first contact of the upper row
proc rajex::layout::row_spans {design kit devices layout array} {
    variable rules
    set info [array_of $layout $array]
    set kind [dict get $info kind]
    set w [dict get $design unit $kind w]
    set l [array_length $design $devices $layout $array]
    set pitch [expr {$l + [dict get $kit finger_extra]}]
    set well [dict get $kit $kind well]
    set inset [dict get $kit contact_inset]

    # Whole pitches between neighbours keep every contact on one grid.
    set slots 1
    while {$slots * $pitch - 2 * $inset < max([dict get $rules device_gap], 2 * $well)} {
        incr slots
    }

    # The lower row sits half a pitch over, so its stubs fall between those of the upper row.
    set shift [snap [expr {$pitch / 2.0}]]
    set spans [dict create]
    foreach row [dict get $info rows] second {0 1} {
        set contact 0.0
        set cells {}
        foreach item [row_contents $layout $array $devices $second] {
            lassign $item name half fingers
            lassign [cell_size $kit $kind $w $l $fingers] width
            set left [expr {$contact - $inset - $well + ($second ? $shift : 0)}]
            lappend cells [list $name $half $fingers $left $width]
            set contact [expr {$contact + ($fingers + $slots) * $pitch}]
        }
        dict set spans $row $cells
    }
    return $spans
}

# Left and right end of both rows of an array
proc rajex::layout::extent {spans} {
    set low Inf
    set high -Inf
    dict for {row cells} $spans {
        foreach cell $cells {
            lassign $cell - - - left width
            set low [expr {min($low, $left)}]
            set high [expr {max($high, $left + $width)}]
        }
    }
    return [list $low $high]
}

# Rows and tracks of one array from its lower ring up; returns the upper ring centre
proc rajex::layout::stack {design kit devices layout array y rowsName tracksName} {
    variable rules
    upvar 1 $rowsName rows $tracksName tracks
    dict with rules {}
    set info [array_of $layout $array]
    set kind [dict get $info kind]
    set w [dict get $design unit $kind w]
    set pad [dict get $kit $kind pad]
    set well [dict get $kit $kind well]
    set reach [expr {max([dict get $kit pad_reach], $well)}]
    lassign [dict get $info rows] upper lower

    # Lower row, gates facing down
    set y [expr {$y + $ring_to_track}]
    foreach net [gate_nets $layout $array $devices] {
        lappend tracks [dict create net $net y [snap $y] array $array row $lower]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y - $track_pitch + $pad_to_track}]
    dict set rows $lower [dict create array $array kind $kind rotated 1 pad [snap $y] \
        y [expr {$y + $pad + $w / 2.0}] bottom [snap [expr {$y - $reach}]]]
    set y [expr {$y + $pad + $w + $diff_to_track}]

    # Channel between the rows
    foreach net [channel_nets $layout $array $devices] {
        lappend tracks [dict create net $net y [snap $y] array $array row ""]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y - $track_pitch + $diff_to_track}]

    # Upper row, gates facing up
    dict set rows $upper [dict create array $array kind $kind rotated 0 pad [snap [expr {$y + $w + $pad}]] \
        y [expr {$y + $w / 2.0}] bottom [snap [expr {$y - [dict get $kit poly_end] - $well}]]]
    set y [expr {$y + $w + $pad + $pad_to_track}]
    foreach net [gate_nets $layout $array $devices] {
        lappend tracks [dict create net $net y [snap $y] array $array row $upper]
        set y [expr {$y + $track_pitch}]
    }
    return [snap [expr {$y - $track_pitch + $ring_to_track}]]
}

# Everything the script draws: placements, rows, tracks, lines and rings
proc rajex::layout::floorplan {design {cell quad_cell}} {
    variable generators
    variable rules
    set devices [devices $design $cell]
    set layout [layout_of $cell $design]
    set kit [dict get $generators [dict get $design kit]]
    dict with rules {}

    # One centre line for every array. An array of a length other than its
    # unit's keeps its stubs off the lines only when its pitch is a whole
    # number of line pitches.
    set halfwidth [dict create pfet 0.0 nfet 0.0]
    set stacks [dict create pfet {} nfet {}]
    set pitch [expr {[dict get $design unit pfet l] + [dict get $kit finger_extra]}] ;# line pitch, two lines
    dict for {array info} [dict get $layout arrays] {
        set kind [dict get $info kind]
        set length [array_length $design $devices $layout $array]
        set step [expr {$length + [dict get $kit finger_extra]}]
        if {$length != [dict get $design unit $kind l] && abs($step / $pitch - round($step / $pitch)) > 1e-6} {
            error [format "array %s has a finger pitch of %.3f um, not a whole number of the %.3f um line pitch" \
                $array $step $pitch]
        }
        set spans($array) [row_spans $design $kit $devices $layout $array]
        lassign [extent $spans($array)] low high
        dict set halfwidth $kind [expr {max([dict get $halfwidth $kind], ($high - $low) / 2.0)}]
        dict set stacks $kind [linsert [dict get $stacks $kind] 0 $array]
    }
    set centre [expr {$cell_margin + $ring_to_cell \
        + max([dict get $halfwidth nfet], [dict get $halfwidth pfet] + $ring_gap)}]

    # Rows and rings, bottom up, with a ring bar between neighbour arrays
    set rows [dict create]
    set tracks {}
    set pbottom $cell_margin
    set pbars {}
    set y $pbottom
    foreach array [dict get $stacks nfet] {
        if {$array ne [lindex [dict get $stacks nfet] 0]} {
            lappend pbars $y
        }
        set y [stack $design $kit $devices $layout $array $y rows tracks]
    }
    lappend pbars $y
    set nbottom [snap [expr {$y + $ring_gap}]]
    set nbars {}
    set y $nbottom
    foreach array [dict get $stacks pfet] {
        if {$array ne [lindex [dict get $stacks pfet] 0]} {
            lappend nbars $y
        }
        set y [stack $design $kit $devices $layout $array $y rows tracks]
    }
    set ntop $y
    set ptop [snap [expr {$ntop + $ring_gap}]]
    set rings [dict create \
        n [dict create bottom $nbottom top $ntop \
            left [snap [expr {$centre - [dict get $halfwidth pfet] - $ring_to_cell}]] \
            right [snap [expr {$centre + [dict get $halfwidth pfet] + $ring_to_cell}]] bars $nbars] \
        p [dict create bottom $pbottom top $ptop left $cell_margin \
            right [snap [expr {2 * $centre - $cell_margin}]] bars $pbars]]
    set height [snap [expr {$ptop + $cell_margin}]]

    # Placements, top row first, left to right. An array whose rows differ
    # in length is moved by up to a quarter pitch, so that its stub columns
    # stay a quarter pitch off the lines.
    set placements {}
    set quarter [expr {$pitch / 4.0}]
    foreach array [dict keys [dict get $layout arrays]] {
        lassign [extent $spans($array)] low high
        set offset [expr {$centre - ($high + $low) / 2.0}]
        set offset [snap [expr {$centre - $quarter + 2 * $quarter * round(($offset - $centre + $quarter) / (2 * $quarter))}]]
        dict for {row cells} $spans($array) {
            foreach entry $cells {
                lassign $entry name half fingers left width
                lappend placements [dict create device $name half $half array $array row $row \
                    x [snap [expr {$left + $offset}]] y [dict get $rows $row y] width $width fingers $fingers]
            }
        }
    }

    # Metal3 lines, a quarter pitch off the stub columns
    set line_order [dict get $layout line_order]
    set lines [dict create]
    set count [llength $line_order]
    foreach net $line_order i [lsearch -all $line_order *] {
        dict set lines $net [snap [expr {$centre + ($i - $count / 2) * $pitch / 2.0}]]
    }

    # Line ends, at the cell's edges or just past the outer vias
    set ends [dict create]
    set reach [expr {$via2 / 2.0 + $line_overhang}]
    foreach net $line_order {
        if {[dict get $layout lines] eq "full"} {
            dict set ends $net [list 0 $height]
            continue
        }
        set levels [track_levels $tracks $net]
        if {![llength $levels]} {
            error "net $net of $cell has a line but no track"
        }
        set bottom [snap [expr {[lindex $levels 0] - $reach}]]
        set top [snap [expr {max([lindex $levels end] + $reach, $bottom + $line_least)}]]
        dict set ends $net [list $bottom $top]
    }

    # Rail straps and planes
    set straps [dict create]
    set planes [dict create]
    set rail_levels [dict create]
    if {[dict exists $layout straps]} {
        set step [expr {max(1, round($strap_spacing / ($pitch / 2.0)))}]
        set first [expr {$count - $count / 2 + $strap_clear - 1}]
        dict for {net ring} [dict get $layout straps] {
            set levels [track_levels $tracks $net]
            if {[llength $levels] < 2} {
                error "net $net of $cell needs rail tracks in two arrays for its straps"
            }
            set left [expr {[dict get $rings $ring left] + $ring_to_cell}]
            set right [expr {[dict get $rings $ring right] - $ring_to_cell}]
            set xs {}
            for {set j $first} {$centre + $j * $pitch / 2.0 < $right} {incr j $step} {
                lappend xs [snap [expr {$centre + $j * $pitch / 2.0}]]
            }
            for {set j [expr {-$count / 2 - $strap_clear}]} {$centre + $j * $pitch / 2.0 > $left} {incr j -$step} {
                lappend xs [snap [expr {$centre + $j * $pitch / 2.0}]]
            }
            dict set straps $net [lsort -real $xs]
            dict set rail_levels $net $levels
            dict set planes $net [list [dict get $rings $ring left] [snap [expr {[lindex $levels 0] - $plane_margin}]] \
                [dict get $rings $ring right] [snap [expr {[lindex $levels end] + $plane_margin}]]]
        }
    }

    return [dict create placements $placements rows $rows tracks $tracks lines $lines ends $ends \
        straps $straps planes $planes rail_levels $rail_levels rings $rings height $height kit $kit]
}

# Heights of a net's tracks, lowest first
proc rajex::layout::track_levels {tracks net} {
    lsort -real [lmap track $tracks {
        expr {[dict get $track net] eq $net ? [dict get $track y] : [continue]}
    }]
}

# Nets on the given pins of an array's devices, in the cell's track order
proc rajex::layout::array_nets {layout array devices pins {extra {}}} {
    set terminals [dict get $layout terminals]
    set nets $extra
    foreach name [dict get [array_of $layout $array] devices] {
        if {[dict exists $devices $name]} {
            foreach pin $pins {
                lappend nets [dict get $terminals $name $pin]
            }
        }
    }
    return [lmap net [dict get $layout net_order] {expr {$net in $nets ? $net : [continue]}}]
}

# Nets on the gate tracks of either row of an array
proc rajex::layout::gate_nets {layout array devices} {
    return [array_nets $layout $array $devices gate]
}

# Nets on the channel tracks of an array
proc rajex::layout::channel_nets {layout array devices} {
    variable rails
    set rail [dict get $rails [dict get [array_of $layout $array] kind]]
    return [array_nets $layout $array $devices {drain source} $rail]
}

# The placement list, one entry per device half or dummy
proc rajex::layout::pattern {design {cell quad_cell}} {
    return [dict get [floorplan $design $cell] placements]
}

# PATTERN CHECK

# Problems of a placement list as sentences; empty when it is common-centroid
proc rajex::layout::pattern_errors {placements pitches} {
    set problems {}
    set groups [dict create]
    foreach entry $placements {
        foreach key {device half array row x y width fingers} {
            if {[catch {dict exists $entry $key} found] || !$found} {
                error "placement entry has no $key: $entry"
            }
        }
        foreach key {x y width fingers} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "placement entry has a garbled $key: $entry"
            }
        }
        dict lappend groups [dict get $entry array] $entry
    }
    if {[dict size $groups] == 0} {
        error "placement list is empty"
    }
    dict for {array entries} $groups {
        if {![dict exists $pitches $array]} {
            error "no finger pitch for array $array"
        }
        set pitch [dict get $pitches $array]
        set left Inf
        set right -Inf
        set low Inf
        set high -Inf
        set rows [dict create]
        foreach entry $entries {
            set x [dict get $entry x]
            set y [dict get $entry y]
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x + [dict get $entry width])}]
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
            dict lappend rows [dict get $entry row] [list $x $entry]
        }
        set middle [expr {($left + $right) / 2.0}]
        set level [expr {($low + $high) / 2.0}]

        # Dummies at both ends of every row
        dict for {row members} $rows {
            set members [lsort -real -index 0 $members]
            foreach end {0 end} side {left right} {
                if {[dict get [lindex $members $end 1] device] ne "dummy"} {
                    lappend problems "row $row has no dummy at its $side end"
                }
            }
        }

        # Halves and centroids
        set halves [dict create]
        foreach entry $entries {
            if {[dict get $entry device] ne "dummy"} {
                dict lappend halves [dict get $entry device] $entry
            }
        }
        dict for {device members} $halves {
            if {[lsort [lmap member $members {dict get $member half}]] ne {a b}} {
                lappend problems "device $device does not have exactly one half a and one half b"
                continue
            }
            lassign $members first second
            if {abs([dict get $first fingers] - [dict get $second fingers]) > 1} {
                lappend problems [format "device %s has halves of %s and %s fingers, more than one apart" \
                    $device [dict get $first fingers] [dict get $second fingers]]
            }
            set weight 0.0
            set sumx 0.0
            set sumy 0.0
            foreach member $members {
                set width [dict get $member width]
                set weight [expr {$weight + $width}]
                set sumx [expr {$sumx + $width * ([dict get $member x] + $width / 2.0)}]
                set sumy [expr {$sumy + $width * [dict get $member y]}]
            }
            set dx [expr {abs($sumx / $weight - $middle)}]
            set dy [expr {abs($sumy / $weight - $level)}]
            if {$dx > $pitch || $dy > $pitch} {
                lappend problems [format "device %s has its centroid %.3f um off in x and %.3f um off in y %s" \
                    $device $dx $dy "from the centre of array $array"]
            }
        }
    }
    return $problems
}

# SCRIPT

proc rajex::layout::um {value} {
    return [format %.3f [snap $value]]
}

proc rajex::layout::rect {layer x1 y1 x2 y2} {
    return "rect $layer [um $x1] [um $y1] [um $x2] [um $y2]"
}

# A square cut of the given size centred on x y
proc rajex::layout::cut {layer size x y} {
    set h [expr {$size / 2.0}]
    return [rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# A metal3 column of a net from bottom to top, with a via2 on each of the
# net's tracks, each noted in connections under its array, net and height
proc rajex::layout::column {plan net x bottom top connectionsName} {
    variable rules
    upvar 1 $connectionsName connections
    set hl [expr {[dict get $rules line_width] / 2.0}]
    set body [list [rect m3 [expr {$x - $hl}] $bottom [expr {$x + $hl}] $top]]
    foreach track [dict get $plan tracks] {
        if {[dict get $track net] eq $net} {
            set ty [dict get $track y]
            lappend body [cut via2 [dict get $rules via2] $x $ty]
            dict lappend connections [list [dict get $track array] $net $ty] $x
        }
    }
    return $body
}

# Net of contact k, counted from the left of a placed half
proc rajex::layout::contact_net {terminals kind entry k rotated} {
    variable rails
    if {[dict get $entry device] eq "dummy"} {
        return [dict get $rails $kind]
    }
    set index [expr {$rotated ? [dict get $entry fingers] - $k : $k}]
    return [dict get $terminals [dict get $entry device] [expr {$index % 2 ? "source" : "drain"}]]
}

# Height of the track of a net, beside a row for a gate or in the channel
proc rajex::layout::track_of {plan net row kind} {
    set array [dict get $plan rows $row array]
    set wanted [expr {$kind eq "gate" ? $row : ""}]
    foreach track [dict get $plan tracks] {
        if {[dict get $track net] eq $net && [dict get $track array] eq $array
                && [dict get $track row] eq $wanted} {
            return [dict get $track y]
        }
    }
    error "no $kind track for net $net at row $row"
}

# Nwell over the n ring and everything inside it
proc rajex::layout::well_commands {plan} {
    variable rules
    set margin [expr {[dict get $rules tap_width] / 2.0 + [dict get $rules well_margin]}]
    dict with plan rings n {}
    return [list [rect nwell [expr {$left - $margin}] [expr {$bottom - $margin}] \
        [expr {$right + $margin}] [expr {$top + $margin}]]]
}

# Magic commands of both tap rings
proc rajex::layout::ring_commands {plan} {
    return [concat [ring_bands nsd nsc [dict get $plan rings n]] \
        [ring_bands psd psc [dict get $plan rings p]]]
}

# Bands of a ring on their centre lines: bottom, top, inner bars and both sides
proc rajex::layout::ring_bands {diffusion contact ring} {
    variable rules
    dict with rules {}
    dict with ring {}
    set levels [lsort -real [list $bottom {*}$bars $top]]
    set layers [list $diffusion $tap_width li $tap_li m1 $tap_metal]
    set lines {}
    set h [expr {$cut_width / 2.0}]
    foreach y $levels {
        foreach {layer size} $layers {
            set e [expr {$size / 2.0}]
            lappend lines [rect $layer [expr {$left - $e}] [expr {$y - $e}] \
                [expr {$right + $e}] [expr {$y + $e}]]
        }
        foreach layer [list $contact mcon] {
            lappend lines [rect $layer [expr {$left + $cut_setback}] [expr {$y - $h}] \
                [expr {$right - $cut_setback}] [expr {$y + $h}]]
        }
    }
    foreach x [list $left $right] {
        foreach {layer size} $layers {
            set e [expr {$size / 2.0}]
            lappend lines [rect $layer [expr {$x - $e}] [expr {$bottom - $e}] \
                [expr {$x + $e}] [expr {$top + $e}]]
        }
        foreach from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
            foreach layer [list $contact mcon] {
                lappend lines [rect $layer [expr {$x - $h}] [expr {$from + $cut_setback}] \
                    [expr {$x + $h}] [expr {$to - $cut_setback}]]
            }
        }
    }
    return $lines
}

proc rajex::layout::script {design gdspath {cell quad_cell}} {
    variable rules
    set ports [rajex::netlist::ports $cell]
    variable rails
    variable taps
    variable uses
    variable classes
    set layout [layout_of $cell $design]
    set terminals [dict get $layout terminals]
    set arrays [dict get $layout arrays]
    set plan [floorplan $design $cell]
    set devices [devices $design $cell]
    set kitinfo [rajex::kit::get [dict get $design kit]]
    set kit [dict get $plan kit]
    dict with rules {}
    set hs [expr {$stub_width / 2.0}]
    set reach [expr {$via1 / 2.0 + $via_overhang}]
    set body [list "# DEVICES"]
    set connections [dict create]

    # DEVICES
    set dummies [dict create]
    foreach entry [dict get $plan placements] {
        set device [dict get $entry device]
        set array [dict get $entry array]
        set row [dict get $entry row]
        set fingers [dict get $entry fingers]
        set y [dict get $entry y]
        set info [dict get $plan rows $row]
        set kind [dict get $info kind]
        set rotated [dict get $info rotated]
        set pad [dict get $info pad]
        set w [dict get $design unit $kind w]
        set l [array_length $design $devices $layout $array]
        set pitch [expr {$l + [dict get $kit finger_extra]}]
        set first [expr {[dict get $entry x] + [dict get $kit $kind well] + [dict get $kit contact_inset]}]
        set bottom [dict get $info bottom]
        if {$device eq "dummy"} {
            dict incr dummies $row
            set name dummy$row[dict get $dummies $row]
        } else {
            set name $device[dict get $entry half]

            # A wider finger keeps the gate contact row and reaches further into the channel
            set own [dict get $devices $device w]
            if {!$rotated} {
                set bottom [expr {$bottom - ($own - $w)}]
            }
            set w $own
        }
        lassign [cell_size $kit $kind $w $l $fingers] width height
        lappend body [list device $name [dict get $kit library] [dict get $kitinfo $kind] \
            [um [dict get $entry x]] [um $bottom] $rotated [list w $w l $l nf $fingers] \
            [um $width] [um $height]]

        # Source and drain stubs to the channel
        for {set k 0} {$k <= $fingers} {incr k} {
            set cx [expr {$first + $k * $pitch}]
            set net [contact_net $terminals $kind $entry $k $rotated]
            set ty [track_of $plan $net $row channel]
            set end [expr {$rotated ? $ty + $reach : $ty - $reach}]
            lappend body [rect m1 [expr {$cx - $hs}] [expr {min($y, $end)}] \
                [expr {$cx + $hs}] [expr {max($y, $end)}]]
            lappend body [cut via1 $via1 $cx $ty]
            dict lappend connections [list $array $net $ty] $cx
        }

        # Gates to their track, or a dummy's gate shorted to its rail
        set outer [expr {$rotated ? $pad - $hs : $pad + $hs}]
        if {$device eq "dummy"} {
            set last [expr {$first + $fingers * $pitch}]
            lappend body [rect m1 [expr {$first - $hs}] [expr {min($y, $outer)}] \
                [expr {$last + $hs}] [expr {max($y, $outer)}]]
            continue
        }
        set net [dict get $terminals $device gate]
        set ty [track_of $plan $net $row gate]
        set end [expr {$rotated ? $ty - $reach : $ty + $reach}]
        for {set j 0} {$j < $fingers} {incr j} {
            set gx [expr {$first + ($j + 0.5) * $pitch}]
            lappend body [rect m1 [expr {$gx - $hs}] [expr {min($pad, $end)}] \
                [expr {$gx + $hs}] [expr {max($pad, $end)}]]
            lappend body [cut via1 $via1 $gx $ty]
            dict lappend connections [list $array $net $ty] $gx
        }
    }

    # RAILS TO RINGS
    lappend body "" "# RAILS TO RINGS"
    dict for {array info} $arrays {
        set kind [dict get $info kind]
        set ring [dict get $taps $kind]
        set net [dict get $rails $kind]
        set ty [track_of $plan $net [lindex [dict get $info rows] 0] channel]
        foreach side {left right} {
            set sx [dict get $plan rings $ring $side]
            lappend body [cut via1 $via1 $sx $ty]
            dict lappend connections [list $array $net $ty] $sx
        }
    }

    # LINES
    lappend body "" "# LINES"
    set hl [expr {$line_width / 2.0}]
    dict for {net lx} [dict get $plan lines] {
        lappend body {*}[column $plan $net $lx {*}[dict get $plan ends $net] connections]
    }

    # STRAPS AND PLANES
    # Each rail's straps join its tracks between the lines, and via3 ties
    # straps and line to a metal4 plane between every two tracks, so that
    # every source of a mirror sees the same rail voltage.
    if {[dict size [dict get $plan straps]]} {
        lappend body "" "# STRAPS AND PLANES"
    }
    dict for {net xs} [dict get $plan straps] {
        set levels [dict get $plan rail_levels $net]
        set bottom [expr {[lindex $levels 0] - $via2 / 2.0 - $line_overhang}]
        set top [expr {[lindex $levels end] + $via2 / 2.0 + $line_overhang}]
        foreach x $xs {
            lappend body {*}[column $plan $net $x $bottom $top connections]
        }
        foreach x [list [dict get $plan lines $net] {*}$xs] {
            foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
                lappend body [cut via3 $via3 $x [expr {($low + $high) / 2.0}]]
            }
        }
        lassign [dict get $plan planes $net] x1 y1 x2 y2
        lappend body [rect m4 $x1 $y1 $x2 $y2]
    }

    # TRACKS
    lappend body "" "# TRACKS"
    set ht [expr {$track_width / 2.0}]
    dict for {key xs} $connections {
        set ty [lindex $key 2]
        set xs [lsort -real $xs]
        lappend body [rect m2 [expr {[lindex $xs 0] - $track_overhang}] [expr {$ty - $ht}] \
            [expr {[lindex $xs end] + $track_overhang}] [expr {$ty + $ht}]]
    }

    # WELL AND RINGS
    lappend body "" "# WELL" {*}[well_commands $plan]
    lappend body "" "# RINGS" {*}[ring_commands $plan]

    # PINS
    lappend body "" "# PINS"
    foreach net $ports index [lsearch -all $ports *] {
        set lx [dict get $plan lines $net]
        set top [lindex [dict get $plan ends $net] 1]
        set class [dict get $classes [rajex::schematic::direction $cell $net]]
        set use [expr {[dict exists $uses $net] ? [dict get $uses $net] : "signal"}]
        lappend body [list pin $net [expr {$index + 1}] $class $use [um [expr {$lx - $hl}]] \
            [um [expr {$top - $pin_length}]] [um [expr {$lx + $hl}]] [um $top]]
    }

    set text [string map [list @CELL@ $cell @TOLERANCE@ $tolerance @GDS@ [list $gdspath] \
        @LEF@ [list [file rootname $gdspath].lef] @IMPLANT@ $tap_implant \
        @BODY@ [join [lmap command $body {expr {$command eq "" ? "" : "    $command"}}] \n]] {
# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {name library model x y rotated sizes width height} {
    set parameters [dict merge [${library}::${model}_defaults] $sizes {guard 0 topc 1 botc 0}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell ${library}::$model $name {*}$parameters
    select cell $name
    if {$rotated} {
        clockwise 180
        select cell $name
    }

    # Every stub is drawn from the plan, so a cell that grew or moved stops the run.
    set expected [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    foreach got [box values] want $expected {
        if {abs($got - $want) > @TOLERANCE@} {
            error "device $name came out at [box values], planned $expected"
        }
    }
    select clear
}

proc pin {net index class use x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c metal3
    port make $index
    port class $class
    port use $use
}

# Magic's own box leaves out the implant that the GDS grows around the tap
# diffusion, so the abstract's outline is widened to the GDS outline.
proc abstract {path implant} {
    select top cell
    set outline [box values]
    select clear
    box values {*}[lmap value $outline {string cat $value um}]
    select area psd,nsd
    if {[llength [lindex [what -list] 0]]} {
        set outline [lmap drawn $outline tap [select bbox] sense {-1 -1 1 1} {
            expr {$sense < 0 ? min($drawn, $tap - $implant) : max($drawn, $tap + $implant)}
        }]
    }
    select clear
    box values {*}[lmap value $outline {string cat $value um}]
    units internal
    property FIXED_BBOX [box values]
    units microns
    lef write $path
}

proc @CELL@ {} {
    drc off
    units microns
    load @CELL@
@BODY@
    select top cell
    gds write @GDS@
    abstract @LEF@ @IMPLANT@
}

if {[catch @CELL@ message]} {
    puts stderr "@CELL@ layout failed: [lindex [split $message \n] 0]"
    exit 1
}
quit -noprompt
}]
    return [string trimleft $text \n]
}

# RUN

proc rajex::layout::draw {design folder {cell quad_cell}} {
    set problems [pattern_errors [pattern $design $cell] [pitches $design $cell]]
    if {[llength $problems]} {
        error "$cell is not drawn: [lindex $problems 0]"
    }
    set kitinfo [rajex::kit::get [dict get $design kit]]
    file mkdir $folder
    set folder [file normalize $folder]
    set gds [file join $folder $cell.gds]
    set lef [file join $folder $cell.lef]
    set text [script $design $gds $cell]
    file delete $gds $lef
    set out [open [file join $folder $cell.tcl] w]
    puts -nonewline $out $text
    close $out

    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile [dict get $kitinfo magicrc] $cell.tcl \
            < /dev/null > [file join $folder $cell.log] 2>@1
    } message]
    cd $here
    if {$status} {
        set reason [lindex [split [string trim $message] \n] end]
        if {[file readable [file join $folder $cell.log]]} {
            set in [open [file join $folder $cell.log]]
            set log [read $in]
            close $in
            foreach line [split $log \n] {
                if {[string match "$cell layout failed:*" $line]} {
                    set reason $line
                }
            }
        }
        error "magic failed on [file join $folder $cell.tcl]: $reason"
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        error "magic wrote no GDS at $gds"
    }
    if {![file exists $lef] || [file size $lef] == 0} {
        error "magic wrote no LEF at $lef"
    }
    set in [open $lef]
    set text [read $in]
    close $in
    set out [open $lef w]
    puts $out "# Generated by rajex.tcl draw with Magic's lef write from the drawn $cell; run draw again rather than edit it."
    puts -nonewline $out $text
    close $out
    return $gds
}
