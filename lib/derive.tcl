package provide rajex::derive 0.1
package require rajex::units
package require rajex::options
package require rajex::kit
package require rajex::ngspice
package require rajex::design
package require rajex::netlist
package require rajex::measure

namespace eval rajex::derive {
    namespace export run fit_square worst_v0 choose_units core_output pick_length x_pole sigma

    variable lengths    {1.2 1.5 1.8 2.2 2.6 3.0 3.5 4.5 6.0} ;# channel lengths tried, um, off the bin edges
    variable ratios     {0.8 1.0 1.25 1.6 2.0} ;# K_p/K_n tried
    variable iterations 6      ;# sizing passes at tt at the most
    variable settle     0.005  ;# relative change of the bias widths that ends the passes
    variable rough      0.02   ;# the same, while lengths are compared
    variable half_min   4      ;# least half count of M1 searched
    variable half_max   24     ;# greatest half count of M1 searched
    variable finger_min 0.5    ;# narrowest finger drawn, um
    variable samples    30     ;# Monte Carlo samples of each length candidate
    variable final_samples 100 ;# Monte Carlo samples of the drawn design at each corner
    variable seed       11     ;# seed of every Monte Carlo run
    variable wiring     200e-15 ;# wiring and junctions on X that extraction adds, F
    variable guard      1.05   ;# margin of the predicted X pole over its limit
    variable x_budget   25e6   ;# least X pole at ss with the segments on X, Hz
    variable core_share 0.5    ;# part of X's capacitance the core may take
    variable bound      0.5    ;# gain error bound, dB
    variable sweep      {-2.0 2.5 0.01} ;# core sweep in Iin/I0 at the nominal I0
    variable jobs       2      ;# ngspice runs at once
    variable mirror_most 32    ;# greatest unit count of M11, the diode of the falling term's mirror
    variable cell_sweep {-4 8 0.01} ;# taylor_core sweep in Iin/I0 at the nominal I0, as the dc bench sweeps
    variable iref_hold  0.75   ;# iref held in the middle of its 0.6 to 0.9 V window, V
    variable mc_points  {0.1 0.3 0.5 0.7 0.9} ;# Monte Carlo inputs as parts of the in-bound range at tt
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

proc rajex::derive::fit_names {diodes} {
    set names {}
    foreach diode $diodes {
        lappend names [lindex $diode 0]_v1 [lindex $diode 0]_v2
    }
    return $names
}

# Fits every diode of a run's values; returns label -> {vt k}
proc rajex::derive::fit_values {values diodes currents} {
    set fits [dict create]
    foreach diode $diodes {
        set label [lindex $diode 0]
        dict set fits $label [fit_square [lindex $currents 0] [dict get $values ${label}_v1] \
            [lindex $currents 1] [dict get $values ${label}_v2]]
    }
    return $fits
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

# MODEL BINS AND LENGTH

# 1 when a device of this kind, finger width and length falls in a bin that
# the kit table lists as one to avoid
proc rajex::derive::avoided {kit kind finger length} {
    foreach bin [dict get $kit avoid] {
        lassign $bin binkind lfrom lbelow wfrom
        if {$kind eq $binkind && $length >= $lfrom - 1e-9 && $length < $lbelow - 1e-9 && $finger >= $wfrom - 1e-9} {
            return 1
        }
    }
    return 0
}

# State of a length candidate before its mismatch is simulated: bin when a
# finger falls in a bin the kit table avoids, slow when its X pole at ss is
# under the core's limit, kept otherwise. A candidate is a dict of length,
# pole (Hz at ss) and fingers (kind -> finger width, um).
proc rajex::derive::screen_length {kit candidate pole_min} {
    foreach key {length pole fingers} {
        if {![dict exists $candidate $key]} {
            error "length candidate has no $key: $candidate"
        }
    }
    foreach key {length pole} {
        if {![string is double -strict [dict get $candidate $key]]} {
            error "length candidate's $key is not a number: [dict get $candidate $key]"
        }
    }
    dict for {kind finger} [dict get $candidate fingers] {
        if {[avoided $kit $kind $finger [dict get $candidate length]]} {
            return bin
        }
    }
    if {[dict get $candidate pole] < $pole_min} {
        return slow
    }
    return kept
}

# Chooses the kept length of least predicted output sigma (a candidate's
# sigma, %). Returns the chosen length and every candidate with its state.
proc rajex::derive::pick_length {kit candidates pole_min} {
    if {[llength $candidates] == 0} {
        error "no channel length to choose from"
    }
    set best ""
    set judged {}
    foreach candidate $candidates {
        set state [screen_length $kit $candidate $pole_min]
        if {$state eq "kept"} {
            if {![dict exists $candidate sigma] || ![string is double -strict [dict get $candidate sigma]]} {
                error "length candidate [dict get $candidate length] um has no sigma to compare"
            }
            if {$best eq "" || [dict get $candidate sigma] < [dict get $best sigma]} {
                set best $candidate
            }
        }
        lappend judged [dict set candidate state $state]
    }
    if {$best eq ""} {
        error [format "no channel length gives an X pole of %.1f MHz at ss outside the avoided bins" [expr {$pole_min / 1e6}]]
    }
    set chosen [dict get $best length]
    set result {}
    foreach candidate $judged {
        if {[dict get $candidate length] == $chosen && [dict get $candidate state] eq "kept"} {
            dict set candidate state chosen
        }
        lappend result $candidate
    }
    return [list $chosen $result]
}

# X POLE AND MISMATCH

# Pole of node X from the conductance and capacitance that the operating
# point gives, with the wiring added
proc rajex::derive::x_pole {conductance capacitance wiring} {
    foreach {name value} [list conductance $conductance capacitance $capacitance] {
        if {[rajex::measure::number $value "X pole: the $name"] <= 0} {
            error "X pole: the $name '$value' is not a positive finite number"
        }
    }
    if {[rajex::measure::number $wiring "X pole: the wiring"] < 0} {
        error "X pole: the wiring '$wiring' is not a finite number of at least zero"
    }
    return [expr {$conductance / (2.0 * acos(-1) * ($capacitance + $wiring))}]
}

# Sample standard deviation
proc rajex::derive::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs at least two samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        rajex::measure::number $value "sigma: sample"
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# DECKS
# Every deck holds the quad_cell netlist that draw writes for the design.

proc rajex::derive::cell_text {design {suffix ""}} {
    set text [rajex::netlist::fingers $design]
    if {$suffix ne ""} {
        set text [regsub -all -line {^(\.subckt|\.ends) quad_cell\M} $text "\\1 quad_cell$suffix"]
    }
    return $text
}

# Operating point at Iin = 0 with both outputs at VDD/2: the conductance and
# capacitance of X and the stack currents
proc rajex::derive::op_deck {kit corner design vdd} {
    set format [dict get $kit opname]
    if {$format eq ""} {
        error "kit [dict get $kit name] has no operating-point names in Rajex's kit table yet"
    }
    # Every finger of a device sits at the same operating point, so the
    # first is read and multiplied by the count
    foreach name {M1 M2 M5 M6} {
        set kind [dict get $design devices $name kind]
        set count [dict get $design devices $name units]
        foreach quantity {gm gds cgg cgd cdg cdd capbd} {
            set op($name,$quantity) "$count * [format $format x1.x[string tolower $name]_1 [dict get $kit $kind]]\[$quantity\]"
        }
    }
    set conductance [join [list $op(M1,gm) $op(M1,gds) $op(M2,gm) $op(M2,gds)] " + "]
    # A diode's own gate-drain charge does not load X, so its cgd and cdg
    # come off its cgg, and its cdd and drain junction are added
    set capacitance [join [list $op(M1,cgg) $op(M2,cgg) $op(M5,cgg) $op(M6,cgg) \
        $op(M1,cgd) $op(M1,cdg) $op(M1,cdd) $op(M1,capbd) $op(M2,cgd) $op(M2,cdg) $op(M2,cdd) $op(M2,capbd)] " + "]
    set half [expr {$vdd / 2.0}]
    return [join [list "* derive operating point of X, $corner" \
        [rajex::kit::lib_lines $kit $corner] [string trimright [cell_text $design]] \
        "x1 vdd vddb 0 x irise ifall quad_cell" \
        "vdd vdd 0 $vdd" "vddb vddb 0 $vdd" "vrise irise 0 $half" "vfall ifall 0 $half" "iin x 0 dc 0" \
        .control op \
        "let conductance = $conductance" "let capacitance = $capacitance" \
        "let i0 = -i(vddb)" "let i0c = -i(vdd) - i(vrise)" \
        "print conductance capacitance i0 i0c" .endc .end] \n]\n
}

# Mismatch samples at Iin = 0: each copy's ratio to its diode, the core
# stack against the bias branch, and the output at x = 0, all in percent
proc rajex::derive::mc_deck {kit corner design vdd samples seed fall constant} {
    set devices [dict get $design devices]
    foreach name {M1 M2 M3 M5 M6} {
        set n($name) [dict get $devices $name units].0
    }
    set half [expr {$vdd / 2.0}]
    set lines [list "* derive mismatch at x = 0, $corner" \
        [rajex::kit::lib_lines $kit $corner 1] [string trimright [cell_text $design]] \
        "x1 vdd vddb 0 x irise ifall quad_cell" \
        "vdd vdd 0 $vdd" "vddb vddb 0 $vdd" "vrise irise 0 $half" "vfall ifall 0 $half" "iin x 0 dc 0" \
        .control "setseed $seed"]
    set list {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend list $sample
    }
    # reset draws new mismatch for every device, so each sample starts with one
    lappend lines "foreach sample $list" reset op \
        "let i0 = -i(vddb)" "let irise = -i(vdd) - i(vrise)" \
        "let rise = 100 * ((i(vrise) / irise) / ($n(M5) / $n(M1)) - 1)" \
        "let fall = 100 * ((-i(vfall) / irise) / ($n(M6) / $n(M2)) - 1)" \
        "let replica = 100 * ((irise / i0) * ($n(M3) / $n(M1)) - 1)" \
        "let output = 100 * ((i(vrise) - $fall * i(vfall) + $constant * i0 / 8) / (i0 / 8) - 1)" \
        {echo "rise_$sample = $&rise"} {echo "fall_$sample = $&fall"} \
        {echo "replica_$sample = $&replica"} {echo "output_$sample = $&output"} \
        end .endc .end
    return "[join $lines \n]\n"
}

# A dc sweep of several designs side by side at one corner; Iin = x I0 at the
# nominal I0, copies at VDD/2. Writes core.txt with, for each variant j,
# iin_j, bias_j (I0), rise_j (M5) and fall_j (M6).
proc rajex::derive::sweep_deck {kit corner designs vdd i0} {
    variable sweep
    set half [expr {$vdd / 2.0}]
    set lines [list "* derive core sweep, $corner" [rajex::kit::lib_lines $kit $corner] "vsweep sweep 0 0"]
    set names {}
    set j 0
    foreach design $designs {
        incr j
        lappend lines [string trimright [cell_text $design _$j]] \
            "x$j vdd_$j vddb_$j 0 x_$j irise_$j ifall_$j quad_cell_$j" \
            "vdd_$j vdd_$j 0 $vdd" "vddb_$j vddb_$j 0 $vdd" \
            "vrise_$j irise_$j 0 $half" "vfall_$j ifall_$j 0 $half" \
            "gin_$j x_$j 0 sweep 0 $i0"
    }
    lassign $sweep from to step
    lappend lines .control "dc vsweep $from $to $step"
    for {set j 1} {$j <= [llength $designs]} {incr j} {
        lappend lines "let iin_$j = v(sweep) * $i0" "let bias_$j = -i(vddb_$j)" \
            "let rise_$j = i(vrise_$j)" "let fall_$j = -i(vfall_$j)"
        lappend names iin_$j bias_$j rise_$j fall_$j
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata core.txt $names" \
        "let points = length(v(sweep))" "print points" .endc .end
    return "[join $lines \n]\n"
}

# The curves of variant j from a sweep's table, with x read against the bias
# branch at Iin = 0
proc rajex::derive::curves {table j} {
    foreach name {iin bias rise fall} {
        if {![dict exists $table ${name}_$j]} {
            error "core sweep has no column ${name}_$j"
        }
        set $name [dict get $table ${name}_$j]
    }
    set zero 0
    set least Inf
    foreach value $iin index [lsearch -all $iin *] {
        if {abs($value) < $least} {
            set least [expr {abs($value)}]
            set zero $index
        }
    }
    set i0 [lindex $bias $zero]
    if {$i0 <= 0} {
        error "core sweep: the bias branch carries no current"
    }
    set x {}
    foreach value $iin {
        lappend x [expr {$value / $i0}]
    }
    return [dict create i0 $i0 iin $iin x $x rise $rise fall $fall]
}

# Range of the core output scale * rise + fall * fall + constant I0/8
proc rajex::derive::core_range {curve scale fall constant} {
    variable bound
    set i0 [dict get $curve i0]
    set iout {}
    foreach rise [dict get $curve rise] falling [dict get $curve fall] {
        lappend iout [expr {$scale * $rise + $fall * $falling + $constant * $i0 / 8.0}]
    }
    return [rajex::measure::range [dict get $curve x] $iout [expr {$i0 / 8.0}] $bound]
}

# Least range over the corners, zero where a corner has no in-bound point
proc rajex::derive::worst_range {curves scale fall constant} {
    set worst ""
    foreach curve $curves {
        if {[catch {core_range $curve $scale $fall $constant} result]} {
            if {[string match "*no point within the bound*" $result]} {
                return 0.0
            }
            error $result
        }
        set range [dict get $result range_db]
        if {$worst eq "" || $range < $worst} {
            set worst $range
        }
    }
    return $worst
}

# Falling weights that whole units can draw, each as {n6 n7 n11}: M6 takes
# n6 of M2's n2 units and feeds the pfet diode M11 of n11 units, which M7 of
# n7 units mirrors, so the weight is (n6 / n2) (n7 / n11). Every count is
# even, one half on each side of its array. Of the drawings of one weight
# the one with the most M6 units, then the fewest M11 units, is kept, since
# M6's mismatch counts more than the mirror's area.
proc rajex::derive::fall_fractions {largest n2} {
    variable mirror_most
    if {![string is integer -strict $n2] || $n2 < 2 || $n2 % 2} {
        error "fall fractions: M2 must have an even count of at least 2 units, not '$n2'"
    }
    set fractions [dict create]
    for {set n6 $n2} {$n6 >= 2} {incr n6 -2} {
        set n7 2
        for {set n11 [expr {$n7 + 2}]} {$n11 <= $mirror_most} {incr n11 2} {
            set value [expr {double($n6 * $n7) / ($n2 * $n11)}]
            set key [format %.6f $value]
            if {$value <= $largest + 1e-12 && ![dict exists $fractions $key]} {
                dict set fractions $key [list $n6 $n7 $n11]
            }
        }
    }
    return $fractions
}

# The weight's fraction in least terms, as {p q}
proc rajex::derive::least_terms {numerator denominator} {
    set a $numerator
    set b $denominator
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return [list [expr {$numerator / $a}] [expr {$denominator / $a}]]
}

# COMMAND

proc rajex::derive::run {argv} {
    variable lengths
    variable jobs
    set options [rajex::options::parse derive $argv \
        [dict create kit "" vdd "" i0 "" core positive o build length all jobs [rajex::options::cores]] \
        "-kit K -vdd V -i0 I \[-core positive\] \[-length all|L\] \[-jobs N\] \[-o build|design\]"]
    set kit [rajex::kit::get [dict get $options kit]]
    set vdd [rajex::units::parse [dict get $options vdd] "derive: -vdd"]
    set i0 [rajex::units::parse [dict get $options i0] "derive: -i0"]
    if {$vdd <= 0 || $vdd > 2 * [dict get $kit vdd]} {
        error "derive: -vdd $vdd V is out of range for [dict get $kit name]"
    }
    if {$i0 <= 0 || $i0 > 1e-3} {
        error "derive: -i0 [dict get $options i0] is out of range (above 0, at most 1 mA)"
    }
    set tried $lengths
    if {[dict get $options length] ne "all"} {
        set tried [list [rajex::units::parse [dict get $options length] "derive: -length"]]
        if {[lindex $tried 0] < [dict get $kit lmin]} {
            error "derive: -length [lindex $tried 0] um is below the kit's [dict get $kit lmin] um"
        }
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "derive: -jobs takes a whole number of at least 1"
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

    set design [size $kit $vdd $i0 $tried $folder]
    print $design
    set command "rajex.tcl derive -kit $name -vdd [dict get $options vdd] -i0 [dict get $options i0]"
    if {[dict get $options length] ne "all"} {
        append command " -length [dict get $options length]"
    }
    rajex::design::write $target [list "Generated by $command; run derive again rather than edit it."] [rounded $design]
    puts "wrote $target"
    return $target
}

# SIZING

proc rajex::derive::size {kit vdd i0 lengths folder} {
    variable settle
    variable rough
    variable half_min
    variable half_max
    variable samples
    variable seed
    variable wiring
    variable x_budget
    variable core_share
    variable ratios
    variable guard
    variable finger_min
    file delete -force $folder
    set currents [list [expr {$i0 / 4.0}] $i0]
    set pole_min [expr {$x_budget / $core_share}]
    set pole_need [expr {$pole_min * $guard}]

    # LENGTH
    set items {}
    foreach length $lengths {
        lappend items [dict create length $length ratio 1.0 \
            width [dict create nfet [expr {16.0 * $length}] pfet [expr {117.0 * $length}]]]
    }
    set items [settle_many $kit $vdd $i0 $currents $items $rough $folder/length "sizing of each length at tt"]
    set runs {}
    set drafts {}
    foreach item $items {
        set draft [draft $kit $vdd $i0 $item]
        lappend drafts $draft
        lappend runs [dict create folder $folder/length/[format L%.2f-op [dict get $item length]] \
            deck [op_deck $kit ss $draft $vdd] expect {conductance capacitance} spiceinit [dict get $kit spiceinit]]
    }
    set candidates {}
    foreach item $items draft $drafts op [run_all $runs "X pole of each length at ss"] {
        lappend candidates [dict create length [dict get $item length] \
            pole [x_pole [dict get $op conductance] [dict get $op capacitance] $wiring] \
            fingers [dict create nfet [dict get $draft unit nfet w] pfet [dict get $draft unit pfet w]]]
    }

    # Mismatch only where the length is otherwise allowed
    set runs {}
    set kept {}
    foreach item $items draft $drafts candidate $candidates index [lsearch -all $items *] {
        if {[screen_length $kit $candidate $pole_need] ne "kept"} {
            continue
        }
        set weights [positive_weights [dict get $item units k]]
        lappend runs [dict create folder $folder/length/[format L%.2f-mc [dict get $item length]] \
            spiceinit [dict get $kit spiceinit] \
            deck [mc_deck $kit tt $draft $vdd $samples $seed [dict get $weights fall] [dict get $weights constant]]]
        lappend kept $index
    }
    foreach index $kept mc [run_all $runs "pair Monte Carlo of each length kept, at tt"] {
        set candidate [lindex $candidates $index]
        dict set candidate sigma [sigma [samples $mc output $samples]]
        lset candidates $index $candidate
    }
    lassign [pick_length $kit $candidates $pole_need] length candidates
    set chosen [lindex $items [lsearch -exact $lengths $length]]

    # K_p/K_n AND BRANCH WEIGHTS
    set base [lindex [settle_many $kit $vdd $i0 $currents [list $chosen] $settle $folder/base \
        "sizing of the chosen length at tt"] 0]
    set variants {}
    set drawable {}
    set item_of [dict create]
    foreach ratio $ratios {
        set item $base
        dict set item ratio $ratio
        set history [dict create]
        foreach kind {nfet pfet} {
            dict set history $kind [list [list [dict get $base fitted $kind] [dict get $base fits $kind k]]]
        }
        dict set item width [next_widths $history [targets [dict get $base fits] $vdd $i0 $ratio]]
        set widest [expr {[dict get $item width pfet] / (2 * [dict get $base units c])}]
        if {$widest > [dict get $kit wmax]} {
            continue
        }
        lappend variants [draft $kit $vdd $i0 $item]
        lappend drawable $ratio
        dict set item_of $ratio $item
    }
    set runs {}
    foreach ratio $drawable variant $variants {
        lappend runs [dict create folder $folder/ratio/[format r%.2f-op $ratio] \
            deck [op_deck $kit ss $variant $vdd] expect {conductance capacitance} spiceinit [dict get $kit spiceinit]]
    }
    set fast {}
    set kept {}
    set poles [dict create]
    foreach ratio $drawable variant $variants op [run_all $runs "X pole of each K_p/K_n at ss"] {
        set pole [x_pole [dict get $op conductance] [dict get $op capacitance] $wiring]
        dict set poles $ratio $pole
        if {$pole >= $pole_need} {
            lappend fast $ratio
            lappend kept $variant
        }
    }
    if {[llength $fast] == 0} {
        error "derive: no K_p/K_n ratio keeps the X pole at ss above [expr {$pole_need / 1e6}] MHz"
    }
    set curves [sweep_curves $kit $vdd $i0 $kept $folder/ratio]
    set least [expr {max([dict get $kit wmin], $finger_min)}]
    set limits [dict create]
    foreach ratio $fast {
        dict set limits $ratio [expr {int(floor([dict get $item_of $ratio width nfet] / (2.0 * $least) + 1e-9))}]
    }
    set trim [search_weights $curves $fast $base $limits]

    # DRAWN DESIGN
    # The total bias widths stay, so more bias halves make every unit narrower
    set item [dict get $item_of [dict get $trim ratio]]
    set a [dict get $item units a]
    dict set item units c [dict get $trim c]
    dict set item units k [dict get $trim k]
    dict set item units b [dict get $trim count]
    set item [scale_to_current $kit $vdd $i0 $currents $item $settle $folder/drawn]
    set design [draft $kit $vdd $i0 $item]
    set k [dict get $item units k]
    set constant [dict get $trim constant]
    set fall [dict get $trim fall]

    # The core's output devices: the falling term's split, the iref copy M8 of M3
    # and the constant's copy M9 of bias units where the trim asks for one
    lassign [dict get $trim fall_units] n6 n7 n11
    set n2 [dict get $design devices M2 units]
    dict set design devices M6 units $n6
    dict set design devices M11 [dict create kind pfet units $n11]
    dict set design devices M7 [dict create kind pfet units $n7]
    dict set design devices M8 [dict create kind pfet units [dict get $design devices M3 units]]
    if {[dict get $trim constant_units] > 0} {
        dict set design devices M9 [dict create kind pfet units [dict get $trim constant_units]]
    }

    # Fits and stack currents at every corner
    set runs {}
    foreach corner [dict get $kit corners] {
        lappend runs [fit_job $kit $corner $vdd $currents $item $folder/corner/$corner]
    }
    set corners [dict create]
    set v0s [dict create]
    foreach corner [dict get $kit corners] values [run_all $runs "fits at every corner"] {
        set fits [fit_result $values $currents]
        set v0 [expr {($vdd - [dict get $fits pfet vt] - [dict get $fits nfet vt]) / 2.0}]
        dict set v0s $corner $v0
        dict set corners $corner [dict create \
            vtn [dict get $fits nfet vt] vtp [dict get $fits pfet vt] \
            kn [dict get $fits nfet k] kp [dict get $fits pfet k] v0 $v0 \
            i0_sim [dict get $fits bias_i] i0c_sim [dict get $fits core_i]]
    }
    set worst [worst_v0 $v0s $vdd]

    # PREDICTIONS
    # M6 carries n6/n2 of the falling current, so its own weight is n7/n11
    set predicted [predict $kit $vdd $i0 $design [expr {double($n7) / $n11}] $constant $folder/predict]
    set schematic [cell_ranges $kit $vdd $i0 $design $folder/cell]
    set pole [expr {[dict get $predicted ss x_pole_mhz] * 1e6}]
    if {$pole < $pole_need} {
        error [format "derive: the drawn design's X pole at ss is %.1f MHz, under %.1f MHz" [expr {$pole / 1e6}] [expr {$pole_need / 1e6}]]
    }

    dict set design corners $corners
    dict set design worst_corner $worst
    dict set design k_ideal [expr {2.0 * sqrt(2.0)}]
    dict set design k $k
    dict set design kp_kn [dict get $trim ratio]
    dict set design weights [dict create \
        rise [expr {double([dict get $item units b]) / $a}] fall $fall \
        fall_ratio [least_terms [expr {$n6 * $n7}] [expr {$n2 * $n11}]] \
        constant $constant constant_units [dict get $trim constant_units]]
    dict set design paper [dict create rise 2 fall 1 direct_rise 11/8 direct_fall 11/8 sink 7/8]
    dict set design x_pole_min $pole_min
    dict set design x_pole_guard $guard
    dict set design lengths $candidates
    set table {}
    foreach ratio $ratios {
        set row [dict create ratio $ratio]
        if {[dict exists $poles $ratio]} {
            dict set row pole [dict get $poles $ratio]
        }
        if {[dict exists $trim table $ratio]} {
            dict set row range_db [dict get $trim table $ratio]
            dict set row state [expr {$ratio == [dict get $trim ratio] ? "chosen" : "kept"}]
        } else {
            dict set row state [expr {[dict exists $poles $ratio] ? "slow" : "wide"}]
        }
        lappend table $row
    }
    dict set design ratios $table
    dict set design predicted $predicted
    dict set design schematic $schematic
    dict set design mc_inputs [mc_inputs [dict get $schematic tt]]
    return $design
}

# Runs ngspice jobs, at most -jobs at once, with a line as each ends
proc rajex::derive::run_all {runs what} {
    variable jobs
    rajex::ngspice::run_many $runs $jobs [rajex::ngspice::counter derive $what [llength $runs]]
}

# Samples name_1 .. name_N of a Monte Carlo run
proc rajex::derive::samples {values name count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a Monte Carlo run needs at least two samples, not '$count'"
    }
    set list {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $values ${name}_$sample]} {
            error "Monte Carlo run printed no ${name}_$sample"
        }
        lappend list [dict get $values ${name}_$sample]
    }
    return $list
}

# K_n and K_p that give I0 at tt with K_p = ratio K_n, from the present fits:
# 4 V0^2 K_n ratio / (1 + sqrt(ratio))^2 = I0
proc rajex::derive::targets {fits vdd i0 ratio} {
    set v0 [expr {($vdd - [dict get $fits pfet vt] - [dict get $fits nfet vt]) / 2.0}]
    if {$v0 <= 0} {
        error [format "supply %g V is too low for the diode stack: V0 = %.3f V at tt" $vdd $v0]
    }
    set kn [expr {$i0 * (1.0 + sqrt($ratio)) ** 2 / (4.0 * $ratio * $v0 * $v0)}]
    return [dict create nfet $kn pfet [expr {$ratio * $kn}]]
}

# Widths for the target K of each kind: a secant through the last two fits,
# or K in proportion to the width after the first. Narrow fingers make K
# grow faster than the width, so the proportional step alone converges slowly.
proc rajex::derive::next_widths {history targets} {
    set widths [dict create]
    foreach kind {nfet pfet} {
        set points [dict get $history $kind]
        lassign [lindex $points end] w2 k2
        set target [dict get $targets $kind]
        set width [expr {$w2 * $target / $k2}]
        if {[llength $points] >= 2} {
            lassign [lindex $points end-1] w1 k1
            if {$w2 != $w1 && ($k2 - $k1) * ($w2 - $w1) > 0} {
                set secant [expr {$w2 + ($target - $k2) * ($w2 - $w1) / ($k2 - $k1)}]
                if {$secant > 0.5 * $w2 && $secant < 2.0 * $w2} {
                    set width $secant
                }
            }
        }
        dict set widths $kind $width
    }
    return $widths
}

# Sizing passes at tt for several items side by side, until every item's bias
# widths settle. An item holds length, ratio and width; it comes back with
# units, its tt fits and the widths they were fitted at. The finger count is
# chosen once and lowered only when the fingers would grow too narrow.
proc rajex::derive::settle_many {kit vdd i0 currents items tolerance folder what} {
    variable iterations
    variable half_min
    variable half_max
    variable finger_min
    set least [expr {max([dict get $kit wmin], $finger_min)}]
    set count [llength $items]
    set done [lrepeat $count 0]
    set histories [lrepeat $count [dict create nfet {} pfet {}]]
    for {set pass 1} {$pass <= 3 * $iterations && [lsearch $done 0] >= 0} {incr pass} {
        set runs {}
        set open {}
        foreach item $items index [lsearch -all $items *] {
            if {[lindex $done $index]} {
                continue
            }
            set c_max [expr {int(floor([dict get $item width nfet] / (2.0 * $least) + 1e-9))}]
            if {![dict exists $item units] || [dict get $item units c] > $c_max} {
                dict set item units [choose_units $half_min $half_max $c_max]
                lset histories $index [dict create nfet {} pfet {}]
                lset items $index $item
            }
            lappend runs [fit_job $kit tt $vdd $currents $item $folder/[format L%.2f-%d [dict get $item length] $pass]]
            lappend open $index
        }
        foreach index $open values [run_all $runs "$what, pass $pass"] {
            set item [lindex $items $index]
            set fits [fit_result $values $currents]
            set width [dict get $item width]
            dict set item fits $fits
            dict set item fitted $width
            set history [lindex $histories $index]
            foreach kind {nfet pfet} {
                dict lappend history $kind [list [dict get $width $kind] [dict get $fits $kind k]]
            }
            lset histories $index $history
            set needed [next_widths $history [targets $fits $vdd $i0 [dict get $item ratio]]]
            set change 0.0
            foreach kind {nfet pfet} {
                if {[dict get $needed $kind] / (2 * [dict get $item units c]) > [dict get $kit wmax]} {
                    error [format "supply %g V is too low for the diode stack: V0 at tt would need %s fingers of %.0f um" \
                        $vdd $kind [expr {[dict get $needed $kind] / (2 * [dict get $item units c])}]]
                }
                set change [expr {max($change, abs([dict get $needed $kind] / [dict get $width $kind] - 1.0))}]
            }
            dict set item width $needed
            if {$change < $tolerance} {
                # A settled width may allow a better finger count; it is
                # taken once and settled again
                set c_max [expr {int(floor([dict get $needed nfet] / (2.0 * $least) + 1e-9))}]
                set units [choose_units $half_min $half_max $c_max]
                if {[dict exists $item rechosen] || [dict get $units c] == [dict get $item units c]} {
                    lset done $index 1
                } else {
                    dict set item units $units
                    dict set item rechosen 1
                    lset histories $index [dict create nfet {} pfet {}]
                }
            }
            lset items $index $item
        }
    }
    if {[lsearch $done 0] >= 0} {
        error "derive: the bias widths did not settle at tt"
    }
    return $items
}

# Scales both bias widths of an item together until the bias branch carries
# I0 at tt, which keeps the K_p/K_n ratio that the search simulated. A
# secant on the scale follows the first step.
proc rajex::derive::scale_to_current {kit vdd i0 currents item tolerance folder} {
    variable iterations
    set width [dict get $item width]
    set points {}
    set scale 1.0
    for {set pass 1} {$pass <= 2 * $iterations} {incr pass} {
        foreach kind {nfet pfet} {
            dict set item width $kind [expr {[dict get $width $kind] * $scale}]
            if {[dict get $item width $kind] / (2 * [dict get $item units c]) > [dict get $kit wmax]} {
                error [format "supply %g V is too low for the diode stack: V0 at tt would need %s fingers over %.0f um" \
                    $vdd $kind [dict get $kit wmax]]
            }
        }
        set values [lindex [run_all [list [fit_job $kit tt $vdd $currents $item $folder/$pass]] \
            "bias current of the drawn design, pass $pass"] 0]
        set fits [fit_result $values $currents]
        dict set item fits $fits
        dict set item fitted [dict get $item width]
        set current [dict get $fits bias_i]
        if {abs($current / $i0 - 1.0) < $tolerance} {
            return $item
        }
        lappend points [list $scale $current]
        if {[llength $points] >= 2} {
            lassign [lindex $points end-1] s1 c1
            lassign [lindex $points end] s2 c2
            set scale [expr {$c2 != $c1 ? $s2 + ($i0 - $c2) * ($s2 - $s1) / ($c2 - $c1) : $s2 * $i0 / $c2}]
        } else {
            set scale [expr {$scale * $i0 / $current}]
        }
    }
    error "derive: the bias current did not settle at tt"
}

# A design dict of one item, with unit fingers on the kit's grid
proc rajex::derive::draft {kit vdd i0 item} {
    variable finger_min
    set units [dict get $item units]
    set bias_units [expr {2 * [dict get $units c]}]
    set unit [dict create]
    foreach kind {nfet pfet} {
        set finger [finger $kit [expr {[dict get $item width $kind] / $bias_units}]]
        if {$finger < max([dict get $kit wmin], $finger_min)} {
            error [format "derive: the %s finger would be %.3f um, narrower than %.2f um; raise -i0 or -length" \
                $kind $finger $finger_min]
        }
        dict set unit $kind [dict create w $finger l [dict get $item length]]
    }
    set a [dict get $units a]
    return [dict create kit [dict get $kit name] vdd $vdd i0 $i0 core positive length [dict get $item length] \
        unit $unit devices [dict create \
            M1 [dict create kind pfet units [expr {2 * $a}]] \
            M2 [dict create kind nfet units [expr {2 * $a}]] \
            M3 [dict create kind pfet units $bias_units] \
            M4 [dict create kind nfet units $bias_units] \
            M5 [dict create kind pfet units [expr {2 * [dict get $units b]}]] \
            M6 [dict create kind nfet units [expr {2 * $a}]]]]
}

# A fit at one corner of an item's bias devices, with its sized bias and core
# stacks
proc rajex::derive::fit_job {kit corner vdd currents item folder} {
    set length [dict get $item length]
    set bias_units [expr {2 * [dict get $item units c]}]
    set core_units [expr {2 * [dict get $item units a]}]
    set models [list [rajex::kit::lib_lines $kit $corner]]
    foreach kind {nfet pfet} {
        set w($kind) [finger $kit [expr {[dict get $item width $kind] / $bias_units}] 0.0001]
        set device($kind) [dict get $kit $kind]
    }
    set diodes [fit_diodes $device(nfet) $device(pfet) $w(nfet) $w(pfet) $length $bias_units]
    set stacks [list \
        [list bias [fingers x_bias_p $device(pfet) $w(pfet) $length $bias_units] \
                   [fingers x_bias_n $device(nfet) $w(nfet) $length $bias_units]] \
        [list core [fingers x_core_p $device(pfet) $w(pfet) $length $core_units] \
                   [fingers x_core_n $device(nfet) $w(nfet) $length $core_units]]]
    return [dict create folder $folder deck [diode_deck "derive fit, $corner" $models $diodes $currents $vdd $stacks] \
        expect [concat [fit_names $diodes] bias_i core_i] spiceinit [dict get $kit spiceinit]]
}

proc rajex::derive::fit_diodes {nfet pfet wn wp length units} {
    return [list \
        [list nfet nfet [fingers x_nfet $nfet $wn $length $units @S@]] \
        [list pfet pfet [fingers x_pfet $pfet $wp $length $units @S@]]]
}

# Fingers of one device as separate instances, drain and gate on @D@
proc rajex::derive::fingers {name model w length count {body @B@}} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [rajex::netlist::finger_line ${name}_$index @D@ @D@ @S@ $body $model $w $length]
    }
    return [join $lines \n]
}

