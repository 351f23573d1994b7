package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/segment_schematic
configure -tmpdir [file normalize build/tests/segment_schematic]
lappend auto_path [file join [pwd] lib]

set root [file dirname [file dirname [file normalize [info script]]]]
package require rajex::design
package require rajex::kit
package require rajex::netlist
package require rajex::schematic

set core [rajex::design::read [file join $root design sky130 core.tcl]]
set scratch [file join [temporaryDirectory] run]
file delete -force $scratch
file mkdir $scratch

# xschem runs under an empty HOME, as in CI
set home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
set env(HOME) [file join $scratch home]
file mkdir $env(HOME)

# Every device form once: a linear upper segment flowing in, a linear lower
# one flowing out with a negative threshold, and two quadratic ones that turn
set made_up {set pair {units 8 diode 8}
set segments {
 {type linear side upper direction in s1 0.4 i_seg 0.53125 scale 0.571429 units {copy 8 threshold 17 ma 5 out 2}}
 {type linear side lower direction out s1 0.25 i_seg -0.75 scale 0.571429 units {copy 8 threshold 24 mb 4 out 1}}
 {type quadratic side upper direction out s1 0.5 i_seg 1.0 scale 0.571429 units {copy 8 threshold 32 ma 4 mb 4 out 2 turn 4}}
 {type quadratic side lower direction in s1 0.75 i_seg 0.25 scale 0.571429 units {copy 8 threshold 8 ma 4 mb 4 out 3 turn 4}}
}
set ranges {tt {range_db 0 x_lo -1.2 x_hi 3.8}}
}

# The same with the one-unit output copy at two units, which the layout
# needs, one in each half, and the three-unit one at four, which the layout
# could not centre beside the first segment's nfets
set drawable [string map {{mb 4 out 1} {mb 4 out 2} {out 3 turn 4} {out 4 turn 4}} $made_up]

# HELPERS
proc slurp {path} {
    set in [open $path]
    fconfigure $in -translation binary
    set text [read $in]
    close $in
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# The core design with a segments file's pair and segments, read as draw reads them
proc segmented {text} {
    global core scratch
    set extra [rajex::design::read [spill [file join $scratch segments.tcl] $text]]
    set design $core
    dict set design pair [dict get $extra pair]
    dict set design segments [dict get $extra segments]
    return $design
}

# Twelve segments through all eight forms, with odd counts and both threshold signs
proc twelve {} {
    set segments {}
    for {set i 0} {$i < 12} {incr i} {
        set type [lindex {linear quadratic} [expr {($i / 4) % 2}]]
        set side [lindex {upper lower} [expr {$i % 2}]]
        set direction [lindex {in out} [expr {($i / 2) % 2}]]
        set units [dict create copy 8 threshold [expr {3 + 2 * $i}] out [expr {1 + $i % 3}] turn 3]
        if {$type eq "quadratic" || $side eq "upper"} {
            dict set units ma 5
        }
        if {$type eq "quadratic" || $side eq "lower"} {
            dict set units mb 3
        }
        lappend segments [dict create type $type side $side direction $direction s1 0.5 \
            i_seg [expr {$i % 3 == 1 ? -0.5 : 0.5}] scale 0.5 units $units]
    }
    return "set pair {units 6 diode 7}\nset segments [list $segments]\n"
}

proc places {path} {
    set result {}
    foreach {line x y name} [regexp -all -inline \
            {C \{sky130_fd_pr/\w+\.sym\} (\S+) (\S+) \S+ \S+ \{name=(\w+)} [slurp $path]] {
        dict set result $name [list $x $y]
    }
    return $result
}

# Every instance's box as xschem draws it, its labels and size text included
proc boxes {folder cell} {
    file copy -force [dict get [rajex::kit::get sky130] xschemrc] [file join $folder xschemrc]
    set folder [file normalize $folder]
    set list [file join $folder $cell.boxes]
    file delete $list
    spill [file join $folder boxes.tcl] [string map [list @LIST@ $list] {
        set out [open {@LIST@} w]
        for {set i 0} {$i < [xschem get instances]} {incr i} {
            lassign [xschem instance_bbox $i] - x1 y1 x2 y2
            puts $out "[xschem getprop instance $i name] $x1 $y1 $x2 $y2"
        }
        close $out
        xschem exit closewindow force
    }]
    set here [pwd]
    cd $folder
    set failed [catch {
        exec xschem -n -q -x --rcfile ./xschemrc --tcl {set undo_type memory} --script boxes.tcl $cell.sch 2>@1
    } output]
    cd $here
    if {$failed || ![file readable $list]} {
        error "xschem gave no boxes for $cell: $output"
    }
    set result {}
    foreach line [split [string trim [slurp $list]] \n] {
        if {[llength $line] != 5 || ![string is double -strict [lindex $line end]]} {
            error "unparsed box line '$line'"
        }
        lappend result $line
    }
    return $result
}

# Pairs of boxes that share more than an edge
proc overlaps {boxes} {
    set found {}
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] first ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] second bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                lappend found [list $first $second]
            }
        }
    }
    return $found
}

