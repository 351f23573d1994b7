package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/schematic
configure -tmpdir [file normalize build/tests/schematic]
lappend auto_path [file join [pwd] lib]

set root [file dirname [file dirname [file normalize [info script]]]]
package require rajex::design
package require rajex::kit
package require rajex::ngspice
package require rajex::netlist
package require rajex::schematic

set design [rajex::design::read [file join $root design sky130 core.tcl]]
set scratch [file join [temporaryDirectory] run]
file delete -force $scratch
file mkdir $scratch
set views [file join $scratch views]

# xschem runs under an empty HOME, as in CI
set home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
set env(HOME) [file join $scratch home]
file mkdir $env(HOME)

# HELPERS
proc slurp {path} {
    set in [open $path]
    fconfigure $in -translation binary
    set text [read $in]
    close $in
    return $text
}

proc spill {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Rajex's netlist with one edit, written beside the views
proc variant {name from to} {
    global design views
    set text [rajex::netlist::quad_cell $design]
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "variant $name changed nothing"
    }
    spill [file join $views $name.spice] $edited
}

proc operating_point {netlist folder} {
    global design
    set kit [rajex::kit::get sky130]
    set vdd [dict get $design vdd]
    set deck "* quad_cell operating point\n[rajex::kit::lib_lines $kit tt]\n[slurp $netlist]"
    append deck [subst {
Xcell vdd vddb vss x irise ifall quad_cell
Vdd vdd 0 $vdd
Vddb vddb 0 $vdd
Vss vss 0 0
Ix x 0 0
Vrise irise 0 [expr {$vdd / 2}]
Vfall ifall 0 [expr {$vdd / 2}]
}] {.control
op
let ibias = -i(Vddb)
let irise = i(Vrise)
let ifall = -i(Vfall)
let vx = v(x)
print ibias irise ifall vx
.endc
.end
}
    rajex::ngspice::run $folder $deck {ibias irise ifall vx}
}

# VIEWS
test schematic-1.1 {both views open with xschem's version line and name their generator once} -body {
    rajex::schematic::write $design $views
    set result {}
    foreach view {quad_cell.sch quad_cell.sym} {
        set text [slurp [file join $views $view]]
        lappend result [string match "v \{xschem version=* file_version=*" [lindex [split $text \n] 0]] \
            [regexp -all -line {rajex::schematic} $text]
    }
    set result
} -result {1 1 1 1}

test schematic-1.2 {a second write gives the same bytes, with no path of this machine} -body {
    set first [slurp [file join $views quad_cell.sch]][slurp [file join $views quad_cell.sym]]
    set again [file join $scratch again]
    rajex::schematic::write $design $again
    set second [slurp [file join $again quad_cell.sch]][slurp [file join $again quad_cell.sym]]
    list [string equal $first $second] [string first $scratch $first] \
        [string first $env(PDK_ROOT) $first] [string first $home $first]
} -result {1 -1 -1 -1}

test schematic-1.3 {the symbol's pins follow the port order} -body {
    lmap {line name} [regexp -all -inline -line {^B 5 .*name=(\S+)} [slurp [file join $views quad_cell.sym]]] {
        set name
    }
} -result {vdd vddb vss x irise ifall}

test schematic-1.4 {each device uses the kit's symbol with the design's sizes} -body {
    set text [slurp [file join $views quad_cell.sch]]
    set found {}
    foreach {line symbol name w nf} [regexp -all -inline \
            {C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)\nL=\S+\nW=(\S+)\nnf=(\S+)} $text] {
        set kind [dict get $design devices $name kind]
        set units [dict get $design devices $name units]
        lappend found $name [expr {$symbol eq "${kind}_01v8"
            && abs($w - $units * [dict get $design unit $kind w]) < 1e-9 && $nf == $units}]
    }
    set found
} -result {M1 1 M2 1 M3 1 M4 1 M5 1 M6 1}

test schematic-1.5 {a design the netlist writer refuses writes no views} -body {
    set copy $design
    dict set copy devices M3 units 57
    set folder [file join $scratch refused]
    list [catch {rajex::schematic::write $copy $folder} message] $message \
        [file exists [file join $folder quad_cell.sch]]
} -result {1 {device M3 has 57 units; it needs an even count of at least 2, one half on each side} 0}

