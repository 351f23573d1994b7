package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rajex::design
package require rajex::kit
package require rajex::ngspice
package require rajex::netlist

set design [rajex::design::read [file join $root design sky130 core.tcl]]
set scratch [exec mktemp -d]

# HELPERS
proc instances {text} {
    set result [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            dict set result $name $rest
        } elseif {[string match +* $line] && $name ne ""} {
            dict append result $name " [string range $line 1 end]"
        }
    }
    return $result
}

proc parameter {fields key} {
    foreach field $fields {
        if {[string match -nocase $key=* $field]} {
            return [string range $field [string length $key=] end]
        }
    }
    error "no $key in '$fields'"
}

proc changed {path value} {
    global design
    set copy $design
    return [dict set copy {*}$path $value]
}

proc removed {path} {
    global design
    set copy $design
    return [dict unset copy {*}$path]
}

proc close_to {a b {tolerance 1e-7}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# A made-up pair and two segments with rising counts of their own, the
# pair's diode above the falling one and segment 1's copy below it
proc segmented {pair first second} {
    global design
    dict merge $design [dict create pair $pair segments [list \
        [list type linear side upper direction in s1 0.4 i_seg 0.53125 units [concat {threshold 17 ma 5 out 2} $first]] \
        [list type linear side lower direction in s1 0.25 i_seg -0.75 units [concat {threshold 24 mb 4 out 1 turn 4} $second]]]]
}

proc units_of {terminals names} {
    lmap name $names {list $name [dict get $terminals $name units]}
}

# INSTANCES AND SIZES
test netlist-1.1 {six kit devices on the cell's nets, in port order} -body {
    set text [rajex::netlist::quad_cell $design]
    set found {}
    dict for {name rest} [instances $text] {
        lappend found $name [lrange $rest 0 4]
    }
    list [lindex [split $text \n] 0] $found [lindex [split [string trim $text] \n] end]
} -result [list ".subckt quad_cell vdd vddb vss x irise ifall" [list \
    M1 {x x vdd vdd sky130_fd_pr__pfet_01v8} \
    M2 {x x vss vss sky130_fd_pr__nfet_01v8} \
    M3 {bias bias vddb vdd sky130_fd_pr__pfet_01v8} \
    M4 {bias bias vss vss sky130_fd_pr__nfet_01v8} \
    M5 {irise x vdd vdd sky130_fd_pr__pfet_01v8} \
    M6 {ifall x vss vss sky130_fd_pr__nfet_01v8}] \
    ".ends quad_cell"]

test netlist-1.2 {W is units times the finger width, L the finger length, nf the units} -body {
    set bad {}
    dict for {name rest} [instances [rajex::netlist::quad_cell $design]] {
        set kind [dict get $design devices $name kind]
        set units [dict get $design devices $name units]
        set w [dict get $design unit $kind w]
        set l [dict get $design unit $kind l]
        if {![close_to [parameter $rest W] [expr {$units * $w}]]
            || ![close_to [parameter $rest L] $l]
            || [parameter $rest nf] != $units} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test netlist-1.3 {drain and source areas as the kit's symbols give them} -body {
    set rest [dict get [instances [rajex::netlist::quad_cell $design]] M5]
    set units [dict get $design devices M5 units]
    set w [dict get $design unit pfet w]
    list [close_to [parameter $rest ad] [expr {$units / 2 * $w * 0.29}]] \
        [close_to [parameter $rest as] [expr {($units / 2 + 1) * $w * 0.29}]] \
        [close_to [parameter $rest pd] [expr {$units * ($w + 0.29)}]] \
        [close_to [parameter $rest ps] [expr {($units + 2) * ($w + 0.29)}]] \
        [close_to [parameter $rest nrd] [expr {0.29 / ($units * $w)}] 1e-6]
} -result {1 1 1 1 1}

test netlist-1.4 {no multiplier and no element other than kit devices} -body {
    set text [rajex::netlist::quad_cell $design]
    list [regexp -nocase {(^|\s)m=} $text] [regexp -line -nocase {^[^x.+*]} $text]
} -result {0 0}

test netlist-1.5 {the same text on every call} -body {
    string equal [rajex::netlist::quad_cell $design] [rajex::netlist::quad_cell $design]
} -result 1

test netlist-1.6 {numbers are short and free of rounding noise} -body {
    list [rajex::netlist::number [expr {20 * 3.075}]] [rajex::netlist::number 2.0] \
        [rajex::netlist::number 0.0016260162601626016] [rajex::netlist::number 1.5e-12]
} -result {61.5 2 0.0016260163 1.5e-12}

test netlist-1.7 {rising takes the _rise count where there is one, and the plain count where there is not} -body {
    list [rajex::netlist::rising {diode 8 diode_rise 12} diode] [rajex::netlist::rising {copy 8 copy_rise 6} copy] \
        [rajex::netlist::rising {diode 8} diode] [rajex::netlist::rising {copy 8 diode_rise 12} copy]
} -result {12 6 8 8}

test netlist-1.8 {MDR and each MR take the rising counts, MDF and each MF the plain ones} -body {
    set copy [segmented {units 8 diode 8 diode_rise 12} {copy 8 copy_rise 6} {copy 8}]
    units_of [rajex::netlist::terminals exp_cell $copy] {MDR MDF MR1 MF1 MR2 MF2}
} -result {{MDR 12} {MDF 8} {MR1 6} {MF1 8} {MR2 8} {MF2 8}}

test netlist-1.9 {without rising counts MDR and every MR take the plain ones} -body {
    set copy [segmented {units 8 diode 6} {copy 4} {copy 10}]
    units_of [rajex::netlist::segment_terminals [dict get $copy pair] [dict get $copy segments]] {MDR MDF MR1 MF1 MR2 MF2}
} -result {{MDR 6} {MDF 6} {MR1 4} {MF1 4} {MR2 10} {MF2 10}}

test netlist-1.10 {a rising count reaches the netlist's W and nf, the falling side keeps its own} -body {
    set copy [segmented {units 8 diode 8 diode_rise 12} {copy 8 copy_rise 6} {copy 8}]
    set found [instances [rajex::netlist::exp_cell $copy]]
    lmap name {MDR MDF MR1 MF1} {
        set rest [dict get $found $name]
        list $name [rajex::netlist::number [parameter $rest W]] [parameter $rest nf]
    }
} -result {{MDR 13.56 12} {MDF 40.48 8} {MR1 6.78 6} {MF1 40.48 8}}

test netlist-1.11 {a core device of its own finger width has W, areas and perimeters of that width} -body {
    set w 6.07
    set rest [dict get [instances [rajex::netlist::quad_cell [changed {devices M5 w} $w]]] M5]
    list [close_to [parameter $rest W] [expr {4 * $w}]] [parameter $rest nf] \
        [close_to [parameter $rest ad] [expr {2 * $w * 0.29}]] \
        [close_to [parameter $rest as] [expr {3 * $w * 0.29}]] \
        [close_to [parameter $rest pd] [expr {4 * ($w + 0.29)}]] \
        [close_to [parameter $rest ps] [expr {6 * ($w + 0.29)}]] \
        [close_to [parameter $rest nrd] [expr {0.29 / (4 * $w)}] 1e-6]
} -result {1 4 1 1 1 1 1}

test netlist-1.12 {only the device of its own width changes, and its fingers are that wide} -body {
    set copy [changed {devices M5 w} 6.07]
    set wide [rajex::netlist::devices $copy]
    set unit [rajex::netlist::devices $design]
    set changed [lmap name [dict keys $unit] {expr {[dict get $wide $name] eq [dict get $unit $name] ? [continue] : $name}}]
    set fingers [lsearch -all -inline -regexp [split [rajex::netlist::fingers $copy] \n] {^XM5_}]
    list $changed [dict get $wide M5 w] [llength $fingers] [lsort -unique [lmap line $fingers {parameter $line w}]]
} -result {M5 6.07 4 6.07}

test netlist-1.13 {a width just at the unit's is the unit device, one just past it is its own} -body {
    set unit [dict get [rajex::netlist::devices $design] M6]
    list [string equal [dict get [rajex::netlist::devices [changed {devices M6 w} 1.13]] M6] $unit] \
        [dict get [rajex::netlist::devices [changed {devices M6 w} 1.14]] M6 W]
} -result {1 2.28}

test netlist-1.14 {segment devices ignore a finger width, from the devices table or their own counts} -body {
    set copy [segmented {units 8 diode 8 w 9} {copy 8 w 9} {copy 8 w bad}]
    dict set copy devices MSP {kind pfet units 8 w 9}
    dict set copy devices MR2 {kind nfet units 8 w bad}
    set devices [rajex::netlist::devices $copy exp_cell]
    lmap name {MSP MDR MR1 MT1 MR2} {list $name [dict get $devices $name w]}
} -result {{MSP 5.06} {MDR 1.13} {MR1 1.13} {MT1 5.06} {MR2 1.13}}

test netlist-1.15 {MDR and every MR take length_rise, every other device the unit's length} -body {
    set copy [segmented {units 8 diode 8 length_rise 3.89} {copy 8} {copy 8}]
    set devices [rajex::netlist::devices $copy exp_cell]
    set own [dict filter $devices script {name device} {expr {[dict get $device l] != 1.8}}]
    set found [instances [rajex::netlist::exp_cell $copy]]
    list [dict map {name device} $own {dict get $device l}] [dict size $devices] \
        [lmap name {MDR MR1 MR2 MDF MF1 MB2 M2} {parameter [dict get $found $name] L}]
} -result {{MDR 3.89 MR1 3.89 MR2 3.89} 25 {3.89 3.89 3.89 1.8 1.8 1.8 1.8}}

# DESIGN ERRORS
test netlist-2.1 {an odd unit count fails} -body {
    rajex::netlist::quad_cell [changed {devices M5 units} 7]
} -returnCodes error -result {device M5 has 7 units; it needs an even count of at least 2, one half on each side}

test netlist-2.2 {two units is the least count} -body {
    llength [dict keys [instances [rajex::netlist::quad_cell [changed {devices M5 units} 2]]]]
} -result 6

test netlist-2.3 {no units fails} -body {
    rajex::netlist::quad_cell [changed {devices M5 units} 0]
} -returnCodes error -match glob -result {device M5 has 0 units*}

test netlist-2.4 {a fractional or garbled unit count fails} -body {
    list [catch {rajex::netlist::quad_cell [changed {devices M6 units} 20.0]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {devices M6 units} twenty]}] \
        [catch {rajex::netlist::quad_cell [changed {devices M6 units} 020]}]
} -result {1 {device M6 has 20.0 units; it needs an even count of at least 2, one half on each side} 1 1}

test netlist-2.5 {a missing device fails} -body {
    rajex::netlist::quad_cell [removed {devices M4}]
} -returnCodes error -result {design has no device M4}

test netlist-2.6 {a device without a unit count fails} -body {
    rajex::netlist::quad_cell [removed {devices M2 units}]
} -returnCodes error -result {device M2 has no unit count}

test netlist-2.7 {a missing unit fails} -body {
    rajex::netlist::quad_cell [removed {unit nfet}]
} -returnCodes error -result {design has no nfet unit (w and l)}

test netlist-2.8 {a unit without a length fails} -body {
    rajex::netlist::quad_cell [removed {unit pfet l}]
} -returnCodes error -result {design has no pfet unit (w and l)}

test netlist-2.9 {no unit table at all fails} -body {
    rajex::netlist::quad_cell [removed unit]
} -returnCodes error -result {design has no unit}

test netlist-2.10 {a device of the wrong kind fails} -body {
    rajex::netlist::quad_cell [changed {devices M5 kind} nfet]
} -returnCodes error -result {device M5 must be a pfet}

test netlist-2.11 {a garbled finger width fails} -body {
    rajex::netlist::quad_cell [changed {unit pfet w} 3.0.75]
} -returnCodes error -result {pfet unit w '3.0.75' is not a number}

test netlist-2.12 {a finger just under the kit's least width fails, one at it passes} -body {
    list [catch {rajex::netlist::quad_cell [changed {unit nfet w} 0.415]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {unit nfet w} 0.42]}]
} -result {1 {nfet unit w 0.415 is below the kit's least w 0.42} 0}

test netlist-2.13 {a length just under the kit's least length fails, one at it passes} -body {
    list [catch {rajex::netlist::quad_cell [changed {unit pfet l} 0.145]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {unit pfet l} 0.15]}]
} -result {1 {pfet unit l 0.145 is below the kit's least l 0.15} 0}

test netlist-2.14 {an unknown kit fails} -body {
    rajex::netlist::quad_cell [changed kit nokit]
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test netlist-2.15 {a devices entry that is no dict fails} -body {
    rajex::netlist::quad_cell [changed devices {M1 M2 M3}]
} -returnCodes error -result {design is garbled: unit and devices must be dicts}

test netlist-2.16 {extra devices of a larger cell are left out} -body {
    set copy [changed {devices M7} {kind pfet units 4}]
    lsort [dict keys [instances [rajex::netlist::quad_cell $copy]]]
} -result {M1 M2 M3 M4 M5 M6}

test netlist-2.17 {a finger just under the unit's width fails, pfet or nfet} -body {
    list [catch {rajex::netlist::quad_cell [changed {devices M5 w} 5.05]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {devices M6 w} 1.12]} message] $message
} -result {1 {device M5 has finger width '5.05'; it needs a number of at least the pfet unit's 5.06, on the 0.005 um grid} 1 {device M6 has finger width '1.12'; it needs a number of at least the nfet unit's 1.13, on the 0.005 um grid}}

test netlist-2.18 {a garbled or empty finger width fails} -body {
    list [catch {rajex::netlist::quad_cell [changed {devices M5 w} 6.0.72]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {devices M5 w} {}]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {devices M5 w} 6um]}]
} -result {1 {device M5 has finger width '6.0.72'; it needs a number of at least the pfet unit's 5.06, on the 0.005 um grid} 1 {device M5 has finger width ''; it needs a number of at least the pfet unit's 5.06, on the 0.005 um grid} 1}

test netlist-2.19 {an infinite or not-a-number finger width fails in one line} -body {
    list [catch {rajex::netlist::quad_cell [changed {devices M5 w} Inf]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {devices M5 w} NaN]} message] $message
} -result {1 {device M5 has finger width 'Inf'; it needs a number of at least the pfet unit's 5.06, on the 0.005 um grid} 1 {device M5 has finger width 'NaN'; it needs a number of at least the pfet unit's 5.06, on the 0.005 um grid}}

test netlist-2.21 {a finger width off the 0.005 um grid fails} -body {
    list [catch {rajex::netlist::quad_cell [changed {devices M5 w} 6.072]} message] $message \
        [catch {rajex::netlist::quad_cell [changed {devices M5 w} 6.075]}]
} -result {1 {device M5 has finger width '6.072'; it needs a number of at least the pfet unit's 5.06, on the 0.005 um grid} 0}

test netlist-2.20 {a garbled rising count fails as any segment count does} -body {
    list [catch {rajex::netlist::devices [segmented {units 8 diode 8 diode_rise 0} {copy 8} {copy 8}] exp_cell} message] $message \
        [catch {rajex::netlist::devices [segmented {units 8 diode 8} {copy 8 copy_rise 2.5} {copy 8}] exp_cell} message] $message
} -result {1 {device MDR has '0' units; it needs a whole count of at least 1} 1 {device MR1 has '2.5' units; it needs a whole count of at least 1}}

test netlist-2.22 {a rising length below the unit's or off the 0.005 um grid fails in one line, one at the unit's passes} -body {
    set result {}
    foreach length {1.795 3.892 1.8 1.805} {
        set status [catch {rajex::netlist::devices [segmented [list units 8 diode 8 length_rise $length] {copy 8} {copy 8}] exp_cell} message]
        lappend result $status [expr {$status ? $message : [dict get $message MR1 l]}]
    }
    set result
} -result {1 {device MDR has length '1.795'; it needs a number of at least the nfet unit's 1.8, on the 0.005 um grid} 1 {device MDR has length '3.892'; it needs a number of at least the nfet unit's 1.8, on the 0.005 um grid} 0 1.8 0 1.805}

test netlist-2.23 {a garbled, empty, infinite or not-a-number rising length fails in one line} -body {
    lmap length {3..89 {} 3.89um Inf NaN} {
        set status [catch {rajex::netlist::exp_cell [segmented [list units 8 diode 8 length_rise $length] {copy 8} {copy 8}]} message]
        list $status [llength [split $message \n]] [string equal $message \
            "device MDR has length '$length'; it needs a number of at least the nfet unit's 1.8, on the 0.005 um grid"]
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

# OPERATING POINT
test netlist-3.1 {the cell biases itself at tt with x held by a 0 A source} -body {
    set kit [rajex::kit::get sky130]
    set deck "* quad_cell operating point\n[rajex::kit::lib_lines $kit tt]\n"
    append deck [rajex::netlist::quad_cell $design]
    set vdd [dict get $design vdd]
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
let icell = -i(Vdd) - i(Vrise)
let irise = i(Vrise)
let ifall = -i(Vfall)
let vx = v(x)
print ibias icell irise ifall vx
.endc
.end
}
    set values [rajex::ngspice::run [file join $scratch op] $deck {ibias icell irise ifall vx}]
    dict with values {}
    set units [dict get $design devices]
    set copy [expr {double([dict get $units M5 units]) / [dict get $units M1 units]}]
    set bias [expr {double([dict get $units M4 units]) / [dict get $units M6 units]}]
    list [expr {$ibias > 10e-6 && $ibias < 100e-6}] \
        [expr {$vx > 0.5 && $vx < 1.2}] \
        [expr {abs($irise / $icell / $copy - 1) < 0.05}] \
        [expr {abs($ibias / $ifall / $bias - 1) < 0.05}]
} -result {1 1 1 1}

# NETGEN VERDICT
test netlist-4.1 {a unique match with nothing after it is a match} -body {
    rajex::netlist::verdict "Netlists match uniquely.\n\nFinal result: Circuits match uniquely.\n"
} -result 1

test netlist-4.2 {a unique match with property errors is no match} -body {
    rajex::netlist::verdict "Netlists match uniquely with property errors.\n\nFinal result: Circuits match uniquely.\nProperty errors were found.\n\nThe following cells had property errors:\n quad_cell\n"
} -result 0

test netlist-4.3 {the console form of the final result is read the same way} -body {
    rajex::netlist::verdict "Final result: \nCircuits match uniquely.\nProperty errors were found.\n"
} -result 0

test netlist-4.4 {a pin or topology difference is no match} -body {
    list [rajex::netlist::verdict "Final result: Top level cell failed pin matching.\n"] \
        [rajex::netlist::verdict "Final result: Netlists do not match.\n"]
} -result {0 0}

test netlist-4.5 {a report without a final result fails} -body {
    rajex::netlist::verdict "Netlists match uniquely.\n" lvs.log
} -returnCodes error -result {netgen lvs.log has no final result}

test netlist-4.6 {an unknown final result fails} -body {
    rajex::netlist::verdict "Final result: Something else.\n" lvs.log
} -returnCodes error -result {netgen lvs.log has a final result Rajex does not know: Final result: Something else.}

test netlist-4.7 {a missing netlist fails before netgen runs} -body {
    rajex::netlist::compare [file join $scratch none.spice] [file join $scratch none.spice] quad_cell
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test netlist-4.8 {a netlist without the cell fails} -setup {
    set path [file join $scratch other.spice]
    set out [open $path w]
    puts $out ".subckt other a b\n.ends"
    close $out
} -body {
    rajex::netlist::compare $path $path quad_cell
} -returnCodes error -match glob -result {netlist */other.spice has no subcircuit quad_cell}

file delete -force $scratch
cleanupTests
