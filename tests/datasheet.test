package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib]
package require rajex::datasheet

set root [pwd]
set base [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    rajex_datasheet_test_[pid]]
file mkdir $base
configure -tmpdir $base
set cases [file normalize tests/cases/datasheet]

proc write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# LIMITS

test limits-1.0 {rows of the config and its include, in order, with min, max and stretch} -body {
    write $base/lim/locked.toml "kind = \"analog\"\n\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"range_db\"\nfigure = \"dc.range_db\"\nmin = 30\nunit = \"dB\"\n\n\[\[spec\]\]\nname = \"range_db_40\"\nmin = 40 # a comment\nstretch = true\nunit = \"dB\"\n"
    write $base/lim/config.toml "include = \"$base/lim/locked.toml\"\n\[\[cell\]\]\nname = \"x\"\n\[\[spec\]\]\nname = \"supply_ma\"\nmax = 1.0\nunit = \"mA\"\nat = {viref = \[0.6, 0.9\]}\n"
    lmap row [rajex::datasheet::limits $base/lim/config.toml] {
        list [dict get $row name] [expr {[dict exists $row min] ? "min [dict get $row min]" : "max [dict get $row max]"}] [dict get $row stretch]
    }
} -result {{range_db {min 30} 0} {range_db_40 {min 40} 1} {supply_ma {max 1.0} 0}}

test limits-1.1 {a row with neither min nor max fails} -body {
    write $base/lim/none.toml "\[\[spec\]\]\nname = \"a\"\nunit = \"dB\"\n"
    rajex::datasheet::limits $base/lim/none.toml
} -returnCodes error -match glob -result {*row a needs exactly one of min and max}

test limits-1.2 {a row with both min and max fails} -body {
    write $base/lim/both.toml "\[\[spec\]\]\nname = \"a\"\nmin = 1\nmax = 2\n"
    rajex::datasheet::limits $base/lim/both.toml
} -returnCodes error -match glob -result {*row a needs exactly one of min and max}

test limits-1.3 {a garbled limit fails} -body {
    write $base/lim/garbled.toml "\[\[spec\]\]\nname = \"a\"\nmin = thirty\n"
    rajex::datasheet::limits $base/lim/garbled.toml
} -returnCodes error -match glob -result {*min is not a number}

test limits-1.4 {a missing limits file fails} -body {
    rajex::datasheet::limits $base/lim/missing.toml
} -returnCodes error -match glob -result {*limits file * is missing}

test limits-1.5 {a row without a name fails} -body {
    write $base/lim/nameless.toml "\[\[spec\]\]\nmin = 3\n"
    rajex::datasheet::limits $base/lim/nameless.toml
} -returnCodes error -match glob -result {*has no name}

# VALUES

test values-2.0 {quoted places keep their commas} -body {
    rajex::datasheet::values $cases/values.csv
} -match glob -result {{range_db tt 34.25* dB} {range_db ss 33.55* dB} * {mc_sigma_pct_1 {ss, sigma of 30 samples} 1.74* %} *}

test values-2.1 {a value that is no number fails} -body {
    write $base/values/bad.csv "row,where,value,unit,netlist\nrange_db,tt,fast,dB,layout\n"
    rajex::datasheet::values $base/values/bad.csv
} -returnCodes error -match glob -result {*line 2: value 'fast' is not a number}

test values-2.2 {a line of four fields fails} -body {
    write $base/values/short.csv "row,where,value,unit,netlist\nrange_db,tt,34,dB\n"
    rajex::datasheet::values $base/values/short.csv
} -returnCodes error -match glob -result {*line 2 is not five fields*}

test values-2.3 {an unclosed quote fails} -body {
    write $base/values/quote.csv "row,where,value,unit,netlist\nrange_db,\"tt,34,dB,layout\n"
    rajex::datasheet::values $base/values/quote.csv
} -returnCodes error -match glob -result {*line 2 is not five fields*}

test values-2.4 {a file without its header fails} -body {
    write $base/values/nohead.csv "range_db,tt,34,dB,layout\n"
    rajex::datasheet::values $base/values/nohead.csv
} -returnCodes error -match glob -result {*does not start with the header*}

test values-2.5 {a missing values file fails} -body {
    rajex::datasheet::values $base/values/missing.csv
} -returnCodes error -match glob -result {*missing.csv is missing}

test values-2.6 {a place's corner is its first word, and a place of no corner gives ""} -body {
    lmap where {tt {ss, sigma of 30 samples} {ff sample 15} {ss temp=-40} {the bounding box of exp_cell}} {
        rajex::datasheet::corner_of $where
    }
} -result {tt ss ff ss {}}