# A finger on a grid (the kit's by default), moved up from a model bin's edge
proc rajex::derive::finger {kit width {grid ""}} {
    if {$grid eq ""} {
        set grid [dict get $kit grid]
    }
    set finger [snap $width $grid]
    foreach edge [dict get $kit edges] {
        if {abs($finger - $edge) < [dict get $kit grid] / 2.0} {
            set finger [expr {$edge + [dict get $kit grid]}]
        }
    }
    return [format %.4f $finger]
}

proc rajex::derive::fit_result {values currents} {
    set fits [fit_values $values {nfet pfet} $currents]
    dict set fits bias_i [dict get $values bias_i]
    dict set fits core_i [dict get $values core_i]
    return $fits
}

# Sweeps of several designs at every corner; returns corner -> list of curves
proc rajex::derive::sweep_curves {kit vdd i0 designs folder} {
    set runs {}
    set corners [dict get $kit corners]
    foreach corner $corners {
        lappend runs [dict create folder $folder/$corner deck [sweep_deck $kit $corner $designs $vdd $i0] \
            expect points spiceinit [dict get $kit spiceinit]]
    }
    run_all $runs "core sweeps at every corner"
    set curves [dict create]
    foreach corner $corners {
        set table [rajex::ngspice::table $folder/$corner/core.txt]
        for {set j 1} {$j <= [llength $designs]} {incr j} {
            dict lappend curves $corner [curves $table $j]
        }
    }
    return $curves
}

