package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/bench
configure -tmpdir [file normalize build/tests/bench]
lappend auto_path [file join [pwd] lib]
package require rajex::bench
package require rajex::design
package require rajex::netlist
package require rajex::ngspice
package require rajex::kit

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sample_design {} {
    dict create kit sky130 \
        devices {M1 {kind pfet units 14} M2 {kind nfet units 16} M3 {kind pfet units 42}
                 M4 {kind nfet units 48} M5 {kind pfet units 4} M6 {kind nfet units 18}} \
        weights {rise 0.27 fall 0.061 constant 0.033}
}

proc deck_lines {deck} {
    split [string trimright $deck \n] \n
}

proc has_line {deck line} {
    expr {[lsearch -exact [deck_lines $deck] $line] >= 0}
}

# Supply, models and cell that signoff would otherwise supply
proc prelude {corner netlist} {
    set kit [rajex::kit::get sky130]
    list ".param vdd=[dict get $kit vdd]" [rajex::kit::lib_lines $kit $corner] ".include [file normalize $netlist]"
}

proc core_netlist {folder} {
    file mkdir $folder
    set path [file join $folder quad_cell.spice]
    set out [open $path w]
    puts -nonewline $out [rajex::netlist::quad_cell [rajex::design::read design/sky130/core.tcl]]
    close $out
    return $path
}

proc core_deck {folder} {
    set design [rajex::design::read design/sky130/core.tcl]
    rajex::bench::quad_cell $design [prelude tt [core_netlist $folder]]
}

# One standalone run of the core deck, shared by the tests that read it
proc standalone {} {
    global standalone_values
    if {![info exists standalone_values]} {
        set folder [file join [temporaryDirectory] standalone]
        set failed [catch {
            rajex::ngspice::run $folder [core_deck $folder] [rajex::bench::figures]
        } standalone_values]
        file delete -force $folder
        if {$failed} {
            set message $standalone_values
            unset standalone_values
            error "standalone run failed: $message"
        }
    }
    return $standalone_values
}

proc vector_lines {name values} {
    set lines [list "let $name = vector([llength $values])"]
    set index 0
    foreach value $values {
        lappend lines "let $name\[$index\] = $value"
        incr index
    }
    return $lines
}

# A deck of a test circuit on node x with only the X pole lines
proc pole_run {name circuit} {
    set lines [list "pole test $name" {*}$circuit "iin x 0 dc 0 ac 1" ".control" \
        "setplot new" "set results = \$curplot" "let done = 0" {*}[rajex::bench::pole_lines] \
        "if done = 1" "  print x_pole_mhz" "else" "  quit 1" "end" ".endc" ".end"]
    set folder [file join [temporaryDirectory] $name]
    set failed [catch {rajex::ngspice::run $folder "[join $lines \n]\n" x_pole_mhz} result]
    file delete -force $folder
    if {$failed} {
        return [list error $result]
    }
    return [dict get $result x_pole_mhz]
}

# First frequency where abs(Z) of R, C and a series Ls Cs Rs branch, all in
# parallel, falls 3 dB below its 1 kHz value, by a fine search
proc pole_expected {r c ls cs rs} {
    set pi [expr {acos(-1)}]
    set db {{f} {
        upvar r r c c ls ls cs cs rs rs pi pi
        set w [expr {2 * $pi * $f}]
        set real [expr {1.0 / $r}]
        set imag [expr {$w * $c}]
        if {$cs > 0} {
            set xs [expr {$w * $ls - 1.0 / ($w * $cs)}]
            set m2 [expr {$rs * $rs + $xs * $xs}]
            set real [expr {$real + $rs / $m2}]
            set imag [expr {$imag - $xs / $m2}]
        }
        expr {-10 * log10($real * $real + $imag * $imag)}
    }}
    set reference [apply $db 1e3]
    set f 1e3
    while {[apply $db $f] - $reference > -3} {
        set f [expr {$f * 1.0001}]
    }
    return [expr {$f / 1e6}]
}