# WORST AND MARGIN

test worst-3.0 {a min row takes its least value, in both orders} -body {
    set row {name r min 30}
    list [rajex::datasheet::worst $row {31 29.5 33}] [rajex::datasheet::worst $row {33 29.5 31}]
} -result {29.5 29.5}

test worst-3.1 {a max row takes its greatest value, in both orders} -body {
    set row {name r max 1}
    list [rajex::datasheet::worst $row {0.4 0.9 0.5}] [rajex::datasheet::worst $row {0.5 0.9 0.4}]
} -result {0.9 0.9}

test worst-3.2 {a row without values fails} -body {
    rajex::datasheet::worst {name r max 1} {}
} -returnCodes error -match glob -result {*row r has no value}

test margin-3.3 {margins just past each limit change sign} -body {
    list \
        [expr {[rajex::datasheet::margin {min 30} 30.01] > 0}] \
        [expr {[rajex::datasheet::margin {min 30} 29.99] < 0}] \
        [expr {[rajex::datasheet::margin {max 1} 0.999] > 0}] \
        [expr {[rajex::datasheet::margin {max 1} 1.001] < 0}]
} -result {1 1 1 1}

test table-3.4 {the spec table takes each corner's worst and the worst of all, hand-checked} -body {
    set rows [list \
        {name range_db min 30 unit dB stretch 0} \
        {name supply_ma max 1 unit mA stretch 0} \
        {name range_db_temperature min 30 unit dB stretch 1} \
        {name area_um2 max 20000 unit um2 stretch 0}]
    set values {
        {range_db tt 34.0 dB} {range_db ss 33.5 dB} {range_db ff 34.6 dB}
        {supply_ma tt 0.46 mA} {supply_ma ss 0.37 mA} {supply_ma ff 0.56 mA}
        {range_db_temperature {tt temp=-40} 15.0 dB} {range_db_temperature {tt temp=125} 18.5 dB}
        {range_db_temperature {ss temp=125} 19.1 dB} {range_db_temperature {ss temp=-40} 13.5 dB}
        {area_um2 {the bounding box of exp_cell} 13159 um2}
    }
    lmap row [rajex::datasheet::spec_table $rows $values] {
        list [dict get $row name] [dict get $row worst] [format %.2f [dict get $row margin]] [dict get $row met] \
            [lmap key {at,tt at,ss at,ff at,} {expr {[dict exists $row $key] ? [dict get $row $key] : "-"}}]
    }
} -result {{range_db 33.5 3.50 1 {34.0 33.5 34.6 -}} {supply_ma 0.56 0.44 1 {0.46 0.37 0.56 -}} {range_db_temperature 13.5 -16.50 0 {15.0 13.5 - -}} {area_um2 13159 6841.00 1 {- - - 13159}}}

test table-3.5 {a row that the sign-off did not judge fails} -body {
    rajex::datasheet::spec_table {{name range_db min 30 unit dB stretch 0}} {{supply_ma tt 0.4 mA}}
} -returnCodes error -match glob -result {*row range_db has no value*}

test table-3.6 {the markdown table gives limits, corners, margins and states} -body {
    set table [rajex::datasheet::spec_table \
        {{name range_db min 30 unit dB stretch 0} {name range_db_40 min 40 unit dB stretch 1} {name area_um2 max 20000 unit um2 stretch 0}} \
        {{range_db tt 34.256 dB} {range_db ss 33.559 dB} {range_db ff 34.607 dB} {range_db_40 tt 34.256 dB} {range_db_40 ss 33.559 dB} {range_db_40 ff 34.607 dB} {area_um2 {the bounding box} 13159.44 um2}}]
    lrange [split [rajex::datasheet::spec_markdown $table] \n] 2 end
} -result {{| range_db | dB | at least 30.00 | 34.26 | 33.56 | 34.61 | 3.56 | met |} {| range_db_40 | dB | at least 40.00 | 34.26 | 33.56 | 34.61 | -6.44 | missed (stretch) |} {| area_um2 | um2 | at most 20,000 | 13,159 (all) |  |  | 6,841 | met |}}

# RUNS

test report-4.0 {a missing report fails and names make signoff} -body {
    rajex::datasheet::report $base/nothing
} -returnCodes error -match glob -result {*report.json is missing; run `make signoff` first}

test report-4.1 {a garbled report fails} -body {
    write $base/garbled/report.json "\{\"verdict\": "
    rajex::datasheet::report $base/garbled
} -returnCodes error -match glob -result {*is not JSON}