# A curve as it would be with c bias halves in place of the simulated count:
# at the same unit width the bias branch carries c/c_sim times the current
proc rajex::derive::rebias {curve factor} {
    set i0 [expr {[dict get $curve i0] * $factor}]
    set x {}
    foreach value [dict get $curve iin] {
        lappend x [expr {$value / $i0}]
    }
    dict set curve i0 $i0
    dict set curve x $x
    return $curve
}

# The K_p/K_n ratio, bias half count c (so k = c/a), M5's half count, the
# falling weight and a constant of whole bias units whose least range over
# the corners is largest. M5's current scales with its unit count, and the
# bias branch with c. A constant of m bias units is 4 m/c of I0/8; m is even,
# one unit in each half, and is tried only up to a quarter of I0/8. The
# falling weight is scanned on every third fraction and refined around the
# best. limits holds the greatest c of each ratio.
proc rajex::derive::search_weights {curves ratios base limits} {
    set units [dict get $base units]
    set a [dict get $units a]
    set b [dict get $units b]
    set c_base [dict get $units c]
    set fractions [fall_fractions 0.15 [expr {2 * $a}]]
    set values [lsort -real [dict keys $fractions]]
    set count_values [llength $values]
    set best ""
    set table {}
    foreach ratio $ratios index [lsearch -all $ratios *] {
        set simulated {}
        dict for {corner list} $curves {
            lappend simulated [lindex $list $index]
        }
        set ratio_best ""
        set c_high [expr {min(4 * $a, [dict get $limits $ratio])}]
        for {set c [expr {2 * $a}]} {$c <= $c_high} {incr c} {
            set corner_curves [lmap curve $simulated {rebias $curve [expr {double($c) / $c_base}]}]
            set k [expr {double($c) / $a}]
            set centre [expr {round((1.0 / $k + 0.25) / 2.0 * $a)}]
            for {set count [expr {max(1, $centre - 1)}]} {$count <= min($a, $centre + 1)} {incr count} {
                set scale [expr {double($count) / $b}]
                foreach m {0 2} {
                    set constant [expr {4.0 * $m / $c}]
                    if {$constant > 0.25} {
                        continue
                    }
                    set ranges [dict create]
                    set top -1
                    for {set step 0} {$step < $count_values} {incr step 3} {
                        dict set ranges $step [worst_range $corner_curves $scale [lindex $values $step] $constant]
                        if {$top < 0 || [dict get $ranges $step] > [dict get $ranges $top] + 1e-9} {
                            set top $step
                        }
                    }
                    for {set step [expr {max(0, $top - 2)}]} {$step <= min($count_values - 1, $top + 2)} {incr step} {
                        if {![dict exists $ranges $step]} {
                            dict set ranges $step [worst_range $corner_curves $scale [lindex $values $step] $constant]
                        }
                    }
                    foreach step [lsort -integer [dict keys $ranges]] {
                        set range [dict get $ranges $step]
                        if {$ratio_best eq "" || $range > [dict get $ratio_best range] + 1e-9} {
                            set value [lindex $values $step]
                            set ratio_best [dict create ratio $ratio c $c k $k count $count \
                                rise [expr {double($count) / $a}] fall [expr {double($value)}] \
                                fall_units [dict get $fractions $value] constant $constant constant_units $m range $range]
                        }
                    }
                }
            }
        }
        if {$ratio_best eq ""} {
            continue
        }
        dict set table $ratio [dict get $ratio_best range]
        if {$best eq "" || [dict get $ratio_best range] > [dict get $best range] + 1e-9} {
            set best $ratio_best
        }
    }
    if {$best eq "" || [dict get $best range] <= 0} {
        error "derive: no ratio and weights keep the core within the bound at every corner"
    }
    dict set best table $table
    return $best
}

