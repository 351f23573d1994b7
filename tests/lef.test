package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests lef]
configure -tmpdir [file join $root build tests lef]
lappend auto_path [file join $root lib]
package require rajex::design
package require rajex::schematic
package require rajex::layout
package require rajex::draw

testConstraint magic [expr {[auto_execok magic] ne ""}]

set scratch [file join [temporaryDirectory] made_up]
file delete -force $scratch
file mkdir $scratch

set core [rajex::design::read [file join $root design sky130 core.tcl]]
set exp [rajex::draw::segmented $core [file join $root design sky130 segments.tcl]]

# LEF AND SYMBOL READERS

proc slurp {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set in [open $path rb]
    set data [read $in]
    close $in
    return $data
}

proc spill {name text} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path wb]
    puts -nonewline $out $text
    close $out
    return $path
}

# Size, origin and every pin's direction and use of a one-macro LEF; a pin
# block that does not close on its own name, or that lacks a direction or a
# rectangle, makes it fail
proc lef_read {path} {
    set result [dict create pins [dict create]]
    set pin ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} $line]
        set key [lindex $words 0]
        if {$pin ne ""} {
            switch -- $key {
                DIRECTION {
                    if {[lindex $words 1] ni {INPUT OUTPUT INOUT FEEDTHRU}} {
                        error "line $number: pin $pin has direction '[lindex $words 1]'"
                    }
                    dict set result pins $pin direction [lindex $words 1]
                }
                USE {
                    dict set result pins $pin use [lindex $words 1]
                }
                RECT {
                    dict set result pins $pin rects 1
                }
                END {
                    if {[llength $words] == 1} {
                        continue
                    }
                    if {[lindex $words 1] ne $pin} {
                        error "line $number: pin $pin ends as '[lindex $words 1]'"
                    }
                    foreach field {direction rects} {
                        if {![dict exists $result pins $pin $field]} {
                            error "line $number: pin $pin has no [expr {$field eq "rects" ? "rectangle" : $field}]"
                        }
                    }
                    set pin ""
                }
                PIN - MACRO - OBS {
                    error "line $number: $key inside pin $pin"
                }
            }
            continue
        }
        switch -- $key {
            PIN {
                set pin [lindex $words 1]
                if {$pin eq "" || [dict exists $result pins $pin]} {
                    error "line $number: pin '$pin' is unnamed or repeated"
                }
                dict set result pins $pin [dict create]
            }
            SIZE {
                if {[llength $words] != 4 || [lindex $words 2] ne "BY"
                        || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]} {
                    error "line $number: garbled SIZE"
                }
                dict set result size [list [lindex $words 1] [lindex $words 3]]
            }
            ORIGIN {
                dict set result origin [lrange $words 1 2]
            }
        }
    }
    if {$pin ne ""} {
        error "pin $pin has no END"
    }
    if {![dict exists $result size] || [dict size [dict get $result pins]] == 0} {
        error "$path has no SIZE or no pin"
    }
    if {![dict exists $result origin]} {
        dict set result origin {0 0}
    }
    return $result
}

# Every pin of an xschem symbol with its direction in LEF's words
proc symbol_pins {path} {
    set pins [dict create]
    foreach pin [rajex::schematic::symbol_pins $path] {
        lassign $pin name dir
        if {![dict exists {in INPUT out OUTPUT inout INOUT} $dir]} {
            error "symbol pin $name has direction '$dir'"
        }
        dict set pins $name [dict get {in INPUT out OUTPUT inout INOUT} $dir]
    }
    return $pins
}

# Pins that differ between the LEF and the symbol, one line each
proc pin_differences {lef symbol} {
    set lines {}
    dict for {name info} [dict get $lef pins] {
        if {![dict exists $symbol $name]} {
            lappend lines "$name only in the LEF"
        } elseif {[dict get $info direction] ne [dict get $symbol $name]} {
            lappend lines "$name is [dict get $info direction] in the LEF and [dict get $symbol $name] on the symbol"
        }
    }
    dict for {name dir} $symbol {
        if {![dict exists $lef pins $name]} {
            lappend lines "$name only on the symbol"
        }
    }
    return [lsort $lines]
}