test report-4.2 {a report without inputs fails} -body {
    write $base/noinputs/report.json "\{\"verdict\": \"PASS\", \"version\": \"1\"\}"
    rajex::datasheet::report $base/noinputs
} -returnCodes error -match glob -result {*has no inputs}

test report-4.3 {a layout changed since the sign-off run fails} -body {
    write $base/inputs/cell.gds "new"
    rajex::datasheet::same_inputs [dict create inputs [dict create $base/inputs/cell.gds [string repeat 0 64]]] [list $base/inputs/cell.gds]
} -returnCodes error -match glob -result {*has changed since the sign-off run*}

test report-4.4 {a file that the sign-off run did not read fails} -body {
    rajex::datasheet::same_inputs [dict create inputs {}] [list $base/inputs/cell.gds]
} -returnCodes error -match glob -result {*did not read*}

test stamp-4.5 {a stamp is read back as written} -body {
    file mkdir $base/stamp
    rajex::datasheet::stamp_write $base/stamp "signoff sim x"
    set stamp [rajex::datasheet::stamp_read $base/stamp]
    list [dict get $stamp command] [regexp {^\d{4}-\d\d-\d\d \d\d:\d\d UTC$} [dict get $stamp date]]
} -result {{signoff sim x} 1}

test stamp-4.6 {a missing stamp fails, so a run always has a name} -body {
    rajex::datasheet::stamp_read $base/nothing
} -returnCodes error -match glob -result {*stamp.txt is missing*}

test stamp-4.7 {a garbled stamp fails} -body {
    write $base/badstamp/stamp.txt "command signoff sim\n"
    rajex::datasheet::stamp_read $base/badstamp
} -returnCodes error -match glob -result {*not a key and value*}

test figures-4.8 {a bench log without an expected figure fails} -body {
    write $base/sim/spec/outcomp/tt/run.log "vout_lo = 1.0e-01\n"
    rajex::datasheet::figures $base/sim outcomp tt {vout_lo vout_hi}
} -returnCodes error -match glob -result {*has no figure vout_hi}

test figures-4.9 {a missing bench log fails} -body {
    rajex::datasheet::figures $base/sim settle tt
} -returnCodes error -match glob -result {*settle/tt/run.log is missing}

# DC SWEEP

# wrdata's table of a sweep with the output (I0/8) exp(x) (1 + e(x)), where
# e is 0 inside [lo, hi] and 0.2 outside, V(iin) = 0.5 + 0.1 x and the supply
# 0.1 mA + Iout
proc dc_table {path lo hi} {
    set i0 40e-6
    set lines [list "i-sweep iin i0 iout supply vin"]
    for {set k 0} {$k <= 800} {incr k} {
        set x [expr {-4.0 + 0.01 * $k}]
        set error [expr {$x < $lo || $x > $hi ? 0.2 : 0.0}]
        set iout [expr {$i0 / 8.0 * exp($x) * (1 + $error)}]
        lappend lines [join [list [expr {$x * $i0}] [expr {$x * $i0}] $i0 $iout [expr {1e-4 + $iout}] [expr {0.5 + 0.1 * $x}]] " "]
    }
    write $path "[join $lines \n]\n"
}

test dc-5.0 {the in-bound interval, V(iin) and supply over it, against the made table} -body {
    dc_table $base/dc/dc.txt -1.0 2.5
    set sweep [rajex::datasheet::dc_sweep [rajex::ngspice::table $base/dc/dc.txt {iin i0 iout supply vin}]]
    list [near [dict get $sweep x_lo] -1.0 0.011] [near [dict get $sweep x_hi] 2.5 0.011] \
        [expr {[dict get $sweep range_db] > 30.4 && [dict get $sweep range_db] < 31.5}] \
        [near [dict get $sweep vin_least] 0.4 0.0011] [near [dict get $sweep vin_greatest] 0.75 0.0011] \
        [near [dict get $sweep supply_greatest] [expr {1e-4 + 5e-6 * exp(2.5)}] 1e-7]
} -result {1 1 1 1 1 1}

test dc-5.1 {the gain error column is 20 log10 of the output over the ideal} -body {
    set sweep [rajex::datasheet::dc_sweep [rajex::ngspice::table $base/dc/dc.txt {iin i0 iout supply vin}]]
    set first [lindex [dict get $sweep points] 0]
    list [format %.2f [lindex $first 0]] [format %.4f [lindex $first 3]]
} -result {-4.00 1.5836}