# A control-only deck that evaluates the deck's figure lines on given vectors
proc figure_run {name vectors} {
    set lines [list "figure test $name" "v1 a 0 1" "r1 a 0 1k" ".control" "set numdgt = 10" "op" "setplot new"]
    dict for {vector values} $vectors {
        lappend lines {*}[vector_lines $vector $values]
    }
    lappend lines {*}[rajex::bench::figure_lines]
    foreach figure {drain_rise_pct drain_fall_pct drain_rise_out_pct drain_fall_out_pct} {
        lappend lines "print $figure"
    }
    foreach n {0 1 2} {
        lappend lines "let rise_dev_$n = rise_dev\[$n\]" "let fall_dev_$n = fall_dev\[$n\]" \
            "print rise_dev_$n" "print fall_dev_$n"
    }
    lappend lines ".endc" ".end"
    set folder [file join [temporaryDirectory] $name]
    set result [rajex::ngspice::run $folder "[join $lines \n]\n" drain_rise_out_pct]
    file delete -force $folder
    return $result
}

# Largest abs(e share) over points, e = I_mid / I_x - 1 with equal diode
# currents, share = I_mid w / (I5_mid + wf I6_mid)
proc drain_expected {errors weight others weight_others} {
    set largest 0
    foreach e $errors other $others {
        set total [expr {(1 + $e) * $weight + (1 + $other) * $weight_others}]
        set largest [expr {max($largest, abs($e * (1 + $e) * $weight / $total))}]
    }
    expr {100 * $largest}
}

proc drain_vectors {rise_errors fall_errors fall_weight} {
    set ones {1 1 1}
    dict create input {0 0 0} i0c {1} i0 {1} rise_mid $ones rise_x $ones m5_x $ones m6_x $ones \
        m5_mid [lmap e $rise_errors {expr {1 + $e}}] m6_mid [lmap e $fall_errors {expr {1 + $e}}] \
        fall_weight [list $fall_weight] constant {0}
}

# DECK TEXT

test bench-text-1.0 {the title line comes first and the generator line second} -body {
    set lines [deck_lines [rajex::bench::quad_cell [sample_design]]]
    list [regexp {^[A-Za-z]} [lindex $lines 0]] [lindex $lines 1]
} -result {1 {* Generated by rajex.tcl draw from design/sky130/core.tcl; run draw again rather than edit it.}}

test bench-text-1.1 {unit counts and weights are written from the design, the rise weight as drawn} -body {
    set deck [rajex::bench::quad_cell [sample_design]]
    lmap line {{let n1 = 14} {let n2 = 16} {let n3 = 42} {let n5 = 4} {let n6 = 18}
        {let rise_weight = 0.28571429} {let fall_weight = 0.061} {let constant = 0.033}} {
        has_line $deck $line
    }
} -result {1 1 1 1 1 1 1 1}

test bench-text-1.2 {the deck instantiates quad_cell and feeds vdd and vddb through their own sources} -body {
    set deck [rajex::bench::quad_cell [sample_design]]
    lmap line {{xdut vdd vddb 0 x irise ifall quad_cell} {vdd vdd 0 {vdd}} {vddb vddb 0 {vdd}}
        {iin x 0 dc 0 ac 1} {vrise irise 0 {vdd/2}} {vfall ifall 0 {vdd/2}}} {
        has_line $deck $line
    }
} -result {1 1 1 1 1 1}

test bench-text-1.3 {the deck holds no models, cell or vdd parameter of its own} -body {
    regexp -nocase -line {^\s*\.(lib|include|param|subckt)} [rajex::bench::quad_cell [sample_design]]
} -result 0