# Predicted X pole, core range and mismatch of the drawn design at every corner
proc rajex::derive::predict {kit vdd i0 design fall constant folder} {
    variable final_samples
    variable seed
    variable wiring
    set corners [dict get $kit corners]
    set runs {}
    foreach corner $corners {
        lappend runs [dict create folder $folder/$corner-op deck [op_deck $kit $corner $design $vdd] \
            expect {conductance capacitance} spiceinit [dict get $kit spiceinit]]
        lappend runs [dict create folder $folder/$corner-mc \
            deck [mc_deck $kit $corner $design $vdd $final_samples $seed $fall $constant] spiceinit [dict get $kit spiceinit]]
    }
    set results [run_all $runs "X pole and Monte Carlo of the drawn design at every corner"]
    set curves [sweep_curves $kit $vdd $i0 [list $design] $folder/sweep]
    set predicted [dict create]
    foreach corner $corners {op mc} $results {
        set pole [x_pole [dict get $op conductance] [dict get $op capacitance] $wiring]
        set range [core_range [lindex [dict get $curves $corner] 0] 1.0 $fall $constant]
        dict set predicted $corner [dict create \
            x_pole_mhz [expr {$pole / 1e6}] \
            x_cap_ff [expr {([dict get $op capacitance] + $wiring) * 1e15}] \
            range_db [dict get $range range_db] x_lo [dict get $range x_lo] x_hi [dict get $range x_hi] \
            sigma_copy_rise_pct [sigma [samples $mc rise $final_samples]] \
            sigma_copy_fall_pct [sigma [samples $mc fall $final_samples]] \
            sigma_replica_pct [sigma [samples $mc replica $final_samples]] \
            sigma_output_pct [sigma [samples $mc output $final_samples]]]
    }
    return $predicted
}