test schematic-1.6 {a kit without xschem symbols fails} -body {
    set copy $design
    dict set copy kit sg13g2
    rajex::schematic::write $copy [file join $scratch sg13g2]
} -returnCodes error -result {no xschem device symbols known for kit 'sg13g2'}

# XSCHEM NETLIST
test schematic-2.1 {xschem netlists the schematic as a subcircuit in port order} -body {
    set spice [rajex::schematic::netlist sky130 $views]
    set text [slurp $spice]
    list [file tail $spice] [regexp -inline -line {^\.subckt .*$} $text] \
        [regexp -inline -line {^XM5 \S+ \S+ \S+ \S+ \S+} $text] \
        [file isdirectory [file join $env(HOME) .xschem]]
} -result {quad_cell.spice {{.subckt quad_cell vdd vddb vss x irise ifall}} {{XM5 irise x vdd vdd sky130_fd_pr__pfet_01v8}} 1}

test schematic-2.2 {a missing schematic fails} -body {
    file mkdir [file join $scratch empty]
    rajex::schematic::netlist sky130 [file join $scratch empty]
} -returnCodes error -match glob -result {schematic */empty/quad_cell.sch is missing}

test schematic-2.3 {a garbled schematic fails} -setup {
    set folder [file join $scratch garbled]
    rajex::schematic::write $design $folder
    set text [slurp [file join $folder quad_cell.sch]]
    spill [file join $folder quad_cell.sch] [string range $text 0 [expr {[string length $text] / 3}]]
} -body {
    rajex::schematic::netlist sky130 $folder
} -returnCodes error -match glob -result {xschem failed on *}