test bench-text-1.4 {prelude lines follow the generator line} -body {
    lrange [deck_lines [rajex::bench::quad_cell [sample_design] {{.param vdd=1.8} {.include cell.spice}}]] 2 3
} -result {{.param vdd=1.8} {.include cell.spice}}

test bench-text-1.5 {every figure has a print line} -body {
    set deck [rajex::bench::quad_cell [sample_design]]
    set missing {}
    foreach figure [rajex::bench::figures] {
        if {![has_line $deck "  print $figure"]} {
            lappend missing $figure
        }
    }
    list [llength [rajex::bench::figures]] $missing
} -result {34 {}}

test bench-text-2.0 {a design without devices fails in one line} -body {
    rajex::bench::quad_cell [dict remove [sample_design] devices]
} -returnCodes error -result {design has no devices}

test bench-text-2.1 {a design without weights fails in one line} -body {
    rajex::bench::quad_cell [dict remove [sample_design] weights]
} -returnCodes error -result {design has no weights}

test bench-text-2.2 {a design without the fall weight fails} -body {
    set design [sample_design]
    dict set design weights {rise 0.27 constant 0.033}
    rajex::bench::quad_cell $design
} -returnCodes error -result {design has no fall weight}

test bench-text-2.3 {a device without a unit count fails} -body {
    set design [sample_design]
    dict set design devices M5 {kind pfet}
    rajex::bench::quad_cell $design
} -returnCodes error -result {design has no unit count for M5}

test bench-text-2.4 {a garbled unit count fails} -body {
    set design [sample_design]
    dict set design devices M3 units 4x2
    rajex::bench::quad_cell $design
} -returnCodes error -result {device M3 has '4x2' units, not a positive whole number}

test bench-text-2.5 {zero units fail and one unit passes} -body {
    set design [sample_design]
    dict set design devices M6 units 0
    set zero [catch {rajex::bench::quad_cell $design}]
    dict set design devices M6 units 1
    list $zero [has_line [rajex::bench::quad_cell $design] {let n6 = 1}]
} -result {1 1}

test bench-text-2.6 {a weight just below zero fails and zero passes} -body {
    set design [sample_design]
    dict set design weights constant -0.001
    set below [catch {rajex::bench::quad_cell $design} message]
    dict set design weights constant 0
    list $below $message [has_line [rajex::bench::quad_cell $design] {let constant = 0}]
} -result {1 {constant weight '-0.001' is not a number of at least zero} 1}

test bench-text-2.7 {a garbled weight and a garbled device table fail} -body {
    set design [sample_design]
    dict set design weights fall high
    set weight [catch {rajex::bench::quad_cell $design} first]
    set design [sample_design]
    dict set design devices "M1 \{kind pfet"
    set table [catch {rajex::bench::quad_cell $design} second]
    list $weight $first $table $second
} -result {1 {fall weight 'high' is not a number of at least zero} 1 {design is garbled: devices and weights must be dicts}}

# X POLE LINES

test bench-pole-1.0 {the pole of R and C is found where abs(Z) is 3 dB down} -body {
    set found [pole_run rc {"r1 x 0 10k" "c1 x 0 1p"}]
    set expected [pole_expected 10e3 1e-12 0 0 0]
    list [near $found $expected [expr {0.005 * $expected}]] [near $expected 15.9155 0.1]
} -result {1 1}

test bench-pole-1.1 {a notch below the pole is the first crossing} -body {
    set circuit {"r1 x 0 10k" "c1 x 0 0.1p" "rs x n1 1k" "ls n1 n2 10u" "cs n2 0 2.5p"}
    set found [pole_run notch_first $circuit]
    set expected [pole_expected 10e3 0.1e-12 10e-6 2.5e-12 1e3]
    list [near $found $expected [expr {0.01 * $expected}]] [expr {$expected < 50}]
} -result {1 1}

