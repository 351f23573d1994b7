package provide rajex::derive 0.1
package require rajex::units
package require rajex::options
package require rajex::kit
package require rajex::ngspice
package require rajex::design

namespace eval rajex::derive {
    namespace export run fit_square worst_v0 choose_units core_output

    variable length     2.0    ;# channel length of every core device, um
    variable iterations 6      ;# sizing passes at tt at the most
    variable settle     0.005  ;# relative change of the bias widths that ends the passes
    variable half_min   4      ;# least half count of M1 searched
    variable half_max   24     ;# greatest half count of M1 searched
    variable finger_min 0.5    ;# narrowest finger drawn, um
}

# SQUARE-LAW FIT

# Vt and K of I = K (Vgs - Vt)^2 through two points of a diode
proc rajex::derive::fit_square {i1 v1 i2 v2} {
    if {$i1 <= 0 || $i2 <= 0 || $i1 == $i2} {
        error "square-law fit needs two different positive currents"
    }
    if {($v2 - $v1) * ($i2 - $i1) <= 0} {
        error "square-law fit: the gate voltage does not rise with the current"
    }
    set root [expr {(sqrt($i2) - sqrt($i1)) / ($v2 - $v1)}]
    set k [expr {$root * $root}]
    set vt [expr {$v1 - sqrt($i1) / $root}]
    return [dict create vt $vt k $k]
}