test schematic-2.4 {an unknown kit fails} -body {
    rajex::schematic::netlist nokit $views
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# NETGEN COMPARISON
set ours [spill [file join $views rajex.spice] [rajex::netlist::quad_cell $design]]

test schematic-3.1 {xschem's netlist and Rajex's match} -body {
    rajex::netlist::compare [file join $views quad_cell.spice] $ours quad_cell
} -result 1

test schematic-3.2 {a copy with M5 wider by a fifth does not match} -body {
    regexp -line {^XM5 .*$} [rajex::netlist::quad_cell $design] line
    regexp { W=(\S+) } $line -> w
    set wide [rajex::netlist::number [expr {1.2 * $w}]]
    set copy [variant wide $line [string map [list " W=$w " " W=$wide "] $line]]
    rajex::netlist::compare [file join $views quad_cell.spice] $copy quad_cell
} -result 0

test schematic-3.3 {a copy with M5's drain moved to ifall does not match} -body {
    set copy [variant moved "XM5 irise x vdd vdd " "XM5 ifall x vdd vdd "]
    rajex::netlist::compare [file join $views quad_cell.spice] $copy quad_cell
} -result 0

test schematic-3.4 {a copy with the internal net renamed on one device does not match} -body {
    set copy [variant renamed "XM4 bias bias vss vss " "XM4 bias2 bias vss vss "]
    rajex::netlist::compare [file join $views quad_cell.spice] $copy quad_cell
} -result 0

# The kit's netgen setup treats drain and source as interchangeable, so
# this swap is invisible to the comparison.
test schematic-3.5 {a copy with M5's drain and source swapped still matches} -body {
    set copy [variant swapped "XM5 irise x vdd vdd " "XM5 vdd x irise vdd "]
    rajex::netlist::compare [file join $views quad_cell.spice] $copy quad_cell
} -result 1

test schematic-3.6 {a comparison against a missing netlist fails} -body {
    rajex::netlist::compare [file join $views quad_cell.spice] [file join $views none.spice] quad_cell
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test schematic-3.7 {a comparison of a cell neither netlist holds fails} -body {
    rajex::netlist::compare [file join $views quad_cell.spice] $ours other_cell
} -returnCodes error -match glob -result {netlist */quad_cell.spice has no subcircuit other_cell}

# SIMULATION
test schematic-4.1 {both netlists give the same operating point} -body {
    set theirs [operating_point [file join $views quad_cell.spice] [file join $scratch op_xschem]]
    set mine [operating_point $ours [file join $scratch op_rajex]]
    lmap name {ibias irise ifall vx} {
        set a [dict get $theirs $name]
        set b [dict get $mine $name]
        expr {abs($a - $b) <= 1e-6 * abs($a) && $a != 0}
    }
} -result {1 1 1 1}

# EXP CELL
proc exp_design {{m9 0}} {
    global design
    set copy $design
    if {$m9 > 0} {
        dict set copy devices M9 [dict create kind pfet units $m9]
    }
    return $copy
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

set exp_views [file join $scratch exp_views]
set exp_m9 [file join $scratch exp_m9]

test schematic-5.1 {both taylor_core views open with xschem's version line and name their generator once} -body {
    rajex::schematic::write [exp_design] $exp_views taylor_core
    set result {}
    foreach view {taylor_core.sch taylor_core.sym} {
        set text [slurp [file join $exp_views $view]]
        lappend result [string match "v \{xschem version=* file_version=*" [lindex [split $text \n] 0]] \
            [regexp -all -line {rajex::schematic} $text]
    }
    set result
} -result {1 1 1 1}

test schematic-5.2 {a second taylor_core write gives the same bytes, with no path of this machine} -body {
    set first [slurp [file join $exp_views taylor_core.sch]][slurp [file join $exp_views taylor_core.sym]]
    set again [file join $scratch exp_again]
    rajex::schematic::write [exp_design] $again taylor_core
    set second [slurp [file join $again taylor_core.sch]][slurp [file join $again taylor_core.sym]]
    list [string equal $first $second] [string first $scratch $first] \
        [string first $env(PDK_ROOT) $first] [string first $home $first]
} -result {1 -1 -1 -1}

test schematic-5.3 {the taylor_core symbol has its pins in port order, supplies on top, vss below, iin left, outputs right} -body {
    lmap {line x y name dir} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=(\S+)} [slurp [file join $exp_views taylor_core.sym]]] {
        set side [expr {$y < -60 ? "top" : $y > 60 ? "bottom" : $x < -100 ? "left" : $x > 100 ? "right" : "inside"}]
        list $name $dir $side
    }
} -result {{vdd inout top} {vddb inout top} {vss inout bottom} {iin in left} {iout out right} {iref out right}}

test schematic-5.4 {the taylor_core port pins are ipin, opin and iopin symbols} -body {
    lmap {line symbol port} [regexp -all -inline -line \
            {^C \{devices/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=p\d+ lab=(\w+)\}} [slurp [file join $exp_views taylor_core.sch]]] {
        list $port $symbol
    }
} -result {{vdd iopin} {vddb iopin} {vss iopin} {iin ipin} {iout opin} {iref opin}}

test schematic-5.5 {each taylor_core device uses the kit's symbol with the design's sizes, and M9 only with units} -body {
    set exp [exp_design]
    set text [slurp [file join $exp_views taylor_core.sch]]
    set found {}
    foreach {line symbol name w nf} [regexp -all -inline \
            {C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)\nL=\S+\nW=(\S+)\nnf=(\S+)} $text] {
        set kind [dict get $exp devices $name kind]
        set units [dict get $exp devices $name units]
        lappend found $name [expr {$symbol eq "${kind}_01v8"
            && abs($w - $units * [dict get $exp unit $kind w]) < 1e-9 && $nf == $units}]
    }
    set found
} -result {M1 1 M2 1 M3 1 M4 1 M5 1 M6 1 M11 1 M7 1 M8 1}

test schematic-5.6 {with M9 the taylor_core schematic reads bias, its copies, the core, its copies and the mirror from left to right} -body {
    rajex::schematic::write [exp_design 2] $exp_m9 taylor_core
    set at [places [file join $exp_m9 taylor_core.sch]]
    set columns [lsort -integer -unique [lmap {name place} $at {lindex $place 0}]]
    set rows [lsort -integer -unique [lmap {name place} $at {lindex $place 1}]]
    set where {}
    foreach name {M3 M8 M9 M1 M5 M11 M7 M4 M2 M6} {
        lassign [dict get $at $name] x y
        lappend where $name [lsearch $columns $x] [lsearch $rows $y]
    }
    list [llength $columns] [llength $rows] $where
} -result {7 2 {M3 0 0 M8 1 0 M9 2 0 M1 3 0 M5 4 0 M11 5 0 M7 6 0 M4 0 1 M2 3 1 M6 4 1}}