# TAYLOR CORE ON THE SCHEMATIC

# A dc sweep of the Taylor core alone (taylor_core), every finger its own
# device, with iout held at VDD/2 and iref in the middle of its window. Writes cell.txt
# with the input, the bias branch's current (I0) and the output.
proc rajex::derive::cell_deck {kit corner design vdd i0} {
    variable cell_sweep
    variable iref_hold
    lassign $cell_sweep from to step
    set half [expr {$vdd / 2.0}]
    set lines [list "* derive taylor_core sweep, $corner" [rajex::kit::lib_lines $kit $corner] \
        [string trimright [rajex::netlist::fingers $design taylor_core]] \
        "x1 vdd vddb 0 iin iout iref taylor_core" \
        "vdd vdd 0 $vdd" "vddb vddb 0 $vdd" "vout iout 0 $half" "viref iref 0 $iref_hold" \
        "iin iin 0 dc 0" \
        .control \
        [format "dc iin %.6g %.6g %.6g" [expr {$from * $i0}] [expr {$to * $i0}] [expr {$step * $i0}]] \
        "let bias = -i(vddb)" "let output = i(vout)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata cell.txt bias output" \
        "let points = length(bias)" "print points" .endc .end]
    return "[join $lines \n]\n"
}

# Rajex's range of taylor_core at every corner, each as range_db, x_lo, x_hi,
# i0 and which ends of the sweep the interval touches
proc rajex::derive::cell_ranges {kit vdd i0 design folder} {
    variable bound
    set corners [dict get $kit corners]
    set runs {}
    foreach corner $corners {
        lappend runs [dict create folder $folder/$corner deck [cell_deck $kit $corner $design $vdd $i0] \
            expect points spiceinit [dict get $kit spiceinit]]
    }
    run_all $runs "cell sweeps at every corner"
    set result [dict create]
    foreach corner $corners {
        set table [rajex::ngspice::table $folder/$corner/cell.txt]
        foreach name {i-sweep bias output} {
            if {![dict exists $table $name]} {
                error "taylor_core sweep at $corner has no column $name"
            }
        }
        set curve [curves [dict create iin_1 [dict get $table i-sweep] bias_1 [dict get $table bias] \
            rise_1 [dict get $table output] fall_1 [dict get $table output]] 1]
        set range [rajex::measure::range [dict get $curve x] [dict get $curve rise] \
            [expr {[dict get $curve i0] / 8.0}] $bound]
        dict set result $corner [dict create range_db [dict get $range range_db] \
            x_lo [dict get $range x_lo] x_hi [dict get $range x_hi] i0 [dict get $curve i0] \
            at_start [dict get $range at_start] at_end [dict get $range at_end]]
    }
    return $result
}