test bench-pole-1.2 {a pole below the notch is the first crossing} -body {
    set circuit {"r1 x 0 10k" "c1 x 0 10p" "rs x n1 1k" "ls n1 n2 10u" "cs n2 0 2.5p"}
    set found [pole_run pole_first $circuit]
    set expected [pole_expected 10e3 10e-12 10e-6 2.5e-12 1e3]
    list [near $found $expected [expr {0.01 * $expected}]] [expr {$expected < 2}]
} -result {1 1}

# A resistor r2 in series with a large capacitor, across r1, brings the
# response down to a floor of r1 || r2 over r1. A floor at -2.99 dB never
# crosses and must fail; one at -3.01 dB crosses.
test bench-pole-2.0 {a response that falls only 2.99 dB fails and one that falls 3.01 dB passes} -body {
    set results {}
    foreach floor {-2.99 -3.01} {
        set ratio [expr {pow(10, $floor / 20.0)}]
        set r2 [expr {1e3 * $ratio / (1 - $ratio)}]
        set found [pole_run floor[string map {- m . _} $floor] [list "r1 x 0 1k" "r2 x n1 $r2" "c2 n1 0 1p"]]
        lappend results [expr {[lindex $found 0] eq "error"}]
    }
    set results
} -result {1 0}

# FIGURE LINES

test bench-figure-1.0 {the largest drain error share is picked in both orders and whatever its sign} -body {
    set first [figure_run order_a [drain_vectors {-0.05 0.01 0.03} {0.08 -0.01 0.03} 0.25]]
    set second [figure_run order_b [drain_vectors {0.03 0.01 -0.05} {0.03 -0.01 0.08} 0.25]]
    set expected_rise [drain_expected {-0.05 0.01 0.03} 1 {0.08 -0.01 0.03} 0.25]
    set expected_fall [drain_expected {0.08 -0.01 0.03} 0.25 {-0.05 0.01 0.03} 1]
    list [near [dict get $first drain_rise_out_pct] $expected_rise 1e-6] \
        [near [dict get $second drain_rise_out_pct] $expected_rise 1e-6] \
        [near [dict get $first drain_fall_out_pct] $expected_fall 1e-6] \
        [near [dict get $second drain_fall_out_pct] $expected_fall 1e-6] \
        [expr {$expected_rise > 3.5 && $expected_fall > 1.5}]
} -result {1 1 1 1 1}

test bench-figure-1.1 {the drain errors at x = 0 come from the third point, with their sign} -body {
    set result [figure_run at_zero [drain_vectors {0.02 -0.05 -0.004} {-0.01 0.03 0.007} 0.25]]
    list [near [dict get $result drain_rise_pct] -0.4 1e-6] [near [dict get $result drain_fall_pct] 0.7 1e-6]
} -result {1 1}

# At u = 4.4 and -4.4 the falling and rising laws are clipped to zero, so a
# current of 0.01 or 0.02 I0c there is all deviation. At u = 3.6 the falling
# law is still (0.1)^2.
test bench-figure-1.2 {the square laws are clipped to zero just past abs(u) = 4} -body {
    set vectors [drain_vectors {0 0 0} {0 0 0} 0.25]
    dict set vectors input {4.4 -4.4 3.6}
    dict set vectors rise_mid {4.41 0.02 3.61}
    set result [figure_run clipped $vectors]
    lmap name {rise_dev_0 fall_dev_0 rise_dev_1 fall_dev_1 rise_dev_2 fall_dev_2} expected {0 1 2 1 0 0} {
        near [dict get $result $name] $expected 1e-6
    }
} -result {1 1 1 1 1 1}

# STANDALONE RUN AT TT

test bench-run-1.0 {every figure is printed and is a number} -body {
    set values [standalone]
    set bad {}
    foreach figure [rajex::bench::figures] {
        if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
            lappend bad $figure
        }
    }
    set bad
} -result {}

test bench-run-1.1 {rise_3 and fall_3 are one at x = 0} -body {
    set values [standalone]
    list [near [dict get $values rise_3] 1 1e-6] [near [dict get $values fall_3] 1 1e-6]
} -result {1 1}