# A deck that holds each diode at two currents and, optionally, the sized
# stacks with their supply currents. A diode is {label kind line}; the line
# marks its drain-gate node @D@, its source @S@ and its bulk @B@.
proc rajex::derive::diode_deck {title models diodes currents vdd {stacks {}}} {
    set lines [list "* $title" {*}$models "vsupply rail 0 $vdd"]
    foreach diode $diodes {
        lassign $diode label kind line
        if {$kind eq "nfet"} {
            lappend lines [string map [list @D@ d_$label @S@ 0] $line]
            lappend lines "i_$label 0 d_$label [lindex $currents 0]"
        } else {
            lappend lines [string map [list @D@ d_$label @S@ rail] $line]
            lappend lines "i_$label d_$label 0 [lindex $currents 0]"
        }
    }
    foreach stack $stacks {
        lassign $stack label pline nline
        lappend lines "v_$label rail top_$label 0"
        lappend lines [string map [list @D@ mid_$label @S@ top_$label @B@ rail] $pline]
        lappend lines [string map [list @D@ mid_$label @S@ 0 @B@ 0] $nline]
    }
    lappend lines .control "set num_threads=1"
    foreach current $currents index {1 2} {
        foreach diode $diodes {
            lappend lines "alter i_[lindex $diode 0] dc = $current"
        }
        lappend lines op
        foreach diode $diodes {
            lassign $diode label kind
            if {$kind eq "nfet"} {
                lappend lines "let ${label}_v$index = v(d_$label)"
            } else {
                lappend lines "let ${label}_v$index = $vdd - v(d_$label)"
            }
            lappend lines "print ${label}_v$index"
        }
        if {$index == 1} {
            foreach stack $stacks {
                set label [lindex $stack 0]
                lappend lines "let ${label}_i = i(v_$label)" "print ${label}_i"
            }
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Fits every diode of a deck; returns label -> {vt k}
proc rajex::derive::fit_run {folder deck diodes currents {spiceinit ""}} {
    set expect {}
    foreach diode $diodes {
        lappend expect [lindex $diode 0]_v1 [lindex $diode 0]_v2
    }
    set values [rajex::ngspice::run $folder $deck $expect $spiceinit]
    set fits [dict create]
    foreach diode $diodes {
        set label [lindex $diode 0]
        dict set fits $label [fit_square [lindex $currents 0] [dict get $values ${label}_v1] \
            [lindex $currents 1] [dict get $values ${label}_v2]]
    }
    return [list $fits $values]
}

# CORNERS

# The corner with the least V0; V0 at or below zero at any corner is an error
proc rajex::derive::worst_v0 {v0s vdd} {
    if {[dict size $v0s] == 0} {
        error "no corner to judge"
    }
    set worst ""
    dict for {corner v0} $v0s {
        if {![string is double -strict $v0]} {
            error "V0 at $corner is not a number: '$v0'"
        }
        if {$worst eq "" || $v0 < [dict get $v0s $worst]} {
            set worst $corner
        }
    }
    set least [dict get $v0s $worst]
    if {$least <= 0} {
        error [format "supply %g V is too low for the diode stack: V0 = %.3f V at %s" $vdd $least $worst]
    }
    return $worst
}

# TAYLOR CORE

# Branch weights of the positive core for a drawn ratio k; the constant is the
# share of I0/8 that the bias branch must add
proc rajex::derive::positive_weights {k} {
    if {$k < 2.0 * sqrt(2.0) - 1e-9 || $k > 4.0 + 1e-9} {
        error "k = $k is outside 2 sqrt(2) to 4, where the core has positive weights"
    }
    return [dict create \
        rise [expr {(1.0 / $k + 0.25) / 2.0}] \
        fall [expr {(1.0 / $k - 0.25) / 2.0}] \
        constant [expr {1.0 - 8.0 / ($k * $k)}]]
}

# Output over I0 at x = Iin/I0 for a core form, from square-law branches
proc rajex::derive::core_output {form x {k 0}} {
    switch -- $form {
        printed {
            # Section 2.2 Eq. (8) as printed, paper's roles (I1 falls, I2 rises)
            set i1 [expr {(1.0 - $x / 4.0) ** 2}]
            set i2 [expr {(1.0 + $x / 4.0) ** 2}]
            return [expr {$i2 - 2.0 * $i1 - 11.0 / 8.0 * $x - 7.0 / 8.0}]
        }
        paper {
            set rise [expr {(1.0 + $x / 4.0) ** 2}]
            set fall [expr {(1.0 - $x / 4.0) ** 2}]
            return [expr {2.0 * $rise - $fall - 11.0 / 8.0 * ($rise - $fall) - 7.0 / 8.0}]
        }
        merged {
            set rise [expr {(1.0 + $x / 4.0) ** 2}]
            set fall [expr {(1.0 - $x / 4.0) ** 2}]
            return [expr {5.0 / 8.0 * $rise + 3.0 / 8.0 * $fall - 7.0 / 8.0}]
        }
        positive {
            if {$k == 0} {
                set k [expr {2.0 * sqrt(2.0)}]
            }
            set weights [positive_weights $k]
            set u [expr {$k * $x}]
            set rise [expr {(1.0 + $u / 4.0) ** 2 / $k}]
            set fall [expr {(1.0 - $u / 4.0) ** 2 / $k}]
            return [expr {[dict get $weights rise] * $rise + [dict get $weights fall] * $fall \
                + [dict get $weights constant] / 8.0}]
        }
        default {
            error "unknown core form '$form' (positive, merged, paper or printed)"
        }
    }
}

# DRAWN RATIOS

# Half counts of M1 (a), M3 (c) and M5 (b). k = c/a is the least drawable
# ratio at or above 2 sqrt(2); b/a approaches the rising weight for that k.
# The score adds the relative errors of k and of the weight. c may not pass
# c_max, which keeps the narrowest finger drawable.
proc rajex::derive::choose_units {half_min half_max c_max} {
    if {$half_min < 1 || $half_max < $half_min} {
        error "no half count to search from $half_min to $half_max"
    }
    set ideal [expr {2.0 * sqrt(2.0)}]
    set best {}
    for {set a $half_min} {$a <= $half_max} {incr a} {
        set c [expr {int(ceil($ideal * $a - 1e-9))}]
        if {$c > $c_max} {
            continue
        }
        set k [expr {double($c) / $a}]
        set weight [dict get [positive_weights $k] rise]
        set b [expr {max(1, round($weight * $a))}]
        set score [expr {($k / $ideal - 1.0) + abs(double($b) / $a / $weight - 1.0)}]
        if {$best eq "" || $score < [dict get $best score] - 1e-12} {
            set best [dict create a $a b $b c $c k $k weight $weight score $score]
        }
    }
    if {$best eq ""} {
        error "no drawable ratio with M3 at most [expr {2 * $c_max}] units"
    }
    return $best
}

# Six significant digits in every nested number, so a rebuilt file compares
# equal across machines whose last bits differ
proc rajex::derive::rounded {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    if {[llength $value] > 1 && [llength $value] % 2 == 0} {
        set result {}
        foreach {key item} $value {
            lappend result $key [rounded $item]
        }
        return $result
    }
    return $value
}

proc rajex::derive::snap {value grid} {
    return [expr {round($value / $grid) * $grid}]
}

# COMMAND

proc rajex::derive::run {argv} {
    variable length
    set options [rajex::options::parse derive $argv \
        [dict create kit "" vdd "" i0 "" core positive o build length $length] \
        "-kit K -vdd V -i0 I \[-core positive\] \[-length L\] \[-o build|design\]"]
    set kit [rajex::kit::get [dict get $options kit]]
    set vdd [rajex::units::parse [dict get $options vdd] "derive: -vdd"]
    set i0 [rajex::units::parse [dict get $options i0] "derive: -i0"]
    set default_length $length
    set length [rajex::units::parse [dict get $options length] "derive: -length"]
    if {$vdd <= 0 || $vdd > 2 * [dict get $kit vdd]} {
        error "derive: -vdd $vdd V is out of range for [dict get $kit name]"
    }
    if {$i0 <= 0 || $i0 > 1e-3} {
        error "derive: -i0 [dict get $options i0] is out of range (above 0, at most 1 mA)"
    }
    if {$length < [dict get $kit lmin]} {
        error "derive: -length $length um is below the kit's [dict get $kit lmin] um"
    }
    if {[dict get $options core] ne "positive"} {
        error "derive: -core [dict get $options core] is not drawn yet; only positive is"
    }
    if {[dict get $options o] ni {build design}} {
        error "derive: -o takes build or design"
    }
    set name [dict get $kit name]
    set target [file join [dict get $options o] $name core.tcl]
    set folder [file join build $name derive]

    set design [size $kit $vdd $i0 $length $folder]
    print $design
    set command "rajex.tcl derive -kit $name -vdd [dict get $options vdd] -i0 [dict get $options i0]"
    if {$length != $default_length} {
        append command " -length [dict get $options length]"
    }
    rajex::design::write $target [list "Generated by $command; run derive again rather than edit it."] [rounded $design]
    puts "wrote $target"
    return $target
}

# SIZING

proc rajex::derive::size {kit vdd i0 length folder} {
    variable iterations
    variable settle
    variable half_min
    variable half_max
    variable finger_min
    set grid [dict get $kit grid]
    set currents [list [expr {$i0 / 4.0}] $i0]
    file delete -force $folder

    # Widths at a first finger count, then at the drawn one
    set units [choose_units $half_min $half_max 1000000]
    set width [dict create nfet [expr {2.0 * [dict get $units c]}] pfet [expr {8.0 * [dict get $units c]}]]
    set pass 0
    set settled 0
    for {set round 1} {$round <= 3 && !$settled} {incr round} {
        set width [settle_widths $kit $vdd $i0 $currents $length $width $units $folder pass]
        set c_max [expr {int(floor([dict get $width nfet] / (2.0 * max([dict get $kit wmin], $finger_min)) + 1e-9))}]
        set drawn [choose_units $half_min $half_max $c_max]
        set settled [expr {[dict get $drawn c] == [dict get $units c]}]
        set units $drawn
    }
    if {!$settled} {
        error "derive: the finger count did not settle with the nfet bias width"
    }
    set k [dict get $units k]
    set bias_units [expr {2 * [dict get $units c]}]

    # Unit fingers on the kit's grid
    set unit [dict create]
    foreach kind {nfet pfet} {
        set finger [snap [expr {[dict get $width $kind] / $bias_units}] $grid]
        if {$finger < max([dict get $kit wmin], $finger_min)} {
            error [format "derive: the %s finger would be %.3f um, narrower than %.2f um; raise -i0 or -length" \
                $kind $finger $finger_min]
        }
        dict set unit $kind [dict create w $finger l $length]
        dict set width $kind [expr {$finger * $bias_units}]
    }

    # Every corner at the drawn geometry
    set corners [dict create]
    set v0s [dict create]
    foreach corner [dict get $kit corners] {
        set fits [corner_fit $kit $corner $vdd $currents $length $width $bias_units $units $folder/$corner]
        set v0 [expr {($vdd - [dict get $fits pfet vt] - [dict get $fits nfet vt]) / 2.0}]
        dict set v0s $corner $v0
        dict set corners $corner [dict create \
            vtn [dict get $fits nfet vt] vtp [dict get $fits pfet vt] \
            kn [dict get $fits nfet k] kp [dict get $fits pfet k] v0 $v0 \
            i0_sim [dict get $fits bias_i] i0c_sim [dict get $fits core_i]]
    }
    set worst [worst_v0 $v0s $vdd]

    set a [dict get $units a]
    set devices [dict create \
        M1 [dict create kind pfet units [expr {2 * $a}]] \
        M2 [dict create kind nfet units [expr {2 * $a}]] \
        M3 [dict create kind pfet units $bias_units] \
        M4 [dict create kind nfet units $bias_units] \
        M5 [dict create kind pfet units [expr {2 * [dict get $units b]}]] \
        M6 [dict create kind nfet units [expr {2 * $a}]]]
    set weights [positive_weights $k]
    set drawn_rise [expr {double([dict get $units b]) / $a}]
    return [dict create \
        kit [dict get $kit name] vdd $vdd i0 $i0 core positive length $length \
        corners $corners worst_corner $worst \
        k_ideal [expr {2.0 * sqrt(2.0)}] k $k \
        weights [dict merge $weights [dict create rise_drawn $drawn_rise]] \
        paper [dict create rise 2 fall 1 direct_rise 11/8 direct_fall 11/8 sink 7/8] \
        unit $unit devices $devices]
}

# Sizing passes at tt, each fitted at the drawn finger count, until the bias
# widths settle
proc rajex::derive::settle_widths {kit vdd i0 currents length width units folder passname} {
    variable iterations
    variable settle
    upvar $passname pass
    set bias_units [expr {2 * [dict get $units c]}]
    for {set round 1} {$round <= $iterations} {incr round} {
        incr pass
        set fits [corner_fit $kit tt $vdd $currents $length $width $bias_units $units $folder/pass$pass]
        set v0 [expr {($vdd - [dict get $fits pfet vt] - [dict get $fits nfet vt]) / 2.0}]
        if {$v0 <= 0} {
            error [format "supply %g V is too low for the diode stack: V0 = %.3f V at tt" $vdd $v0]
        }
        set change 0.0
        foreach kind {nfet pfet} {
            set perwidth [expr {[dict get $fits $kind k] / [dict get $width $kind]}]
            set needed [expr {$i0 / ($perwidth * $v0 * $v0)}]
            if {$needed / $bias_units > [dict get $kit wmax]} {
                error [format "supply %g V is too low for the diode stack: V0 = %.3f V at tt would need %s fingers of %.0f um" \
                    $vdd $v0 $kind [expr {$needed / $bias_units}]]
            }
            set change [expr {max($change, abs($needed / [dict get $width $kind] - 1.0))}]
            dict set width $kind $needed
        }
        if {$change < $settle} {
            return $width
        }
    }
    error "derive: the bias widths did not settle in $iterations passes at tt"
}

# Fits both kinds at one corner, at the bias devices' geometry, and simulates
# the sized bias and core stacks
proc rajex::derive::corner_fit {kit corner vdd currents length width bias_units units folder} {
    set core_units [expr {2 * [dict get $units a]}]
    set models [list [rajex::kit::lib_lines $kit $corner]]
    foreach kind {nfet pfet} {
        set w($kind) [format %.4f [dict get $width $kind]]
        set wc($kind) [format %.4f [expr {[dict get $width $kind] * $core_units / $bias_units}]]
        set device($kind) [dict get $kit $kind]
    }
    set diodes [list \
        [list nfet nfet "x_nfet @D@ @D@ @S@ @S@ $device(nfet) W=$w(nfet) L=$length nf=$bias_units"] \
        [list pfet pfet "x_pfet @D@ @D@ @S@ @S@ $device(pfet) W=$w(pfet) L=$length nf=$bias_units"]]
    set stacks [list \
        [list bias "x_bias_p @D@ @D@ @S@ @B@ $device(pfet) W=$w(pfet) L=$length nf=$bias_units" \
                   "x_bias_n @D@ @D@ @S@ @B@ $device(nfet) W=$w(nfet) L=$length nf=$bias_units"] \
        [list core "x_core_p @D@ @D@ @S@ @B@ $device(pfet) W=$wc(pfet) L=$length nf=$core_units" \
                   "x_core_n @D@ @D@ @S@ @B@ $device(nfet) W=$wc(nfet) L=$length nf=$core_units"]]
    set deck [diode_deck "derive fit, $corner" $models $diodes $currents $vdd $stacks]
    lassign [fit_run $folder $deck $diodes $currents [dict get $kit spiceinit]] fits values
    foreach name {bias_i core_i} {
        if {![dict exists $values $name]} {
            error "ngspice run in $folder printed no value for '$name'"
        }
        dict set fits $name [dict get $values $name]
    }
    return $fits
}

# REPORT

proc rajex::derive::print {design} {
    puts [format "derive: %s, VDD %.2f V, I0 %.1f uA, L %.2f um, positive core" \
        [dict get $design kit] [dict get $design vdd] [expr {[dict get $design i0] * 1e6}] [dict get $design length]]
    puts [format "%-6s %8s %8s %10s %10s %8s %11s %11s" corner Vtn abs(Vtp) Kn(mA/V2) Kp(mA/V2) V0 I0sim(uA) I0c_sim(uA)]
    dict for {corner fit} [dict get $design corners] {
        puts [format "%-6s %8.4f %8.4f %10.4f %10.4f %8.4f %11.2f %11.2f" $corner \
            [dict get $fit vtn] [dict get $fit vtp] [expr {[dict get $fit kn] * 1e3}] \
            [expr {[dict get $fit kp] * 1e3}] [dict get $fit v0] \
            [expr {[dict get $fit i0_sim] * 1e6}] [expr {[dict get $fit i0c_sim] * 1e6}]]
    }
    puts "least V0 at [dict get $design worst_corner]"
    set weights [dict get $design weights]
    puts [format "k drawn %.4f (2 sqrt(2) = %.4f), rising weight %.4f drawn %.4f, falling weight %.4f, constant %.4f of I0/8" \
        [dict get $design k] [dict get $design k_ideal] [dict get $weights rise] \
        [dict get $weights rise_drawn] [dict get $weights fall] [dict get $weights constant]]
    puts "paper decomposition: 2 I_rise - I_fall - 11/8 (I_rise - I_fall) - 7/8 I0"
    puts [format "%-4s %-5s %6s %9s %7s %9s" device kind units w(um) l(um) W(um)]
    dict for {name device} [dict get $design devices] {
        set unit [dict get $design unit [dict get $device kind]]
        puts [format "%-4s %-5s %6d %9.3f %7.2f %9.2f" $name [dict get $device kind] [dict get $device units] \
            [dict get $unit w] [dict get $unit l] [expr {[dict get $unit w] * [dict get $device units]}]]
    }
}
