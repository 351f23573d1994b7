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