test dc-5.2 {a sweep with I0 of zero fails} -body {
    write $base/dc0/dc.txt "i-sweep iin i0 iout supply vin\n0 0 0 1e-6 1e-4 0.5\n1e-6 1e-6 0 1e-6 1e-4 0.5\n"
    rajex::datasheet::dc_sweep [rajex::ngspice::table $base/dc0/dc.txt {iin i0 iout supply vin}]
} -returnCodes error -match glob -result {*I0 is 0*}

# SYMBOL AND TEMPLATE

test pins-6.0 {the committed symbol's pins in order} -body {
    rajex::schematic::symbol_pins $root/xschem/sky130/exp_cell.sym
} -result {{vdd inout} {vddb inout} {vss inout} {iin in} {iout out} {iref out}}

test pins-6.1 {the committed template names the symbol's pins} -body {
    rajex::datasheet::pin_check [read_text $root/doc/datasheet.md.in] \
        [rajex::schematic::symbol_pins $root/xschem/sky130/exp_cell.sym]
} -result {}

test pins-6.2 {a template whose pins differ from the symbol's fails, in both orders} -body {
    set template "| Pin | Direction | Description |\n|---|---|---|\n| iout | out | x |\n| iin | in | y |\n"
    list [catch {rajex::datasheet::pin_check $template {{iin in} {iout out}}} one] \
        [catch {rajex::datasheet::pin_check $template {{iout out} {iin in}}} two] $one
} -match glob -result {1 0 {*are not the symbol's*}}

test pins-6.3 {a pin direction that differs fails} -body {
    rajex::datasheet::pin_check "| Pin | Direction | Description |\n|---|---|---|\n| iin | out | y |\n" {{iin in}}
} -returnCodes error -match glob -result {*are not the symbol's*}

test pins-6.4 {a symbol pin without a direction fails} -body {
    write $base/sym/bad.sym "B 5 -2 -2 2 2 {name=iin sim_pinnumber=1}\n"
    rajex::schematic::symbol_pins $base/sym/bad.sym
} -returnCodes error -match glob -result {*without name, dir or sim_pinnumber*}

test pins-6.5 {a missing symbol fails, and so does one without pins} -body {
    write $base/sym/none.sym "v {xschem version=3.4.7 file_version=1.2\n}\n"
    list [catch {rajex::schematic::symbol_pins $base/sym/missing.sym} one] $one \
        [catch {rajex::schematic::symbol_pins $base/sym/none.sym} two] $two
} -match glob -result {1 {symbol */missing.sym is missing} 1 {symbol */none.sym has no pins}}

test fill-6.5 {places are filled} -body {
    rajex::datasheet::fill "a @ONE@ b @TWO@ @ONE@" {ONE 1 TWO 2}
} -result {a 1 b 2 1}

test fill-6.6 {a place without a value fails} -body {
    rajex::datasheet::fill "a @ONE@ @THREE@" {ONE 1}
} -returnCodes error -match glob -result {*@THREE@ has no value}

test fill-6.7 {a value without a place fails} -body {
    rajex::datasheet::fill "a @ONE@" {ONE 1 TWO 2}
} -returnCodes error -match glob -result {*TWO has no place*}

test fill-6.8 {the committed template's places are the generator's} -body {
    set names [lsort -unique [regexp -all -inline {@[A-Z][A-Z0-9_]*@} [read_text $root/doc/datasheet.md.in]]]
    string map {@ ""} $names
} -result {BANDWIDTH_LIMIT BANDWIDTH_TABLE BENCH_RUN CROSSCHECK_TABLE DC_TABLE IREF_TABLE KIT OUTCOMP_TABLE SETTLE_TABLE SIGNOFF_RUN SLOW_TABLE SPEC_TABLE VIN_TABLE X_ABOVE X_BELOW X_ON}

test digits-6.9 {a figure that is no number fails} -body {
    rajex::datasheet::digits none
} -returnCodes error -match glob -result {*'none' is not a number}

# WHOLE RUN

# A made-up project with every file that the generator reads: a sign-off run
# of two rows, bench runs whose figures and tables follow simple laws, the
# SLOW INTERVALS

test slow-8.8 {runs under the limit within the interval, a bandwidth just under and at the limit, in either order} -body {
    set points {{0.0 1 25} {0.1 1 19.99} {0.2 1 5} {0.3 1 20} {0.4 1 10} {0.5 0 0} {0.6 1 12} {0.7 1 11} {0.8 1 3}}
    list [rajex::datasheet::slow_intervals $points 20 0 0.7] [rajex::datasheet::slow_intervals [lreverse $points] 20 0 0.7] \
        [rajex::datasheet::interval_text [rajex::datasheet::slow_intervals $points 20 0 0.7]] \
        [rajex::datasheet::interval_text [rajex::datasheet::slow_intervals $points 2 0 0.7]]
} -result {{{0.1 0.2} {0.4 0.4} {0.6 0.7}} {{0.1 0.2} {0.4 0.4} {0.6 0.7}} {0.100 to 0.200, 0.400 to 0.400, 0.600 to 0.700} none}

test slow-8.9 {a row missing from the specification fails} -body {
    rajex::datasheet::row_limit {{name range_db min 30}} bandwidth_mhz
} -returnCodes error -result {datasheet: the specification has no row bandwidth_mhz}

# CROSS-CHECKS

test interpolate-8.0 {interpolation between points, at a point, and just outside either end} -body {
    list [rajex::datasheet::interpolate {0 1 2} {10 20 40} 1.5] [rajex::datasheet::interpolate {0 1 2} {10 20 40} 1] \
        [catch {rajex::datasheet::interpolate {0 1 2} {10 20 40} 2.001} message] $message \
        [catch {rajex::datasheet::interpolate {0 1 2} {10 20 40} -0.001}]
} -result {30.0 20 1 {datasheet: x = 2.001 lies outside the points, 0 to 2} 1}

test interpolate-8.1 {points out of order, one point and unequal lists fail} -body {
    list [catch {rajex::datasheet::interpolate {0 2 1} {1 2 3} 1.5} message] $message \
        [catch {rajex::datasheet::interpolate {0} {1} 0} message] $message \
        [catch {rajex::datasheet::interpolate {0 1} {1} 0.5}]
} -result {1 {datasheet: interpolation points are not in ascending order at 1} 1 {datasheet: interpolation needs two or more points, with as many values} 1}

test agree-8.2 {differences just inside and just past each limit, of either sign} -body {
    set result {}
    foreach {figure second kind} {1.029 1 bandwidth 0.971 1 bandwidth 1.031 1 bandwidth 0.969 1 bandwidth
            0.019 0 error_db -0.019 0 error_db 0.021 0 error_db -0.021 0 error_db
            1.0049 1 settled 1.0051 1 settled 0.9949 1 settled} {
        lappend result [catch {rajex::datasheet::agree check tt $figure $second $kind}]
    }
    set result
} -result {0 0 1 1 0 0 1 1 0 1 1}

test agree-8.3 {a second figure of zero fails} -body {
    rajex::datasheet::agree check tt 1 0 bandwidth
} -returnCodes error -result {datasheet: check at tt: the second figure is zero}

proc sweep_of {xs outputs errors} {
    dict create points [lmap x $xs out $outputs error $errors {list $x $out 0 $error 0 0}]
}

test check-8.4 {the output error's row is the input of the largest difference, in both orders} -body {
    set sweep [sweep_of {0 1 2 3} {1 2 3 4} {0 0.1 0.2 0.3}]
    set columns [dict create vout {0.8 0.9 1.0} err_db_1 {0 0.005 0} err_db_2 {0 0.1 0} err_db_3 {0 0.212 0} err_db_4 {0 0.3 0} err_db_5 {0 0.255 0}]
    set found [dict create x_1 0 x_2 1 x_3 2 x_4 3 x_5 2.5]
    set first [rajex::datasheet::error_check tt $found $columns $sweep 1.8]
    dict set columns err_db_1 {0 0.015 0}
    dict set columns err_db_3 {0 0.2 0}
    set second [rajex::datasheet::error_check tt $found $columns $sweep 1.8]
    list [lindex $first 0] [lrange $first 2 4] [lindex $second 0] [lrange $second 2 4]
} -result {{outcomp error (dB) at VDD/2, input 3 of the five, against dc} {0.212 0.2 {0.0120 dB}} {outcomp error (dB) at VDD/2, input 1 of the five, against dc} {0.015 0 {0.0150 dB}}}

test check-8.5 {outcomp without a point at VDD/2 or without an input's x fails} -body {
    set sweep [sweep_of {0 1} {1 2} {0 0}]
    set columns [dict create vout {0.8 1.0} err_db_1 {0 0}]
    list [catch {rajex::datasheet::error_check ss {} $columns $sweep 1.8} message] $message \
        [catch {rajex::datasheet::error_check ss {x_1 0} [dict set columns vout {0.8 0.9}] $sweep 1.8} message] $message
} -result {1 {datasheet: outcomp at ss has no point at V(iout) = 0.9 V} 1 {datasheet: outcomp at ss has no figure x_2}}

test check-8.10 {the output error is read at half the kit's supply} -body {
    set sweep [sweep_of {0 1} {1 2} {0 0.1}]
    set columns [dict create vout {0.5 0.6 0.9} err_db_1 {9 0.05 9}]
    set columns [dict merge $columns {err_db_2 {0 0.05 0} err_db_3 {0 0.05 0} err_db_4 {0 0.05 0} err_db_5 {0 0.05 0}}]
    lrange [rajex::datasheet::error_check ss {x_1 0.5 x_2 0.5 x_3 0.5 x_4 0.5 x_5 0.5} $columns $sweep 1.2] 2 4
} -match glob -result {0.05 0.05* {0.0000 dB}}

test check-8.6 {the settled output's row is the hold of the largest difference, in both orders, read at the hold's end} -body {
    set sweep [sweep_of {0 1 2} {1e-6 2e-6 4e-6} {0 0 0}]
    set found [dict create x_below 0.5 x_above 1.5 x_on 2]
    set ends {6e-7 x_above 1.1e-6 x_below 2.1e-6 x_on}
    set columns [dict create time {0 6e-7 7e-7 1.1e-6 1.2e-6 2.1e-6 2.2e-6} iout {0 3.003e-6 9 1.5e-6 9 4.001e-6 9}]
    set first [rajex::datasheet::settled_check tt $found $columns $sweep $ends]
    dict set columns iout {0 3.001e-6 9 1.5045e-6 9 4.001e-6 9}
    set second [rajex::datasheet::settled_check tt $found $columns $sweep $ends]
    list [lindex $first 0] [lindex $first 4] [lindex $second 0] [lindex $second 4]
} -result {{settle output (uA) at the end of the hold at x_above, against dc} 0.10% {settle output (uA) at the end of the hold at x_below, against dc} 0.30%}

test check-8.7 {ac_sweep's bandwidth is interpolated at the input and held to ac_inputs; a missing bandwidth fails} -body {
    set row [rajex::datasheet::bandwidth_check tt {bandwidth_mhz_3 51} {{1.0 40} {0.0 60} {2.0 16}} 0.5]
    list [lrange $row 2 4] [catch {rajex::datasheet::bandwidth_check ff {floor_db_3 -1} {{0 1} {1 2}} 0.5} message] $message \
        [catch {rajex::datasheet::bandwidth_check ff {bandwidth_mhz_3 60} {{0 60} {1 40}} 0.5}]
} -result {{50.0 51 -1.96%} 1 {datasheet: ac_inputs at ff has no bandwidth at input 3} 1}

# committed symbol, template and plot scripts, and the xschemrc of the build
proc project {folder} {
    global root
    file delete -force $folder
    foreach path {xschem/sky130/exp_cell.sym doc/datasheet.md.in build/sky130/xschem/xschemrc} {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    file mkdir $folder/doc/plots
    foreach path [glob $root/doc/plots/datasheet_*.gp] {
        file copy $path $folder/doc/plots
    }
    write $folder/signoff/exp_sky130.toml "\[\[spec\]\]\nname = \"range_db\"\nmin = 30\nunit = \"dB\"\n\n\[\[spec\]\]\nname = \"range_db_iref\"\nmin = 30\nunit = \"dB\"\n\n\[\[spec\]\]\nname = \"bandwidth_mhz\"\nmin = 20\nunit = \"MHz\"\n"
    write $folder/build/sky130/layout/exp_cell.gds "layout"
    write $folder/build/sky130/benches/dc.sp "dc"
    write $folder/build/sky130/benches/ac.sp "ac"
    set inputs {}
    foreach path {build/sky130/layout/exp_cell.gds build/sky130/benches/dc.sp build/sky130/benches/ac.sp} {
        lappend inputs "\"$path\": \"[sha2::sha256 -hex -filename $folder/$path]\""
    }
    write $folder/build/signoff/exp_sky130/report.json "\{\"version\": \"1.6c\", \"verdict\": \"PASS\", \"inputs\": \{[join $inputs ,]\}\}"
    write $folder/build/signoff/exp_sky130/spec/values.csv "row,where,value,unit,netlist\nrange_db,tt,34.2,dB,layout\nrange_db,ss,33.5,dB,layout\nrange_db,ff,34.6,dB,layout\nrange_db_iref,tt viref=0.6,33.9,dB,layout\nrange_db_iref,tt viref=0.9,33.5,dB,layout\nbandwidth_mhz,tt,57.4,MHz,layout\nbandwidth_mhz,ss,46.7,MHz,layout\nbandwidth_mhz,ff,68.5,MHz,layout\n"

    set sim $folder/sim
    write $sim/stamp.txt "command = signoff sim made up\ndate = 2026-12-24 10:00 UTC\ncommit = 0123456789ab\ntree = clean\n"
    foreach corner {tt ss ff} {
        dc_table $sim/spec/dc/$corner/dc.txt -1.0 2.5
        write $sim/spec/dc/$corner/run.log "range_db = 3.04e+01\n"
        write $sim/spec/ac/$corner/run.log "bandwidth_mhz = 5.0e+01\nx_mid = 8.0e-01\n"
        write $sim/spec/ac_inputs/$corner/run.log "floor_db_1 = -1.0e+00\nbandwidth_mhz_2 = 6.0e+01\nbandwidth_mhz_3 = 5.0e+01\nbandwidth_mhz_4 = 2.0e+01\nbandwidth_mhz_5 = 1.9e+01\n"
        write $sim/spec/ac_sweep/$corner/run.log "bandwidth_least_mhz = 1.5e+01\nx_least = 2.1e+00\nx_lo = -1.0e+00\nx_hi = 2.5e+00\n"
        set lines [list "x found bandwidth_mhz floor_db peaking_db"]
        foreach x {-1.0 0.0 1.0 2.0} found {0 1 1 1} bandwidth {0 60 40 16} {
            lappend lines "$x $found $bandwidth -5 0"
        }
        write $sim/spec/ac_sweep/$corner/ac_sweep.txt "[join $lines \n]\n"
        write $sim/spec/outcomp/$corner/run.log "vout_lo = 0.0e+00\nvout_hi = 1.5e+00\nat_lo = 1.0e+00\nat_hi = 0.0e+00\nx_1 = -9.0e-01\nx_2 = -4.0e-01\nx_3 = 5.0e-01\nx_4 = 1.2e+00\nx_5 = 2.0e+00\n"
        set lines [list "vout err_db_1 err_db_2 err_db_3 err_db_4 err_db_5"]
        foreach vout {0.0 0.5 0.9 1.0 1.5 1.8} {
            if {$vout == 0.9} {
                lappend lines "$vout 0.0 0.0 0.0 0.01 0.0"
            } else {
                lappend lines "$vout 0.1 0.1 0.1 0.1 [expr {$vout > 1.5 ? 1.0 : 0.1}]"
            }
        }
        write $sim/spec/outcomp/$corner/outcomp.txt "[join $lines \n]\n"
        write $sim/spec/settle/$corner/run.log "settle_up_ns = 7.7e+01\nsettle_down_ns = 5.0e+01\nsettle_on_up_ns = 3.4e+01\nsettle_on_down_ns = 3.0e+01\nx_below = 6.3e-01\nx_above = 1.23e+00\nx_on = 1.83e+00\n"
        set lines [list "time iin iout"]
        foreach time {0 1e-7 1.01e-7 6e-7 1.1e-6 1.6e-6 2.1e-6 2.6e-6} x {0.63 0.63 0.9 1.23 0.63 1.23 1.83 1.23} {
            lappend lines "$time [expr {40e-6 * $x}] [expr {5e-6 * exp($x)}]"
        }
        write $sim/spec/settle/$corner/settle.txt "[join $lines \n]\n"
    }
    return $folder
}

proc in_project {folder script} {
    global root
    cd $folder
    set status [catch {uplevel 1 $script} result options]
    cd $root
    return -options $options $result
}

test run-7.0 {a whole run writes the datasheet and its plots from the named runs} -body {
    set folder [project $base/project]
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
    set text [read_text $folder/out/datasheet.md]
    list \
        [regexp {\| range_db \| dB \| at least 30.00 \| 34.20 \| 33.50 \| 34.60 \| 3.50 \| met \|} $text] \
        [regexp {\| range_db_iref \| dB \| at least 30.00 \| 33.50 \|  \|  \| 3.50 \| met \|} $text] \
        [regexp {`signoff run signoff/exp_sky130.toml` \(signoff 1.6c\), report written \S+ \S+ UTC, verdict PASS} $text] \
        [regexp {`signoff sim made up`, 2026-12-24 10:00 UTC, commit 0123456789ab \(tree clean\)} $text] \
        [regexp {\| tt \| 0.000 \(end of the sweep\) \| 1.500 \|} $text] \
        [regexp {\| ss \| 77.0 \| 50.0 \| 34.0 \| 30.0 \|} $text] \
        [regexp {\| ff \| none \(floor -1.00 dB\) \| 60.0 \| 50.0 \| 20.0 \| 19.0 \| 50.0 at x = 0.800 \| 15.0 at x = 2.100 \|} $text] \
        [regexp {from x = 0.63 to 1.23 and back, .* from x = 1.23 to 1.83 and back} $text] \
        [regexp {\| tt \| 2.000 to 2.000 \|} $text] [regexp {under the 20 MHz that the specification} $text] \
        [regexp {\| tt \| 0.400 \| 0.750 \|} $text] \
        [regexp {\| tt viref=0.9 \| 33.50 \|} $text] \
        [regexp {@[A-Z_]+@} $text] \
        [llength [glob $folder/out/*.png]] [file exists $folder/out/exp_cell_symbol.svg]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 0 5 1}

test run-7.1 {a bench run without its log fails and writes no datasheet} -body {
    set folder [project $base/project1]
    file delete $folder/sim/spec/settle/ss/run.log
    list [catch {in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}} message] \
        [file exists $folder/out/datasheet.md] $message
} -match glob -result {1 0 {*settle/ss/run.log is missing}}

test run-7.2 {a bench run without its stamp fails} -body {
    set folder [project $base/project2]
    file delete $folder/sim/stamp.txt
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
} -returnCodes error -match glob -result {*stamp.txt is missing, so the run has no name}

test run-7.3 {a layout drawn again after the sign-off run fails} -body {
    set folder [project $base/project3]
    write $folder/build/sky130/layout/exp_cell.gds "another layout"
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
} -returnCodes error -match glob -result {*exp_cell.gds has changed since the sign-off run*}

test run-7.6 {settle runs that stepped between other levels at another corner fail} -body {
    set folder [project $base/project5]
    write $folder/sim/spec/settle/ff/run.log "settle_up_ns = 7.7e+01\nsettle_down_ns = 5.0e+01\nsettle_on_up_ns = 3.4e+01\nsettle_on_down_ns = 3.0e+01\nx_below = 6.4e-01\nx_above = 1.23e+00\nx_on = 1.83e+00\n"
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
} -returnCodes error -result {datasheet: settle at ff stepped between x = 0.64, 1.23, 1.83, not 0.63, 1.23, 1.83 as at tt}

test run-7.7 {an outcomp run without its ends' flags fails} -body {
    set folder [project $base/project6]
    write $folder/sim/spec/outcomp/ss/run.log "vout_lo = 0.0e+00\nvout_hi = 1.5e+00\n"
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
} -returnCodes error -match glob -result {*outcomp/ss/run.log has no figure at_lo}

test run-7.8 {the cross-checks are written, one row of each kind a corner} -body {
    set folder [project $base/project7]
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
    set text [read_text $folder/out/datasheet.md]
    list [regexp {\| ac_sweep bandwidth \(MHz\) at input 3, against ac_inputs \| ss \| 50.0000 \| 50.0000 \| 0.00% \|} $text] \
        [regexp {\| outcomp error \(dB\) at VDD/2, input 4 of the five, against dc \| ff \| 0.0100 \| 0.0000 \| 0.0100 dB \|} $text] \
        [regexp {\| settle output \(uA\) at the end of the hold at x_above, against dc \| tt \|} $text] \
        [regexp -all -line {^\| (ac_sweep|outcomp|settle) .* \| (tt|ss|ff) \|} $text]
} -result {1 1 1 9}

test run-7.9 {an outcomp error 0.021 dB from the dc sweep's fails the run} -body {
    set folder [project $base/project8]
    set path $folder/sim/spec/outcomp/ss/outcomp.txt
    write $path [string map {"0.9 0.0 0.0 0.0 0.01 0.0" "0.9 0.0 0.021 0.0 0.01 0.0"} [read_text $path]]
    list [catch {in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}} message] $message \
        [file exists $folder/out/datasheet.md]
} -result {1 {datasheet: outcomp error (dB) at VDD/2, input 2 of the five, against dc at ss differs by 0.0210 dB, past its limit of 0.02 dB} 0}

test run-7.4 {a wrong kit name fails} -body {
    rajex::datasheet::run {-kit nokit}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test run-7.5 {a failing gnuplot script fails the run} -body {
    set folder [project $base/project4]
    write $folder/doc/plots/datasheet_supply.gp "plot nothing_here using 1:2\n"
    in_project $folder {rajex::datasheet::run {-kit sky130 -sim sim -o out}}
} -returnCodes error -match glob -result {*gnuplot doc/plots/datasheet_supply.gp failed*}

cleanupTests
file delete -force $base
