package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rajex::design
package require rajex::kit
package require rajex::ngspice
package require rajex::netlist
package require rajex::schematic

set design [rajex::design::read [file join $root design sky130 core.tcl]]
set scratch [exec mktemp -d]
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

file delete -force $scratch
if {$home eq ""} {
    unset env(HOME)
} else {
    set env(HOME) $home
}
cleanupTests