# rajex.tcl draw in a tree of its own, holding the core design and, when
# given, a segments file
proc draw_in {tree segments args} {
    global core root
    file delete -force $tree
    file mkdir [file join $tree design sky130]
    file copy [file join $root design sky130 core.tcl] [file join $tree design sky130 core.tcl]
    if {$segments ne ""} {
        spill [file join $tree design sky130 segments.tcl] $segments
    }
    set here [pwd]
    cd $tree
    set status [catch {exec [info nameofexecutable] [file join $root rajex.tcl] draw -kit sky130 {*}$args 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [string trim $output]
}

set design [segmented $made_up]
set views [file join $scratch views]

# VIEWS
test segment_schematic-1.1 {both exp_cell views open with xschem's version line and name their generator once} -body {
    rajex::schematic::write $design $views exp_cell
    set result {}
    foreach view {exp_cell.sch exp_cell.sym} {
        set text [slurp [file join $views $view]]
        lappend result [string match "v \{xschem version=* file_version=*" [lindex [split $text \n] 0]] \
            [regexp -all -line {rajex::schematic} $text]
    }
    set result
} -result {1 1 1 1}

test segment_schematic-1.2 {the exp_cell symbol has the six pins in port order, as taylor_core's} -body {
    rajex::schematic::write $core $views taylor_core
    set pins [lmap {line name dir number} [regexp -all -inline -line \
            {^B 5 .*name=(\S+) dir=(\S+) sim_pinnumber=(\d+)} [slurp [file join $views exp_cell.sym]]] {
        list $name $dir $number
    }]
    list $pins [string equal [slurp [file join $views exp_cell.sym]] [slurp [file join $views taylor_core.sym]]]
} -result {{{vdd inout 1} {vddb inout 2} {vss inout 3} {iin in 4} {iout out 5} {iref out 6}} 1}

test segment_schematic-1.3 {every device form is drawn with the kit's symbol and its own unit count} -body {
    set text [slurp [file join $views exp_cell.sch]]
    set found {}
    foreach {line symbol name w nf} [regexp -all -inline \
            {C \{sky130_fd_pr/(\w+)_01v8\.sym\} \S+ \S+ \S+ \S+ \{name=(M[A-Z]+\d*)\nL=\S+\nW=(\S+)\nnf=(\S+)} $text] {
        if {[regexp {^M\d+$} $name]} {
            continue
        }
        if {abs($w - $nf * [dict get $design unit $symbol w]) > 1e-9} {
            error "$name has W=$w for nf=$nf"
        }
        lappend found $name $symbol $nf
    }
    set found
} -result {MSP pfet 8 MSN nfet 8 MDR nfet 8 MDF pfet 8 MR1 nfet 8 MF1 pfet 8 MT1 pfet 17 MA1 pfet 5 MO1 pfet 2\
    MR2 nfet 8 MF2 pfet 8 MT2 nfet 24 MB2 nfet 4 MO2 nfet 1\
    MR3 nfet 8 MF3 pfet 8 MT3 pfet 32 MA3 pfet 4 MB3 nfet 4 MO3 pfet 2 MD3 nfet 4 ME3 nfet 4\
    MR4 nfet 8 MF4 pfet 8 MT4 pfet 8 MA4 pfet 4 MB4 nfet 4 MO4 nfet 3 MD4 pfet 4 ME4 pfet 4}

test segment_schematic-1.4 {the core keeps taylor_core's places, the pair takes the next column and each segment one more} -body {
    rajex::schematic::write $core $views taylor_core
    set cell [places [file join $views taylor_core.sch]]
    set seg [places [file join $views exp_cell.sch]]
    set kept [expr {[dict filter $seg key M\[0-9\]*] eq $cell}]
    set columns {}
    dict for {name place} $seg {
        if {![dict exists $cell $name]} {
            dict lappend columns [lindex $place 0] $name
        }
    }
    list $kept [lsort -integer [dict keys $columns]] [dict get $columns 2520] [dict get $columns 3960]
} -result {1 {2520 2880 3240 3600 3960} {MSP MSN MDR MDF} {MR4 MF4 MT4 MA4 MB4 MO4 MD4 ME4}}

test segment_schematic-1.5 {no two symbols or labels of exp_cell overlap, with the made-up segments and with twelve} -body {
    set many [file join $scratch twelve]
    rajex::schematic::write [segmented [twelve]] $many exp_cell
    set result {}
    foreach folder [list $views $many] {
        set found [boxes $folder exp_cell]
        lappend result [llength $found] [overlaps $found]
    }
    set result
} -result {201 {} 451 {}}

test segment_schematic-1.6 {the overlap check finds a segment device moved onto its neighbour} -body {
    # Deliberate test fault: MA1 moved onto MR1 in a copy of the schematic
    set folder [file join $scratch moved]
    rajex::schematic::write $design $folder exp_cell
    set path [file join $folder exp_cell.sch]
    set text [slurp $path]
    set moved [string map [list "pfet_01v8.sym\} 2880 220 0 0 \{name=MA1\n" "pfet_01v8.sym\} 2880 40 0 0 \{name=MA1\n"] $text]
    if {$moved eq $text} {
        error "MA1 was not moved"
    }
    spill $path $moved
    lsearch -inline -all -regexp [overlaps [boxes $folder exp_cell]] {MA1}
} -result {{MR1 MA1} {MA1 l56}}

test segment_schematic-1.7 {a design without the segments writes no exp_cell views} -body {
    set folder [file join $scratch unsegmented]
    list [catch {rajex::schematic::write $core $folder exp_cell} message] $message [file exists $folder]
} -result {1 {design has no pair; exp_cell takes the segments file} 0}

# NETGEN COMPARISON
test segment_schematic-2.1 {xschem netlists exp_cell as a subcircuit in port order} -body {
    set spice [rajex::schematic::netlist sky130 $views exp_cell]
    set text [slurp $spice]
    list [file tail $spice] [regexp -inline -line {^\.subckt .*$} $text] \
        [regexp -inline -line {^XMT2 \S+ \S+ \S+ \S+ \S+} $text] \
        [regexp -inline -line {^XME3 \S+ \S+ \S+ \S+ \S+} $text] \
        [regexp -inline -line {^XMO4 \S+ \S+ \S+ \S+ \S+ L=\S+ W=\S+ nf=\S+} $text]
} -result {exp_cell.spice {{.subckt exp_cell vdd vddb vss iin iout iref}} {{XMT2 z2 bias vss vss sky130_fd_pr__nfet_01v8}}\
    {{XME3 iout t3 vss vss sky130_fd_pr__nfet_01v8}} {{XMO4 t4 z4 vss vss sky130_fd_pr__nfet_01v8 L=1.8 W=3.39 nf=3}}}

test segment_schematic-2.2 {netgen finds xschem's exp_cell and Rajex's equal} -body {
    set ours [spill [file join $views rajex.spice] [rajex::netlist::cell $design exp_cell]]
    rajex::netlist::compare [file join $views exp_cell.spice] $ours exp_cell
} -result 1

test segment_schematic-2.3 {a Rajex netlist with MO4 of four units instead of three does not match} -body {
    # Deliberate test fault: one segment device's count changed in a copy of the design
    set copy $design
    set segments [dict get $copy segments]
    lset segments 3 [dict replace [lindex $segments 3] units [dict replace [dict get [lindex $segments 3] units] out 4]]
    dict set copy segments $segments
    set text [rajex::netlist::cell $copy exp_cell]
    set path [spill [file join $views mo4.spice] $text]
    list [regexp -inline -line {^XMO4 .* nf=\S+} $text] [rajex::netlist::compare [file join $views exp_cell.spice] $path exp_cell]
} -result {{{XMO4 t4 z4 vss vss sky130_fd_pr__nfet_01v8 L=1.8 W=4.52 nf=4}} 0}

test segment_schematic-2.4 {a Rajex netlist with the pair's diode of other units does not match} -body {
    # Deliberate test fault: MDR and MDF one unit larger in a copy of the design
    set copy $design
    dict set copy pair diode 9
    set path [spill [file join $views diode.spice] [rajex::netlist::cell $copy exp_cell]]
    rajex::netlist::compare [file join $views exp_cell.spice] $path exp_cell
} -result 0

test segment_schematic-2.5 {netgen finds xschem's and Rajex's exp_cell equal with twelve segments} -body {
    set many [file join $scratch twelve]
    set spice [rajex::schematic::netlist sky130 $many exp_cell]
    set ours [spill [file join $many rajex.spice] [rajex::netlist::cell [segmented [twelve]] exp_cell]]
    list [regexp -all -line {^X} [slurp $spice]] [rajex::netlist::compare $spice $ours exp_cell]
} -result {89 1}

# DRAW
test segment_schematic-3.1 {draw with a segments file writes exp_cell's views, netlists, layout and every bench of exp_cell} -body {
    set tree [file join $scratch tree]
    lassign [draw_in $tree $drawable] code output
    set built [file join $tree build sky130]
    set rajex [slurp [file join $built netlist exp_cell.spice]]
    list $code [llength [split $output \n]] \
        [lmap view {exp_cell.sch exp_cell.sym exp_cell.spice} {file exists [file join $built xschem $view]}] \
        [string equal $rajex [rajex::netlist::cell [segmented $drawable] exp_cell]] \
        [lsort [lmap path [glob -directory [file join $built layout] *.gds] {file tail $path}]] \
        [lsort [lmap path [glob -directory [file join $built benches] *] {file tail $path}]] \
        [lmap bench {dc dc_iref ac ac_inputs ac_sweep outcomp settle mc} {regexp -line {^xdut vdd vddb 0 iin iout iref exp_cell$} [slurp [file join $built benches $bench.sp]]}]
} -result {0 1 {1 1 1} 1 {exp_cell.gds quad_cell.gds} {ac.sp ac_inputs.sp ac_sweep.sp dc.sp dc_iref.sp mc.sp outcomp.sp quad_cell.sp settle.sp} {1 1 1 1 1 1 1 1}}

test segment_schematic-3.2 {draw with a segments file keeps quad_cell's views as the core alone gives them} -body {
    set alone [file join $scratch alone]
    rajex::schematic::write $core $alone quad_cell
    lmap view {quad_cell.sch quad_cell.sym} {
        string equal [slurp [file join $scratch tree build sky130 xschem $view]] [slurp [file join $alone $view]]
    }
} -result {1 1}

test segment_schematic-3.3 {draw -o design copies exp_cell's views beside quad_cell's} -body {
    set tree [file join $scratch committed]
    lassign [draw_in $tree $drawable -o design] code output
    set views [file join $scratch drawable]
    rajex::schematic::write [segmented $drawable] $views exp_cell
    list $code [lsort [lmap path [glob -directory [file join $tree xschem sky130] *] {file tail $path}]] \
        [string equal [slurp [file join $tree xschem sky130 exp_cell.sch]] [slurp [file join $views exp_cell.sch]]]
} -result {0 {exp_cell.sch exp_cell.sym quad_cell.sch quad_cell.sym} 1}

test segment_schematic-3.4 {draw without a segments file fails on one line and writes nothing} -body {
    set tree [file join $scratch plain]
    lassign [draw_in $tree ""] code output
    list $code $output [file exists [file join $tree build]]
} -result {1 {rajex: exp_cell needs the segments file design/sky130/segments.tcl; run segment -o design first} 0}

test segment_schematic-3.6 {draw fails on one line when a segment device has one unit, which the layout cannot split} -body {
    set tree [file join $scratch single]
    lassign [draw_in $tree $made_up] code output
    list $code [llength [split $output \n]] $output
} -match glob -result {1 1 {rajex: device MO2 of exp_cell has 1 unit; it needs at least 2, one in each half}}

test segment_schematic-3.5 {draw with a garbled segments file fails on one line and writes nothing} -body {
    set pair "set pair {units 8 diode 8}\n"
    set result {}
    foreach garbled [list \
        "${pair}set segments \{\n" \
        $pair \
        "set pair {units 8}\nset segments {}\n" \
        "${pair}set segments {{type cubic side upper direction in i_seg 1 units {}}}\n" \
        "${pair}set segments {{type linear side upper direction in i_seg 0.5 units {copy 8 threshold 0 ma 5 out 2}}}\n" \
        "${pair}set segments \"\\\{type\"\n" \
    ] {
        set tree [file join $scratch garbled]
        lassign [draw_in $tree $garbled] code output
        lappend result [list $code [llength [split $output \n]] \
            [string match "rajex: design file design/sky130/segments.tcl is garbled: *" $output] \
            [file exists [file join $tree build]]]
    }
    set result
} -result {{1 1 1 0} {1 1 1 0} {1 1 1 0} {1 1 1 0} {1 1 1 0} {1 1 1 0}}

file delete -force $scratch
if {$home eq ""} {
    unset env(HOME)
} else {
    set env(HOME) $home
}
cleanupTests