test bench-run-1.2 {I0 is k times I0c within 1%, and the rising current grows with x} -body {
    set values [standalone]
    set design [rajex::design::read design/sky130/core.tcl]
    set ratio [expr {[dict get $values i0_ua] / [dict get $values i0c_ua] / [dict get $design k]}]
    set rises [lmap n {1 2 3 4 5 6} {dict get $values rise_$n}]
    list [near $ratio 1 0.01] [expr {$rises eq [lsort -real $rises]}]
} -result {1 1}

# A second deck reads the drain currents of M1, M2, M5 and M6 from the
# devices themselves, with one supply for vdd and vddb and the outputs held
# by a single source.
test bench-run-1.3 {copy errors agree with device currents from a separate deck within 0.05%} -body {
    set values [standalone]
    set folder [file join [temporaryDirectory] crosscheck]
    set netlist [core_netlist $folder]
    set kit [rajex::kit::get sky130]
    set design [rajex::design::read design/sky130/core.tcl]
    set pfet [dict get $kit pfet]
    set nfet [dict get $kit nfet]
    set deck [join [list "quad_cell copy currents" {*}[prelude tt $netlist] \
        "xdut supply supply 0 x out out quad_cell" "vsupply supply 0 {vdd}" "vout out 0 {vdd/2}" \
        ".control" "set numdgt = 10" "op" \
        "let m1 = @m.xdut.xm1.m$pfet\[id\]" "let m5 = @m.xdut.xm5.m$pfet\[id\]" \
        "let m2 = @m.xdut.xm2.m$nfet\[id\]" "let m6 = @m.xdut.xm6.m$nfet\[id\]" \
        "let rise_ratio = m5 / m1" "let fall_ratio = m6 / m2" \
        "print rise_ratio" "print fall_ratio" ".endc" ".end"] \n]
    set currents [rajex::ngspice::run $folder "$deck\n" {rise_ratio fall_ratio}]
    file delete -force $folder
    set units [dict get $design devices]
    set rise [expr {100 * ([dict get $currents rise_ratio] / ([dict get $units M5 units] / double([dict get $units M1 units]))) - 100}]
    set fall [expr {100 * ([dict get $currents fall_ratio] / ([dict get $units M6 units] / double([dict get $units M2 units]))) - 100}]
    list [near [dict get $values copy_rise_pct] $rise 0.05] [near [dict get $values copy_fall_pct] $fall 0.05] \
        [expr {abs($rise) > 0.05}]
} -result {1 1 1}

# FAILED MEASUREMENTS

test bench-fail-1.0 {an AC sweep that stops at 1 MHz fails and prints no figure} -body {
    set folder [file join [temporaryDirectory] no_pole]
    set deck [string map {"ac dec 50 1k 10g" "ac dec 50 1k 1meg"} [core_deck $folder]]
    set failed [catch {rajex::ngspice::run $folder $deck [rajex::bench::figures]} message]
    set in [open [file join $folder ngspice.log]]
    set log [read $in]
    close $in
    file delete -force $folder
    list $failed [dict size [rajex::ngspice::parse $log]] [string match "*a measurement failed*" $log]
} -result {1 0 1}

test bench-fail-1.1 {a deck run without the quad_cell subcircuit fails} -body {
    set folder [file join [temporaryDirectory] no_cell]
    set kit [rajex::kit::get sky130]
    set design [rajex::design::read design/sky130/core.tcl]
    set deck [rajex::bench::quad_cell $design [list ".param vdd=1.8" [rajex::kit::lib_lines $kit tt]]]
    set failed [catch {rajex::ngspice::run $folder $deck [rajex::bench::figures]} message]
    file delete -force $folder
    list $failed [string match "ngspice failed*" $message]
} -result {1 1}

cleanupTests