test schematic-5.7 {without M9 every other device keeps its place} -body {
    set with [places [file join $exp_m9 taylor_core.sch]]
    set without [places [file join $exp_views taylor_core.sch]]
    dict unset with M9
    list [dict exists $without M9] [expr {[lsort -stride 2 $with] eq [lsort -stride 2 $without]}]
} -result {0 1}

test schematic-5.8 {no two symbols or labels of taylor_core overlap, with M9 and without} -body {
    set result {}
    foreach folder [list $exp_views $exp_m9] {
        set found [boxes $folder taylor_core]
        lappend result [llength $found] [overlaps $found]
    }
    set result
} -result {51 {} 56 {}}

test schematic-5.9 {the overlap check finds a device moved onto its neighbour} -body {
    # Deliberate test fault: M8 moved onto M3 in a copy of the schematic
    set folder [file join $scratch exp_moved]
    rajex::schematic::write [exp_design] $folder taylor_core
    set path [file join $folder taylor_core.sch]
    set text [slurp $path]
    set moved [string map [list "pfet_01v8.sym\} 360 -220 0 0 \{name=M8\n" "pfet_01v8.sym\} 60 -220 0 0 \{name=M8\n"] $text]
    if {$moved eq $text} {
        error "M8 was not moved"
    }
    spill $path $moved
    lsearch -inline -all [overlaps [boxes $folder taylor_core]] {M*}
} -result {{M3 M8} {M8 l11}}

test schematic-5.10 {xschem netlists taylor_core as a subcircuit in port order} -body {
    set spice [rajex::schematic::netlist sky130 $exp_views taylor_core]
    set text [slurp $spice]
    list [file tail $spice] [regexp -inline -line {^\.subckt .*$} $text] \
        [regexp -inline -line {^XM7 \S+ \S+ \S+ \S+ \S+} $text] [regexp -line {^XM9 } $text]
} -result {taylor_core.spice {{.subckt taylor_core vdd vddb vss iin iout iref}} {{XM7 iout fall vdd vdd sky130_fd_pr__pfet_01v8}} 0}

test schematic-5.11 {netgen finds xschem's taylor_core and Rajex's equal} -body {
    set ours [spill [file join $exp_views rajex.spice] [rajex::netlist::cell [exp_design] taylor_core]]
    rajex::netlist::compare [file join $exp_views taylor_core.spice] $ours taylor_core
} -result 1

test schematic-5.12 {netgen finds xschem's taylor_core and Rajex's equal with M9 of 2 units} -body {
    set exp [exp_design 2]
    set spice [rajex::schematic::netlist sky130 $exp_m9 taylor_core]
    set ours [spill [file join $exp_m9 rajex.spice] [rajex::netlist::cell $exp taylor_core]]
    regexp -line {^XM9 (\S+ \S+ \S+ \S+) \S+ L=\S+ W=(\S+) nf=(\S+)} [slurp $spice] -> nets w nf
    list $nets [expr {abs($w - 2 * [dict get $exp unit pfet w]) < 1e-9}] $nf \
        [rajex::netlist::compare $spice $ours taylor_core]
} -result {{iout bias vdd vdd} 1 2 1}

test schematic-5.13 {a Rajex netlist with M7 of other units does not match} -body {
    # Deliberate test fault: M7 two units larger in a copy of the design
    set exp [exp_design]
    dict set exp devices M7 units [expr {[dict get $exp devices M7 units] + 2}]
    set copy [spill [file join $exp_views m7.spice] [rajex::netlist::cell $exp taylor_core]]
    rajex::netlist::compare [file join $exp_views taylor_core.spice] $copy taylor_core
} -result 0

test schematic-5.14 {a Rajex netlist with M8's drain on iout instead of iref does not match} -body {
    # Deliberate test fault: M8's drain moved in a copy of Rajex's netlist
    set text [rajex::netlist::cell [exp_design] taylor_core]
    set edited [string map {"XM8 iref bias " "XM8 iout bias "} $text]
    if {$edited eq $text} {
        error "M8's drain was not moved"
    }
    set copy [spill [file join $exp_views swapped.spice] $edited]
    rajex::netlist::compare [file join $exp_views taylor_core.spice] $copy taylor_core
} -result 0