# The Monte Carlo inputs in x, at fixed parts of an in-bound range
proc rajex::derive::mc_inputs {range} {
    variable mc_points
    set low [rajex::measure::number [dict get $range x_lo] "mc inputs: x_lo"]
    set high [rajex::measure::number [dict get $range x_hi] "mc inputs: x_hi"]
    if {$high <= $low} {
        error "mc inputs: the in-bound range from $low to $high is empty"
    }
    return [lmap part $mc_points {format %.6g [expr {$low + $part * ($high - $low)}]}]
}

# REPORT

proc rajex::derive::print {design} {
    puts [format "derive: %s, VDD %.2f V, I0 %.1f uA, positive core" \
        [dict get $design kit] [dict get $design vdd] [expr {[dict get $design i0] * 1e6}]]
    puts [format "X pole at ss with %.0f fF of wiring at least %.1f MHz (%.1f MHz and a %.0f%% guard); output sigma at x = 0, tt" \
        [expr {[set rajex::derive::wiring] * 1e15}] \
        [expr {[dict get $design x_pole_min] * [dict get $design x_pole_guard] / 1e6}] \
        [expr {[dict get $design x_pole_min] / 1e6}] [expr {([dict get $design x_pole_guard] - 1) * 100}]]
    puts [format "%8s %12s %12s  %s" L(um) pole(MHz) sigma(%) state]
    foreach candidate [dict get $design lengths] {
        set sigma [expr {[dict exists $candidate sigma] ? [format %.3f [dict get $candidate sigma]] : "-"}]
        puts [format "%8.2f %12.1f %12s  %s" [dict get $candidate length] [expr {[dict get $candidate pole] / 1e6}] \
            $sigma [dict get $candidate state]]
    }
    puts "K_p/K_n: X pole at ss, and least core range over tt, ss and ff with the best drawable weights"
    puts [format "%8s %12s %12s  %s" K_p/K_n pole(MHz) range(dB) state]
    foreach row [dict get $design ratios] {
        set pole [expr {[dict exists $row pole] ? [format %.1f [expr {[dict get $row pole] / 1e6}]] : "-"}]
        set range [expr {[dict exists $row range_db] ? [format %.2f [dict get $row range_db]] : "-"}]
        puts [format "%8.2f %12s %12s  %s" [dict get $row ratio] $pole $range [dict get $row state]]
    }
    puts [format "%-6s %8s %8s %10s %10s %8s %11s %11s" corner Vtn abs(Vtp) Kn(mA/V2) Kp(mA/V2) V0 I0sim(uA) I0c_sim(uA)]
    dict for {corner fit} [dict get $design corners] {
        puts [format "%-6s %8.4f %8.4f %10.4f %10.4f %8.4f %11.2f %11.2f" $corner \
            [dict get $fit vtn] [dict get $fit vtp] [expr {[dict get $fit kn] * 1e3}] \
            [expr {[dict get $fit kp] * 1e3}] [dict get $fit v0] \
            [expr {[dict get $fit i0_sim] * 1e6}] [expr {[dict get $fit i0c_sim] * 1e6}]]
    }
    puts "least V0 at [dict get $design worst_corner]"
    set weights [dict get $design weights]
    puts [format "L %.2f um, K_p/K_n %.2f, k drawn %.4f (2 sqrt(2) = %.4f)" [dict get $design length] \
        [dict get $design kp_kn] [dict get $design k] [dict get $design k_ideal]]
    puts [format "rising weight %.4f (M5/M1), falling weight %.4f (%s), constant %.4f of I0/8 (%d bias units)" \
        [dict get $weights rise] [dict get $weights fall] [join [dict get $weights fall_ratio] /] \
        [dict get $weights constant] [dict get $weights constant_units]]
    puts "paper decomposition: 2 I_rise - I_fall - 11/8 (I_rise - I_fall) - 7/8 I0"
    puts [format "%-4s %-5s %6s %9s %7s %9s" device kind units w(um) l(um) W(um)]
    dict for {name device} [dict get $design devices] {
        set unit [dict get $design unit [dict get $device kind]]
        puts [format "%-4s %-5s %6d %9.3f %7.2f %9.2f" $name [dict get $device kind] [dict get $device units] \
            [dict get $unit w] [dict get $unit l] [expr {[dict get $unit w] * [dict get $device units]}]]
    }
    puts "predicted, schematic: X pole with the wiring allowance; core range with copies at VDD/2; sigma of [set rajex::derive::final_samples] samples at x = 0"
    puts [format "%-6s %10s %8s %9s %7s %7s %10s %10s %10s %10s" corner pole(MHz) C_X(fF) range(dB) x_lo x_hi \
        rise(%) fall(%) replica(%) output(%)]
    dict for {corner figures} [dict get $design predicted] {
        puts [format "%-6s %10.1f %8.0f %9.2f %7.3f %7.3f %10.3f %10.3f %10.3f %10.3f" $corner \
            [dict get $figures x_pole_mhz] [dict get $figures x_cap_ff] [dict get $figures range_db] \
            [dict get $figures x_lo] [dict get $figures x_hi] [dict get $figures sigma_copy_rise_pct] \
            [dict get $figures sigma_copy_fall_pct] [dict get $figures sigma_replica_pct] [dict get $figures sigma_output_pct]]
    }
}
