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
        {let rise_weight = 0.28571429} {let fall_weight = 0.054222222} {let constant = 0.033}} {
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

# EXP_CELL DECK TEXT

proc exp_design {} {
    dict create kit sky130 mc_inputs {-0.9 -0.4 0.1 0.6 1.1}
}

proc exp_deck {bench {design ""} {prelude {}}} {
    if {$design eq ""} {
        set design [exp_design]
    }
    rajex::bench::$bench $design $prelude
}

test bench-exp-text-1.0 {every exp_cell deck has its title, generator and instance lines, and no models or cell} -body {
    lmap bench {dc dc_iref ac mc} {
        set deck [exp_deck $bench]
        set lines [deck_lines $deck]
        list $bench [regexp {^exp_cell [a-z_]+ bench: } [lindex $lines 0]] \
            [expr {[lindex $lines 1] eq "* Generated by rajex.tcl draw from design/sky130/core.tcl; run draw again rather than edit it."}] \
            [has_line $deck {xdut vdd vddb 0 iin iout iref exp_cell}] \
            [has_line $deck {vdd vdd 0 {vdd}}] [has_line $deck {vddb vddb 0 {vdd}}] \
            [has_line $deck {vout iout 0 {vdd/2}}] [has_line $deck {cload iout 0 100f}] \
            [regexp -nocase -line {^\s*\.(lib|include|subckt)} $deck]
    }
} -result {{dc 1 1 1 1 1 1 1 0} {dc_iref 1 1 1 1 1 1 1 0} {ac 1 1 1 1 1 1 1 0} {mc 1 1 1 1 1 1 1 0}}

test bench-exp-text-1.1 {each deck has its own input and iref sources, and the mc deck sets no seed} -body {
    set dc [exp_deck dc]
    set iref [exp_deck dc_iref]
    set ac [exp_deck ac]
    set mc [exp_deck mc]
    list [has_line $dc {viref iref 0 0.75}] [has_line $dc {iin iin 0 dc 0}] \
        [has_line $iref {.param viref=0.75}] [has_line $iref {viref iref 0 {viref}}] \
        [has_line $iref {vxs xs 0 dc 0}] [has_line $iref {bdrv iin 0 i = v(xs) * i(viref)}] \
        [has_line $ac {viref iref 0 0.75}] [has_line $ac {iin iin 0 dc 0 ac 1}] \
        [has_line $mc {viref iref 0 0.75}] [has_line $mc {bdrv iin 0 i = v(xs) * i(viref)}] \
        [regexp -nocase {seed} $mc] [regexp -nocase -line {^\s*\.param} $dc$ac$mc]
} -result {1 1 1 1 1 1 1 1 1 1 0 0}

test bench-exp-text-1.2 {the dc deck writes dc.txt and dc_range.txt in the agreed form} -body {
    set deck [exp_deck dc]
    lmap line {{set wr_vecnames} {set wr_singlescale} {wrdata dc.txt iin i0 iout supply vin}
        {  print range_db > dc_range.txt}} {
        has_line $deck $line
    }
} -result {1 1 1 1}

test bench-exp-text-1.3 {prelude lines follow the generator line and every figure has a print line} -body {
    set result {}
    foreach bench {dc dc_iref ac mc} {
        set deck [exp_deck $bench "" {{.param vdd=1.8} {.include cell.spice}}]
        set missing {}
        foreach figure [rajex::bench::${bench}_figures] {
            if {![has_line $deck "  print $figure"]} {
                lappend missing $figure
            }
        }
        lappend result [lrange [deck_lines $deck] 2 3] $missing
    }
    set result
} -result {{{.param vdd=1.8} {.include cell.spice}} {} {{.param vdd=1.8} {.include cell.spice}} {} {{.param vdd=1.8} {.include cell.spice}} {} {{.param vdd=1.8} {.include cell.spice}} {}}

test bench-exp-text-1.4 {the mc deck writes the five design inputs in order} -body {
    set deck [exp_deck mc]
    lmap index {0 1 2 3 4} value {-0.9 -0.4 0.1 0.6 1.1} {
        has_line $deck "let inputs\[$index\] = $value"
    }
} -result {1 1 1 1 1}

test bench-exp-text-2.0 {a design without a kit fails in one line} -body {
    rajex::bench::dc [dict remove [exp_design] kit]
} -returnCodes error -result {design has no kit}

test bench-exp-text-2.1 {an mc deck needs exactly five numbers in mc_inputs} -body {
    set result {}
    foreach inputs [list {} {-0.9 -0.4 0.1 0.6} {-0.9 -0.4 0.1 0.6 1.1 1.5} {-0.9 -0.4 O.1 0.6 1.1} {-0.9 -0.4 Inf 0.6 1.1} "-0.9 \"-0.4 0.1 0.6 1.1"] {
        set design [exp_design]
        dict set design mc_inputs $inputs
        catch {rajex::bench::mc $design} message
        lappend result $message
    }
    lappend result [catch {rajex::bench::mc [dict remove [exp_design] mc_inputs]} message] $message
} -result {{mc_inputs must be 5 numbers, got ''} {mc_inputs must be 5 numbers, got '-0.9 -0.4 0.1 0.6'} {mc_inputs must be 5 numbers, got '-0.9 -0.4 0.1 0.6 1.1 1.5'} {mc_inputs must be 5 numbers, got '-0.9 -0.4 O.1 0.6 1.1'} {mc_inputs must be 5 numbers, got '-0.9 -0.4 Inf 0.6 1.1'} {mc_inputs must be 5 numbers, got '-0.9 "-0.4 0.1 0.6 1.1'} 1 {design has no mc_inputs}}

# RANGE LINES

# Output at x for a gain error in dB against ik exp(x); an error given as
# {out V} sets the output itself
proc synthetic {xs errors ik} {
    lmap x $xs error $errors {
        if {[lindex $error 0] eq "out"} {
            lindex $error 1
        } else {
            format %.15g [expr {$ik * exp($x) * pow(10, $error / 20.0)}]
        }
    }
}

proc x_points {count} {
    set xs {}
    for {set n 0} {$n < $count} {incr n} {
        lappend xs [format %.15g [expr {-1.0 + 0.1 * $n}]]
    }
    return $xs
}

# A control-only deck that runs the range and interval lines on given
# vectors. Returns the figures, or {error message} when ngspice fails.
proc range_run {name xs outputs ik {supply {}} {vin {}}} {
    if {$supply eq ""} {
        set supply [lrepeat [llength $xs] 0]
        set vin $supply
    }
    set lines [list "range test $name" "v1 a 0 1" "r1 a 0 1k" ".control" "set numdgt = 12" "op" "setplot new"]
    foreach {vector values} [list x $xs out $outputs supply $supply vin $vin] {
        lappend lines {*}[vector_lines $vector $values]
    }
    lappend lines "let ik = $ik" {*}[rajex::bench::range_lines] {*}[rajex::bench::interval_lines]
    foreach figure {found range_db x_lo x_hi at_start at_end lo_index hi_index supply_ma vin_lo_v vin_hi_v} {
        lappend lines "print $figure"
    }
    lappend lines ".endc" ".end"
    set folder [file join [temporaryDirectory] $name]
    set failed [catch {rajex::ngspice::run $folder "[join $lines \n]\n" found} result]
    file delete -force $folder
    if {$failed} {
        return [list error $result]
    }
    foreach name {found at_start at_end lo_index hi_index} {
        dict set result $name [expr {int(round([dict get $result $name]))}]
    }
    return $result
}

# Figures of the deck against rajex::measure::range on the same points
proc range_agrees {values xs outputs ik} {
    set expected [rajex::measure::range $xs $outputs $ik]
    set result {}
    foreach name {range_db x_lo x_hi} {
        lappend result [near [dict get $values $name] [dict get $expected $name] 1e-6]
    }
    foreach name {at_start at_end} {
        lappend result [expr {[dict get $values $name] == [dict get $expected $name]}]
    }
    return $result
}

# 21 points from x = -1 to 1. Intervals of 5 and 10 points, split by a
# point 0.8 dB high and by one whose output is below zero, each ended by a
# crossing; swapping the order of the error list puts the wider range first.
test bench-range-1.0 {the interval of largest range is picked in both orders and agrees with the measure package} -setup {
    package require rajex::measure
} -body {
    set xs [x_points 21]
    set errors {0.9 0.1 -0.2 0.3 -0.1 0.2 0.8 0.4 -0.3 0.1 0.2 0 -0.1 -0.4 0.3 0.2 0.45 {out -1e-7} 0.1 0.2 -0.7}
    set reversed [lreverse $errors]
    set first [synthetic $xs $errors 5e-6]
    set second [synthetic $xs $reversed 5e-6]
    set one [range_run order_a $xs $first 5e-6]
    set two [range_run order_b $xs $second 5e-6]
    list [dict get $one found] {*}[range_agrees $one $xs $first 5e-6] [dict get $one lo_index] [dict get $one hi_index] \
        [dict get $two found] {*}[range_agrees $two $xs $second 5e-6] [dict get $two lo_index] [dict get $two hi_index]
} -result {1 1 1 1 1 1 7 16 1 1 1 1 1 1 4 13}

# Every point in bound, so the interval touches both ends; then the end
# points just past the bound, 0.5001 dB, and just inside, 0.4999 dB
test bench-range-1.1 {an interval at both ends of the sweep, and end points just past and just inside the bound} -setup {
    package require rajex::measure
} -body {
    set xs [x_points 11]
    set result {}
    foreach edge {0.3 0.5001 0.4999} {
        set errors [list -$edge 0.1 0.2 -0.1 0 0.2 0.3 0.1 -0.2 0.1 $edge]
        set outputs [synthetic $xs $errors 5e-6]
        set values [range_run edge[string map {. _} $edge] $xs $outputs 5e-6]
        lappend result [dict get $values at_start] [dict get $values at_end] {*}[range_agrees $values $xs $outputs 5e-6]
    }
    set result
} -result {1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1}

# Two intervals of equal range, each of five points with the same errors
test bench-range-1.2 {of two equal ranges the one at lower x is kept} -body {
    set xs [x_points 17]
    set errors {0.9 0.1 -0.2 0.3 -0.1 0.2 0.9 0.9 0.9 0.9 0.9 0.1 -0.2 0.3 -0.1 0.2 0.9}
    set values [range_run tie $xs [synthetic $xs $errors 5e-6] 5e-6]
    list [dict get $values lo_index] [dict get $values hi_index]
} -result {1 5}

test bench-range-1.3 {no point within the bound leaves found at zero} -body {
    set xs [x_points 6]
    set values [range_run none $xs [synthetic $xs {0.6 -0.7 {out 0} {out -1e-6} 0.51 -0.51} 5e-6] 5e-6]
    dict get $values found
} -result 0

# The supply is largest outside the interval on both sides, and inside at
# its first point in one order and its last in the other; V(iin) likewise
test bench-range-1.4 {supply and input voltage are taken over the interval's points only, in both orders} -body {
    set xs [x_points 8]
    set outputs [synthetic $xs {0.9 0.1 0 0.2 -0.1 0.3 0.7 0.1} 5e-6]
    set rising [range_run rising $xs $outputs 5e-6 {9e-3 2e-3 1e-3 1.5e-3 1e-3 2.5e-3 8e-3 9e-3} {-1 0.5 0.3 0.2 0.1 -0.2 -2 3}]
    set falling [range_run falling $xs $outputs 5e-6 {9e-3 2.5e-3 1e-3 1.5e-3 1e-3 2e-3 8e-3 9e-3} {-1 -0.2 0.3 0.2 0.1 0.5 -2 3}]
    lmap values [list $rising $falling] {
        list [dict get $values lo_index] [dict get $values hi_index] \
            [near [dict get $values supply_ma] 2.5 1e-9] [near [dict get $values vin_lo_v] -0.2 1e-9] \
            [near [dict get $values vin_hi_v] 0.5 1e-9]
    }
} -result {{1 5 1 1 1} {1 5 1 1 1}}

# MADE-UP CELLS

# Ideal stand-ins for exp_cell, with I0 = 40 uA in the bias branch and the
# input sensed by a 1 kOhm resistor from iin to vss. The dc cell's output is
# (I0/8) exp(x) clamped to abs(x) <= 1, and a load of (x^2) uA from vdd makes
# the supply current largest outside the range.
proc made_up {name} {
    set cells {
        dc {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 40e-6" "rin iin vss 1k"
            "bout vdd iout i = 5e-6 * exp(max(-1, min(1, -v(iin) / 0.04)))"
            "bload vdd vss i = 1e-6 * (v(iin) / 0.04)^2"
        }
        high {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 40e-6" "rin iin vss 1k"
            "bout vdd iout i = 1.1e-5 * exp(-v(iin) / 0.04)"
        }
        iref {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 30e-6" "rin iin vss 1k"
            "bout vdd iout i = 3.75e-6 * exp(max(-1, min(1, -v(iin) / 0.03)))"
        }
        pole {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 40e-6" "rin iin vss 1k"
            "bsense n1 vss v = -v(iin)" "rfilter n1 n2 1k" "cfilter n2 vss 1p"
            "bout vdd iout i = 5e-6 * exp(max(0.5, min(2.5, v(n2) / 0.04)))"
        }
        flat {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 40e-6" "rin iin vss 1k"
            "bsense n1 vss v = -v(iin)" "rfilter n1 n2 1k"
            "bout vdd iout i = 5e-6 * exp(max(0.5, min(2.5, v(n2) / 0.04)))"
        }
        mc {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 30e-6" "rin iin vss 1k"
            "bout vdd iout i = 3.75e-6 * exp(-v(iin) / 0.03) * (1 + 0.01 * (-v(iin) / 0.03))"
        }
        dead {
            "ibias vddb vss dc 40e-6" "isrc vdd iref dc 30e-6" "rin iin vss 1k"
            "bout vdd iout i = 0"
        }
    }
    list ".param vdd=1.8" ".subckt exp_cell vdd vddb vss iin iout iref" {*}[dict get $cells $name] ".ends exp_cell"
}

# Runs a deck on a made-up cell; returns {ok figures} or {failed log}
proc made_up_run {bench cell} {
    set folder [file join [temporaryDirectory] ${bench}_$cell]
    set failed [catch {
        rajex::ngspice::run $folder [exp_deck $bench "" [made_up $cell]] [rajex::bench::${bench}_figures]
    } values]
    if {$failed} {
        set in [open [file join $folder ngspice.log]]
        set values [read $in]
        close $in
    }
    file delete -force $folder
    list [expr {$failed ? "failed" : "ok"}] $values
}

# The error is linear in x past abs(x) = 1, so the crossings lie exactly at
# abs(x) = 1 + 0.5 ln(10) / 20. The in-bound points run from x = -1.05 to
# 1.05, where V(iin) is 0.042 and -0.042 V and the supply current is
# 40 uA + 40 uA + 5 uA e + 1.05^2 uA.
test bench-exp-made-1.0 {the dc figures on a made-up cell agree with the hand figures} -body {
    lassign [made_up_run dc dc] status values
    set edge [expr {1 + 0.5 * log(10) / 20}]
    set range [expr {40 * $edge / log(10) - 1}]
    set supply [expr {1e3 * (80e-6 + 5e-6 * exp(1) + 1e-6 * 1.05 * 1.05)}]
    list $status [near [dict get $values range_db] $range 1e-6] [near [dict get $values x_lo] -$edge 1e-6] \
        [near [dict get $values x_hi] $edge 1e-6] [near [dict get $values i0_ua] 40 1e-6] \
        [near [dict get $values supply_ma] $supply 1e-6] [near [dict get $values vin_lo_v] -0.042 1e-9] \
        [near [dict get $values vin_hi_v] 0.042 1e-9] [expr {[dict get $values at_start] == 0}] \
        [expr {[dict get $values at_end] == 0}] [near [dict get $values err_x0_db] 0 1e-9]
} -result {ok 1 1 1 1 1 1 1 1 1 1}

# I_ref is 30 uA and I0 40 uA, so a deck that judged against I0 would find
# every point 2.5 dB low
test bench-exp-made-1.1 {dc_iref draws x times the iref current and judges against I_ref/8} -body {
    lassign [made_up_run dc_iref iref] status values
    set edge [expr {1 + 0.5 * log(10) / 20}]
    list $status [near [dict get $values range_db] [expr {40 * $edge / log(10) - 1}] 1e-6] \
        [near [dict get $values x_lo] -$edge 1e-6] [near [dict get $values x_hi] $edge 1e-6] \
        [near [dict get $values iref_ua] 30 1e-6] [near [dict get $values i0_ua] 40 1e-6]
} -result {ok 1 1 1 1 1}

test bench-exp-made-1.2 {a dc sweep with no in-bound point quits 1 and prints no figure} -body {
    lassign [made_up_run dc high] status log
    list $status [dict size [rajex::ngspice::parse $log]] [string match "*dc bench: a measurement failed*" $log]
} -result {failed 0 1}

# The made-up cell's range is x = 0.5 - 0.058 to 2.5 + 0.058, so the ac
# bias is x = 1.5; a bias outside the clamp would leave no response. The
# pole of 1 kOhm and 1 pF is at 159.15 MHz.
test bench-exp-made-2.0 {the ac bandwidth on a made-up cell with an RC pole is the pole frequency} -body {
    lassign [made_up_run ac pole] status values
    set pole [expr {1e-6 / (2 * acos(-1) * 1e3 * 1e-12)}]
    list $status [near [dict get $values bandwidth_mhz] $pole [expr {0.005 * $pole}]] \
        [near [dict get $values peaking_db] 0 1e-6] [near [dict get $values x_mid] 1.5 1e-6]
} -result {ok 1 1 1}

test bench-exp-made-2.1 {an ac response that does not fall 3 dB by 10 GHz quits 1 and prints no figure} -body {
    lassign [made_up_run ac flat] status log
    list $status [dict size [rajex::ngspice::parse $log]] [string match "*ac bench: a measurement failed*" $log]
} -result {failed 0 1}

# Output (I_ref/8) exp(x) (1 + x/100) with I_ref = 30 uA, judged against
# I0/8 with I0 = 40 uA: relerr = 100 (0.75 (1 + x/100) - 1)
test bench-exp-made-3.0 {the mc relative errors on a made-up cell agree with the hand figures, in input order} -body {
    lassign [made_up_run mc mc] status values
    list $status {*}[lmap n {1 2 3 4 5} x {-0.9 -0.4 0.1 0.6 1.1} {
        near [dict get $values relerr_pct_$n] [expr {100 * (0.75 * (1 + $x / 100) - 1)}] 1e-9
    }]
} -result {ok 1 1 1 1 1}

# Every error is about -25%, and its magnitude is largest at the first
# input, x = -0.9: 100 (1 - 0.75 x 0.991)
test bench-exp-made-3.1 {the mc deck's worst error is the largest magnitude of the five} -body {
    lassign [made_up_run mc mc] status values
    list $status [near [dict get $values relerr_worst_pct] [expr {100 * (1 - 0.75 * 0.991)}] 1e-9]
} -result {ok 1}

test bench-exp-made-3.2 {a cell with no output current makes the mc deck quit 1 with no figure} -body {
    lassign [made_up_run mc dead] status log
    list $status [dict size [rajex::ngspice::parse $log]] [string match "*mc bench: a measurement failed*" $log]
} -result {failed 0 1}

# STANDALONE EXP_CELL RUNS AT TT

proc exp_core {} {
    rajex::design::read design/sky130/core.tcl
}

# Models, supply and the exp_cell finger netlist, as Magic would extract it
proc exp_prelude {corner {mismatch 0}} {
    set kit [rajex::kit::get sky130]
    list [rajex::kit::lib_lines $kit $corner $mismatch] ".param vdd=[dict get $kit vdd]" \
        {*}[split [string trim [rajex::netlist::fingers [exp_core] exp_cell]] \n]
}

# One run of a bench at tt, kept for the tests that read it; the dc run's
# tables are kept as a dict of their text
proc exp_run {bench {corner tt} {mismatch 0} {extra {}}} {
    global exp_runs
    set key [list $bench $corner $mismatch $extra]
    if {![info exists exp_runs($key)]} {
        set folder [file join [temporaryDirectory] exp_$bench$mismatch]
        set failed [catch {
            set values [rajex::ngspice::run $folder \
                [rajex::bench::$bench [exp_core] [list {*}[exp_prelude $corner $mismatch] {*}$extra]] \
                [rajex::bench::${bench}_figures]]
            foreach name {dc.txt dc_range.txt} {
                if {[file exists [file join $folder $name]]} {
                    set in [open [file join $folder $name]]
                    dict set values $name [read $in]
                    close $in
                }
            }
            set values
        } result]
        file delete -force $folder
        if {$failed} {
            error "standalone $bench run failed: $result"
        }
        set exp_runs($key) $result
    }
    return $exp_runs($key)
}

# The dc run's sweep as columns
proc dc_table {} {
    set path [file join [temporaryDirectory] dc.txt]
    set out [open $path w]
    puts -nonewline $out [dict get [exp_run dc] dc.txt]
    close $out
    set table [rajex::ngspice::table $path {iin i0 iout supply vin}]
    file delete $path
    return $table
}

# Rows of the dc sweep within the printed interval, each {x iin supply vin iout}
proc dc_rows {} {
    set values [exp_run dc]
    set table [dc_table]
    set rows {}
    foreach iin [dict get $table iin] i0 [dict get $table i0] supply [dict get $table supply] \
            vin [dict get $table vin] iout [dict get $table iout] {
        set x [expr {$iin / $i0}]
        if {$x >= [dict get $values x_lo] && $x <= [dict get $values x_hi]} {
            lappend rows [list $x $iin $supply $vin $iout]
        }
    }
    return $rows
}

test bench-exp-run-1.0 {the dc range agrees with the measure package on the same run's dc.txt within 0.2 dB} -setup {
    package require rajex::measure
} -body {
    set values [exp_run dc]
    set table [dc_table]
    set xs [lmap iin [dict get $table iin] i0 [dict get $table i0] {expr {$iin / $i0}}]
    set ik [expr {[lindex [dict get $table i0] 0] / 8}]
    set expected [rajex::measure::range $xs [dict get $table iout] $ik]
    set bad {}
    foreach figure [rajex::bench::dc_figures] {
        if {![string is double -strict [dict get $values $figure]]} {
            lappend bad $figure
        }
    }
    list $bad [llength $xs] [near [dict get $values range_db] [dict get $expected range_db] 0.2] \
        [near [dict get $values x_lo] [dict get $expected x_lo] 0.01] \
        [near [dict get $values x_hi] [dict get $expected x_hi] 0.01] \
        [regexp {^range_db = [-+0-9.e]+\n$} [dict get $values dc_range.txt]] \
        [near [lindex [rajex::ngspice::parse [dict get $values dc_range.txt]] 1] [dict get $values range_db] 1e-9] \
        [near [dict get $values i0_ua] [expr {1e6 * 8 * $ik}] 1e-6]
} -result {{} 1201 1 1 1 1 1 1}

# A second deck reads the drain current of every pfet finger at the input
# of the largest supply current; with no M9 the vdd and vddb currents are
# those of M1, M3, M5, M7, M8 and M11. V(iin) falls as more current is drawn
# out, so its least value lies at the high end of the interval.
test bench-exp-run-1.1 {supply_ma is the sum of the pfet currents at the largest in-bound supply, V(iin) spans the interval} -body {
    set values [exp_run dc]
    set rows [dc_rows]
    set largest [lindex [lsort -real -index 2 $rows] end]
    set vins [lmap row $rows {lindex $row 3}]
    set design [exp_core]
    set kit [rajex::kit::get sky130]
    set terms {}
    dict for {device info} [rajex::netlist::devices $design exp_cell] {
        if {[dict get $info kind] eq "pfet"} {
            for {set n 1} {$n <= [dict get $info units]} {incr n} {
                lappend terms [string tolower [format [dict get $kit opname] xdut.x${device}_$n [dict get $info model]]]\[id\]
            }
        }
    }
    set folder [file join [temporaryDirectory] supply]
    set deck [join [list "exp_cell pfet currents" {*}[exp_prelude tt] \
        "xdut vdd vddb 0 iin iout iref exp_cell" "vdd vdd 0 {vdd}" "vddb vddb 0 {vdd}" \
        "vout iout 0 {vdd/2}" "viref iref 0 0.75" "iin iin 0 dc [lindex $largest 1]" \
        ".control" "set numdgt = 10" "op" "let total = [join $terms { + }]" "print total" ".endc" ".end"] \n]
    set currents [rajex::ngspice::run $folder "$deck\n" total]
    file delete -force $folder
    set total [expr {1e3 * abs([dict get $currents total])}]
    list [near [dict get $values supply_ma] [expr {1e3 * [lindex $largest 2]}] 1e-9] \
        [near [dict get $values supply_ma] $total [expr {0.002 * $total}]] \
        [expr {[lindex $largest 0] > 0}] \
        [near [dict get $values vin_lo_v] [tcl::mathfunc::min {*}$vins] 1e-9] \
        [near [dict get $values vin_hi_v] [tcl::mathfunc::max {*}$vins] 1e-9] \
        [near [dict get $values vin_lo_v] [lindex $rows end 3] 1e-9]
} -result {1 1 1 1 1 1}

test bench-exp-run-1.2 {the gain error at Iin = 0 agrees with the sweep point at x = 0} -body {
    set values [exp_run dc]
    set table [dc_table]
    set index [expr {round(4 / 0.01)}]
    set iout [lindex [dict get $table iout] $index]
    set i0 [lindex [dict get $table i0] $index]
    list [near [lindex [dict get $table iin] $index] 0 1e-9] \
        [near [dict get $values err_x0_db] [expr {20 * log10($iout / ($i0 / 8))}] 1e-3]
} -result {1 1}

# M8 copies M3 with equal units at about the bias node's voltage, so I_ref
# lies within 1% of I0 and the dc_iref range within 0.3 dB of the dc range.
# An input pushed into iin instead of drawn out would move the range to
# other x.
test bench-exp-run-2.0 {dc_iref agrees with the dc run where I_ref is close to I0} -body {
    set values [exp_run dc_iref]
    set dc [exp_run dc]
    list [near [dict get $values iref_ua] [dict get $values i0_ua] [expr {0.01 * [dict get $values i0_ua]}]] \
        [near [dict get $values i0_ua] [dict get $dc i0_ua] 1e-6] \
        [near [dict get $values range_db] [dict get $dc range_db] 0.3] \
        [near [dict get $values x_lo] [dict get $dc x_lo] 0.05] \
        [near [dict get $values x_hi] [dict get $dc x_hi] 0.05]
} -result {1 1 1 1 1}

# The hand model at the ac bias, from the operating point's conductances and
# capacitances summed over the fingers: X is the pole of gX = gm + gds of M1
# and M2 over CX, the charge of M1 and M2 (gate plus drain), the gates of M5
# and M6, their overlaps and the drain junctions of M1 and M2. M5's drain
# charge moves with X, which puts a zero at gm_out / C_ff in the output
# current, and the falling path M6, M11 and M7 subtracts gm6 gm7 / g11 with
# the pole of the fall node.
proc ac_hand {x_mid} {
    set design [exp_core]
    set kit [rajex::kit::get sky130]
    set lines {}
    set names {}
    dict for {device info} [rajex::netlist::devices $design exp_cell] {
        foreach parameter {gm gds cgg cgd cdg cdd capbd cgdo cgso} {
            set terms {}
            for {set n 1} {$n <= [dict get $info units]} {incr n} {
                lappend terms [string tolower [format [dict get $kit opname] xdut.x${device}_$n [dict get $info model]]]\[$parameter\]
            }
            set name [string tolower ${device}_$parameter]
            lappend lines "let $name = [join $terms { + }]" "print $name"
            lappend names $name
        }
    }
    set folder [file join [temporaryDirectory] ac_hand]
    set deck [join [list "exp_cell operating point at the ac bias" {*}[exp_prelude tt] \
        "xdut vdd vddb 0 iin iout iref exp_cell" "vdd vdd 0 {vdd}" "vddb vddb 0 {vdd}" \
        "vout iout 0 {vdd/2}" "viref iref 0 0.75" "iin iin 0 dc 0" \
        ".control" "set numdgt = 10" "op" "let level = $x_mid * (-vddb#branch)" "alter iin dc = level" "op" \
        {*}$lines ".endc" ".end"] \n]
    set op [rajex::ngspice::run $folder "$deck\n" $names]
    file delete -force $folder
    set v $op
    set diode {{name} {upvar v v; expr {[dict get $v ${name}_cgg] + [dict get $v ${name}_cgd] + [dict get $v ${name}_cdg] + [dict get $v ${name}_cdd] + [dict get $v ${name}_capbd] + [dict get $v ${name}_cgso]}}}
    set gx [expr {[dict get $v m1_gm] + [dict get $v m1_gds] + [dict get $v m2_gm] + [dict get $v m2_gds]}]
    set cx [expr {[apply $diode m1] + [apply $diode m2] + [dict get $v m5_cgg] + [dict get $v m5_cgso] + [dict get $v m5_cgdo]
        + [dict get $v m6_cgg] + [dict get $v m6_cgso] + [dict get $v m6_cgdo]}]
    set g11 [expr {[dict get $v m11_gm] + [dict get $v m11_gds] + [dict get $v m6_gds]}]
    set cf [expr {[apply $diode m11] + [dict get $v m7_cgg] + [dict get $v m7_cgso] + [dict get $v m7_cgdo]
        + [dict get $v m6_capbd] + [dict get $v m6_cgdo]}]
    set gf [expr {[dict get $v m6_gm] * [dict get $v m7_gm] / $g11}]
    set cff [expr {-[dict get $v m5_cdg] + [dict get $v m5_cgdo]}]
    set gm5 [dict get $v m5_gm]
    set pi [expr {acos(-1)}]
    set response {{f} {
        upvar gx gx cx cx g11 g11 cf cf gf gf cff cff gm5 gm5 pi pi
        set w [expr {2 * $pi * $f}]
        set a [expr {$w * $cf / $g11}]
        set re [expr {-$gm5 + $gf / (1 + $a * $a)}]
        set im [expr {$w * $cff - $gf * $a / (1 + $a * $a)}]
        expr {20 * log10(hypot($re, $im) / hypot($gx, $w * $cx))}
    }}
    set reference [apply $response 1e3]
    set f 1e3
    while {[apply $response $f] - $reference > -3 && $f < 1e10} {
        set f [expr {$f * 1.001}]
    }
    dict create bandwidth_mhz [expr {$f / 1e6}] x_pole_mhz [expr {$gx / (2 * $pi * $cx) / 1e6}]
}

test bench-exp-run-3.0 {the ac bandwidth agrees with the hand model from the operating point within 20%, biased mid-range} -body {
    set values [exp_run ac]
    set dc [exp_run dc]
    set hand [ac_hand [dict get $values x_mid]]
    set expected [dict get $hand bandwidth_mhz]
    list [near [dict get $values bandwidth_mhz] $expected [expr {0.2 * $expected}]] \
        [near [dict get $values x_mid] [expr {([dict get $dc x_lo] + [dict get $dc x_hi]) / 2}] 1e-6] \
        [expr {[dict get $values peaking_db] >= 0}]
} -result {1 1 1}

# Without mismatch, each relative error is the dc sweep's output at
# Iin = x I_ref, interpolated, against (I0/8) exp(x)
test bench-exp-run-4.0 {the mc errors at tt without mismatch agree with the dc sweep within 0.05%} -body {
    set values [exp_run mc]
    set table [dc_table]
    set iref [expr {1e-6 * [dict get [exp_run dc_iref] iref_ua]}]
    set i0 [lindex [dict get $table i0] 0]
    set inputs [dict get [exp_core] mc_inputs]
    set iins [dict get $table iin]
    set iouts [dict get $table iout]
    set result {}
    foreach x $inputs n {1 2 3 4 5} {
        set level [expr {$x * $iref}]
        set k 0
        while {[lindex $iins $k+1] < $level} {
            incr k
        }
        lassign [lrange $iins $k $k+1] a b
        lassign [lrange $iouts $k $k+1] ya yb
        set iout [expr {$ya + ($yb - $ya) * ($level - $a) / ($b - $a)}]
        set expected [expr {100 * ($iout / ($i0 / 8 * exp($x)) - 1)}]
        lappend result [near [dict get $values relerr_pct_$n] $expected 0.05]
    }
    set result
} -result {1 1 1 1 1}

test bench-exp-run-4.1 {the mc deck runs on the mismatch section with a fixed seed and gives errors within 15%} -body {
    set values [exp_run mc tt 1 {{.option seed=1}}]
    set nominal [exp_run mc]
    set result {}
    set moved 0
    foreach n {1 2 3 4 5} {
        set value [dict get $values relerr_pct_$n]
        lappend result [expr {abs($value) < 15}]
        if {abs($value - [dict get $nominal relerr_pct_$n]) > 0.01} {
            incr moved
        }
    }
    lappend result [expr {$moved > 0}]
} -result {1 1 1 1 1 1}

cleanupTests