test schematic-5.15 {M9 on one side only does not match, either way round} -body {
    list [rajex::netlist::compare [file join $exp_m9 taylor_core.spice] [file join $exp_views rajex.spice] taylor_core] \
        [rajex::netlist::compare [file join $exp_views taylor_core.spice] [file join $exp_m9 rajex.spice] taylor_core]
} -result {0 0}

test schematic-5.16 {a design without M8 fails on one line and writes no views} -body {
    set exp [exp_design]
    dict unset exp devices M8
    set folder [file join $scratch no_m8]
    set failed [catch {rajex::schematic::write $exp $folder taylor_core} message]
    list $failed $message [llength [split $message \n]] [file exists [file join $folder taylor_core.sch]] \
        [file exists [file join $folder taylor_core.sym]]
} -result {1 {design has no device M8} 1 0 0}

test schematic-5.17 {a missing taylor_core schematic fails} -body {
    rajex::schematic::netlist sky130 [file join $scratch empty] taylor_core
} -returnCodes error -match glob -result {schematic */empty/taylor_core.sch is missing}

test schematic-5.18 {an unknown cell fails in both commands} -body {
    list [catch {rajex::schematic::write [exp_design] [file join $scratch other] other_cell} message] $message \
        [catch {rajex::schematic::netlist sky130 $exp_views other_cell} message] $message \
        [file exists [file join $scratch other]]
} -result {1 {no cell 'other_cell'; the cells are quad_cell, taylor_core, exp_cell} 1 {no cell 'other_cell'; the cells are quad_cell, taylor_core, exp_cell} 0}

test schematic-5.19 {a device without a schematic place fails} -setup {
    set saved $rajex::schematic::places
    dict unset rajex::schematic::places taylor_core M11
} -body {
    rajex::schematic::write [exp_design] [file join $scratch unplaced] taylor_core
} -cleanup {
    set rajex::schematic::places $saved
} -returnCodes error -result {cell taylor_core has no schematic place for device M11}

test schematic-5.21 {a cell without schematic places fails and writes no views} -setup {
    set saved $rajex::schematic::places
    dict unset rajex::schematic::places taylor_core
} -body {
    set folder [file join $scratch no_places]
    list [catch {rajex::schematic::write [exp_design] $folder taylor_core} message] $message [file exists $folder]
} -cleanup {
    set rajex::schematic::places $saved
} -result {1 {no schematic places for cell 'taylor_core'} 0}

test schematic-5.22 {an taylor_core symbol with iout and iref swapped fails the port check} -body {
    # Deliberate test fault: the symbol's last two pins trade numbers in a copy
    set folder [file join $scratch exp_ports]
    rajex::schematic::write [exp_design] $folder taylor_core
    set path [file join $folder taylor_core.sym]
    set text [slurp $path]
    set swapped [string map {"name=iout dir=out sim_pinnumber=5" "name=iout dir=out sim_pinnumber=6"
        "name=iref dir=out sim_pinnumber=6" "name=iref dir=out sim_pinnumber=5"} $text]
    if {$swapped eq $text} {
        error "the pins were not swapped"
    }
    spill $path $swapped
    rajex::schematic::netlist sky130 $folder taylor_core
} -returnCodes error -match glob -result {xschem netlist */taylor_core.spice has ports 'vdd vddb vss iin iref iout', not 'vdd vddb vss iin iout iref'}

# Sizes that the writer turned into the quad_cell views of the last release,
# pinned by the md5 of each view
test schematic-5.20 {quad_cell's views keep their bytes, also beside taylor_core's} -body {
    package require md5
    set fixed [dict create kit sky130 unit {nfet {w 1.06 l 1.8} pfet {w 4.75 l 1.8}} devices {
        M1 {kind pfet units 14} M2 {kind nfet units 14} M3 {kind pfet units 34}
        M4 {kind nfet units 34} M5 {kind pfet units 4} M6 {kind nfet units 14}
    }]
    set folder [file join $scratch both]
    rajex::schematic::write $fixed $folder
    rajex::schematic::write [exp_design] $folder taylor_core
    lmap view {quad_cell.sch quad_cell.sym} {
        string tolower [md5::md5 -hex [slurp [file join $folder $view]]]
    }
} -result {c918942ec116157892f2c304d24bde3a e203542ed1cc8b86c6058c31fe92b01c}

file delete -force $scratch
if {$home eq ""} {
    unset env(HOME)
} else {
    set env(HOME) $home
}
cleanupTests