# Largest difference in um between the LEF's outline and a bounding box
proc outline_error {lef box} {
    lassign $box x1 y1 x2 y2
    lassign [dict get $lef size] width height
    lassign [dict get $lef origin] ox oy
    set errors [list [expr {$width - ($x2 - $x1)}] [expr {$height - ($y2 - $y1)}] \
        [expr {$ox + $x1}] [expr {$oy + $y1}]]
    return [tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]]
}

# GDS READER

proc real8 {bytes} {
    binary scan $bytes cu head
    binary scan $bytes Wu bits
    set value [expr {($bits & 0x00FFFFFFFFFFFFFF) / 2.0**56 * 16.0**(($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# Corners of a box under reflection about x, magnification, a rotation by a
# multiple of 90 degrees and a shift, as a new box
proc placed {box reflect mag angle dx dy} {
    lassign $box x1 y1 x2 y2
    set turns [expr {round($angle / 90.0)}]
    if {abs($angle - 90 * $turns) > 1e-9} {
        error "reference turned by $angle degrees"
    }
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        if {$reflect} {
            set y [expr {-$y}]
        }
        set x [expr {$x * $mag}]
        set y [expr {$y * $mag}]
        for {set k 0} {$k < ($turns % 4 + 4) % 4} {incr k} {
            lassign [list [expr {-$y}] $x] x y
        }
        lappend xs [expr {$x + $dx}]
        lappend ys [expr {$y + $dy}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc union {a b} {
    if {![llength $a]} {
        return $b
    }
    if {![llength $b]} {
        return $a
    }
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
        [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}

proc structure_box {structures name} {
    upvar 1 boxes boxes
    if {[dict exists $boxes $name]} {
        return [dict get $boxes $name]
    }
    if {![dict exists $structures $name]} {
        error "reference to missing structure $name"
    }
    set box [dict get $structures $name shapes]
    foreach ref [dict get $structures $name refs] {
        dict with ref {}
        set child [structure_box $structures $sname]
        if {![llength $child]} {
            continue
        }
        lassign $xy x0 y0
        if {$kind eq "sref"} {
            set box [union $box [placed $child $reflect $mag $angle $x0 $y0]]
            continue
        }
        lassign $colrow columns rows
        lassign $xy - - cx cy rx ry
        foreach i [list 0 [expr {$columns - 1}]] {
            foreach j [list 0 [expr {$rows - 1}]] {
                set dx [expr {$x0 + $i * ($cx - $x0) / double($columns) + $j * ($rx - $x0) / double($rows)}]
                set dy [expr {$y0 + $i * ($cy - $y0) / double($columns) + $j * ($ry - $y0) / double($rows)}]
                set box [union $box [placed $child $reflect $mag $angle $dx $dy]]
            }
        }
    }
    dict set boxes $name $box
    return $box
}

# Bounding box in um of the one top structure's boundaries and boxes, texts
# left out; a path, a truncated stream or more than one top structure fails
proc gds_bbox {path} {
    set data [slurp $path]
    set size [string length $data]
    set structures [dict create]
    set at 0
    set ended 0
    set unit ""
    set element ""
    while {$at < $size} {
        if {$at + 4 > $size || ![binary scan $data @${at}Sucucu length type datatype] || $length < 4
                || $at + $length > $size} {
            error "$path is truncated or garbled at byte $at"
        }
        set body [string range $data $at+4 [expr {$at + $length - 1}]]
        incr at $length
        switch -- $type {
            3 {
                set unit [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set name [string trimright $body \0]
                dict set structures $name [dict create shapes {} refs {}]
            }
            8 - 45 {
                set element [dict create kind shape]
            }
            9 {
                error "$path holds a path, which this reader does not measure"
            }
            10 - 11 {
                set element [dict create kind [expr {$type == 10 ? "sref" : "aref"}] \
                    reflect 0 mag 1.0 angle 0.0 colrow {1 1}]
            }
            12 {
                set element [dict create kind text]
            }
            18 {
                dict set element sname [string trimright $body \0]
            }
            19 {
                binary scan $body SS columns rows
                dict set element colrow [list $columns $rows]
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            27 {
                dict set element mag [real8 $body]
            }
            28 {
                dict set element angle [real8 $body]
            }
            16 {
                binary scan $body I* points
                dict set element xy $points
            }
            17 {
                switch -- [dict get $element kind] {
                    shape {
                        set xs [lmap {x y} [dict get $element xy] {set x}]
                        set ys [lmap {x y} [dict get $element xy] {set y}]
                        dict set structures $name shapes [union [dict get $structures $name shapes] \
                            [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
                    }
                    sref - aref {
                        set refs [dict get $structures $name refs]
                        lappend refs $element
                        dict set structures $name refs $refs
                    }
                }
                set element ""
            }
        }
    }
    if {!$ended || $unit eq ""} {
        error "$path has no ENDLIB or no UNITS"
    }
    set referenced {}
    dict for {name info} $structures {
        foreach ref [dict get $info refs] {
            lappend referenced [dict get $ref sname]
        }
    }
    set tops [lmap name [dict keys $structures] {expr {$name in $referenced ? [continue] : $name}}]
    if {[llength $tops] != 1} {
        error "$path has [llength $tops] top structures"
    }
    set boxes [dict create]
    set box [structure_box $structures [lindex $tops 0]]
    return [lmap value $box {expr {round($value * $unit * 1e6) / 1e6}}]
}

# GDS WRITER FOR MADE-UP STREAMS

proc record {type {format ""} args} {
    set body [expr {$format eq "" ? "" : [binary format $format {*}$args]}]
    return [binary format Sucucu [expr {4 + [string length $body]}] $type 0]$body
}

proc real_record {type args} {
    set body [join [lmap value $args {gds_real $value}] ""]
    return [binary format Sucucu [expr {4 + [string length $body]}] $type 5]$body
}

# An 8-byte GDS real of a positive value
proc gds_real {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc name_record {type name} {
    if {[string length $name] % 2} {
        append name \0
    }
    return [record $type a* $name]
}

# A library of the given structures, each {name elements}, in 1 nm units
proc library {structures} {
    set data [record 0 S 600][record 1 S12 {0 0 0 0 0 0 0 0 0 0 0 0}][name_record 2 test]
    append data [real_record 3 1e-3 1e-9]
    foreach {name elements} $structures {
        append data [record 5 S12 {0 0 0 0 0 0 0 0 0 0 0 0}][name_record 6 $name] $elements [record 7]
    }
    return $data[record 4]
}

proc boundary {x1 y1 x2 y2} {
    return [record 8][record 13 S 1][record 14 S 0][record 16 I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]][record 17]
}

proc sref {name x y {angle 0} {reflect 0}} {
    set data [record 10][name_record 18 $name][record 26 Su [expr {$reflect ? 0x8000 : 0}]]
    if {$angle != 0} {
        append data [real_record 28 $angle]
    }
    return $data[record 16 I2 [list $x $y]][record 17]
}

proc made_up_lef {pins {size "SIZE 10.000 BY 20.000 ;"}} {
    set text "VERSION 5.7 ;\nMACRO made_up\n  CLASS BLOCK ;\n  ORIGIN -1.000 -2.000 ;\n  $size\n"
    foreach {name direction} $pins {
        append text "  PIN $name\n    DIRECTION $direction ;\n    USE SIGNAL ;\n    PORT\n      LAYER met3 ;\n"
        append text "        RECT 1.000 2.000 1.400 2.400 ;\n    END\n  END $name\n"
    }
    return "${text}END made_up\nEND LIBRARY\n"
}

proc made_up_symbol {pins} {
    set text "v {xschem version=3.4.7 file_version=1.2\n}\nK {type=subcircuit\n}\n"
    foreach {name dir} $pins {
        append text "B 5 -2.5 -2.5 2.5 2.5 {name=$name dir=$dir sim_pinnumber=1}\n"
    }
    return $text
}

set symbol_three {a in b out c inout}
set lef_three {a INPUT b OUTPUT c INOUT}

# READERS

test lef-read-1.1 {a LEF gives its size, origin and pins} -body {
    set lef [lef_read [spill three.lef [made_up_lef $lef_three]]]
    list [dict get $lef size] [dict get $lef origin] [dict keys [dict get $lef pins]] \
        [dict get $lef pins b direction] [dict get $lef pins b use]
} -result {{10.000 20.000} {-1.000 -2.000} {a b c} OUTPUT SIGNAL}

test lef-read-1.2 {a missing LEF fails} -body {
    lef_read [file join [temporaryDirectory] none.lef]
} -returnCodes error -match glob -result {no file at *none.lef}

test lef-read-1.3 {a PIN block that ends on another name fails} -body {
    lef_read [spill garbled.lef [string map {{END b} {END c}} [made_up_lef $lef_three]]]
} -returnCodes error -result {line 21: pin b ends as 'c'}

test lef-read-1.4 {a PIN block without a direction fails} -body {
    lef_read [spill garbled.lef [string map {{DIRECTION OUTPUT ;} {}} [made_up_lef $lef_three]]]
} -returnCodes error -result {line 21: pin b has no direction}

test lef-read-1.5 {a PIN block without a rectangle fails} -body {
    lef_read [spill garbled.lef [string map {{RECT 1} {POLYGON 1}} [made_up_lef {a INPUT}]]]
} -returnCodes error -result {line 13: pin a has no rectangle}

test lef-read-1.6 {a LEF cut off inside a PIN block fails} -body {
    set text [made_up_lef $lef_three]
    lef_read [spill garbled.lef [string range $text 0 [string first "END b" $text]-1]]
} -returnCodes error -result {pin b has no END}

test lef-read-1.7 {a LEF with an unknown direction fails} -body {
    lef_read [spill garbled.lef [made_up_lef {a INWARD}]]
} -returnCodes error -result {line 7: pin a has direction 'INWARD'}

test lef-read-1.8 {a LEF without SIZE fails} -body {
    lef_read [spill garbled.lef [made_up_lef $lef_three ""]]
} -returnCodes error -match glob -result {*has no SIZE or no pin}

test lef-read-1.9 {a repeated pin fails} -body {
    lef_read [spill garbled.lef [made_up_lef {a INPUT a OUTPUT}]]
} -returnCodes error -result {line 14: pin 'a' is unnamed or repeated}

test lef-symbol-1.1 {a symbol gives its pins in LEF's words} -body {
    symbol_pins [spill three.sym [made_up_symbol $symbol_three]]
} -result {a INPUT b OUTPUT c INOUT}

test lef-symbol-1.2 {a symbol pin of an unknown direction fails} -body {
    symbol_pins [spill odd.sym [made_up_symbol {a sideways}]]
} -returnCodes error -result {symbol pin a has direction 'sideways'}

# PIN COMPARISON

test lef-compare-1.1 {equal pins in another order differ in nothing} -body {
    pin_differences [lef_read [spill three.lef [made_up_lef {c INOUT a INPUT b OUTPUT}]]] \
        [symbol_pins [spill three.sym [made_up_symbol $symbol_three]]]
} -result {}

test lef-compare-1.2 {a pin missing from the LEF is named} -body {
    pin_differences [lef_read [spill two.lef [made_up_lef {a INPUT c INOUT}]]] \
        [symbol_pins [spill three.sym [made_up_symbol $symbol_three]]]
} -result {{b only on the symbol}}

test lef-compare-1.3 {a pin missing from the symbol is named} -body {
    pin_differences [lef_read [spill three.lef [made_up_lef $lef_three]]] \
        [symbol_pins [spill two.sym [made_up_symbol {a in c inout}]]]
} -result {{b only in the LEF}}

test lef-compare-1.4 {a direction that differs is named, in both orders} -body {
    list [pin_differences [lef_read [spill swapped.lef [made_up_lef {a OUTPUT b OUTPUT c INOUT}]]] \
            [symbol_pins [spill three.sym [made_up_symbol $symbol_three]]]] \
        [pin_differences [lef_read [spill three.lef [made_up_lef $lef_three]]] \
            [symbol_pins [spill swapped.sym [made_up_symbol {a out b out c inout}]]]]
} -result {{{a is OUTPUT in the LEF and INPUT on the symbol}} {{a is INPUT in the LEF and OUTPUT on the symbol}}}

# OUTLINE

test lef-outline-1.1 {an outline 0.004 um off in either sense is within 0.005 um} -body {
    set lef [lef_read [spill three.lef [made_up_lef $lef_three]]]
    list [expr {[outline_error $lef {1 2 11.004 22}] < 0.005}] [expr {[outline_error $lef {1 2 10.996 22}] < 0.005}]
} -result {1 1}

test lef-outline-1.2 {an outline 0.006 um off in either sense is not} -body {
    set lef [lef_read [spill three.lef [made_up_lef $lef_three]]]
    list [expr {[outline_error $lef {1 2 11 22.006}] < 0.005}] [expr {[outline_error $lef {1 2 11 21.994}] < 0.005}]
} -result {0 0}

test lef-outline-1.3 {an outline of the right size at the wrong origin is off} -body {
    set lef [lef_read [spill three.lef [made_up_lef $lef_three]]]
    format %.3f [outline_error $lef {1.5 2 11.5 22}]
} -result 0.500

# The child turned counter-clockwise lies at x 3 to 5 um, mirrored at y 6 to
# 8 um, and mirrored before it is turned at x 20 to 22 um and y 20 to 21 um
test lef-gds-1.1 {the reader places a reference turned, mirrored and shifted} -body {
    set data [library [list child [boundary 0 0 1000 2000] \
        top "[boundary -500 -500 0 0][sref child 5000 0 90][sref child 0 8000 0 1][sref child 20000 20000 90 1]"]]
    gds_bbox [spill made_up.gds $data]
} -result {-0.5 -0.5 22.0 21.0}

test lef-gds-1.2 {a truncated stream fails} -body {
    set data [library [list top [boundary 0 0 1000 2000]]]
    gds_bbox [spill truncated.gds [string range $data 0 end-10]]
} -returnCodes error -match glob -result {*is truncated or garbled at byte *}

test lef-gds-1.3 {a stream with two top structures fails} -body {
    gds_bbox [spill two.gds [library [list one [boundary 0 0 1 1] two [boundary 0 0 1 1]]]]
} -returnCodes error -match glob -result {*has 2 top structures}

test lef-gds-1.4 {a missing stream fails} -body {
    gds_bbox [file join [temporaryDirectory] none.gds]
} -returnCodes error -match glob -result {no file at *none.gds}

# EXP_CELL'S ABSTRACT

test lef-exp-1.0 {magic is on the path} -body {
    expr {[auto_execok magic] ne ""}
} -result 1

set built [file join [temporaryDirectory] exp_cell]
if {[testConstraint magic]} {
    file delete -force $built
    file mkdir $built
    rajex::schematic::write $exp $built exp_cell
    rajex::layout::draw $exp $built exp_cell
}

test lef-exp-1.1 {draw writes exp_cell's LEF beside its GDS} -constraints magic -body {
    list [file size [file join $built exp_cell.lef]] [file exists [file join $built exp_cell.gds]]
} -match glob -result {[1-9]* 1}

test lef-exp-1.2 {the LEF's pins are the symbol's, with its directions} -constraints magic -body {
    set lef [lef_read [file join $built exp_cell.lef]]
    set symbol [symbol_pins [file join $built exp_cell.sym]]
    list [pin_differences $lef $symbol] [lsort [dict keys [dict get $lef pins]]]
} -result {{} {iin iout iref vdd vddb vss}}

test lef-exp-1.3 {the supplies are power and ground pins, the rest signals} -constraints magic -body {
    dict map {name info} [dict get [lef_read [file join $built exp_cell.lef]] pins] {dict get $info use}
} -result {vdd POWER vddb POWER vss GROUND iin SIGNAL iout SIGNAL iref SIGNAL}

test lef-exp-1.4 {the LEF's outline is the GDS bounding box within 0.005 um} -constraints magic -body {
    set box [gds_bbox [file join $built exp_cell.gds]]
    set error [outline_error [lef_read [file join $built exp_cell.lef]] $box]
    list [expr {$error < 0.005}] [format %.3f $error]
} -result {1 0.000}

test lef-exp-1.5 {the LEF is a block} -constraints magic -body {
    regexp -line {^\s*CLASS BLOCK ;$} [slurp [file join $built exp_cell.lef]]
} -result 1

file delete -force $scratch $built
cleanupTests
