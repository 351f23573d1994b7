package provide rajex::datasheet 0.1

package require json
package require sha256
package require rajex::options
package require rajex::kit
package require rajex::ngspice
package require rajex::measure
package require rajex::schematic
package require rajex::bench

namespace eval rajex::datasheet {
    namespace export run

    variable corners {tt ss ff}
    variable benches {dc ac ac_inputs ac_sweep outcomp settle}
    variable bound_db 0.5
    variable mc_count 5

    # Largest differences of the cross-checks: relative for the bandwidth and
    # the settled output, in dB for the output error
    variable agreement {bandwidth 0.03 error_db 0.02 settled 0.005}
    variable bandwidth_input 3 ;# the mc input where ac_sweep meets ac_inputs
}

# LIMITS

# Rows of the [[spec]] tables of a configuration and the files it includes,
# in the order written. Only the keys that the datasheet needs are read.
proc rajex::datasheet::limits {path} {
    if {![file readable $path]} {
        error "datasheet: limits file $path is missing"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set rows {}
    set row {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $text -> include]} {
            lappend rows {*}[limits $include]
            continue
        }
        if {[string match {\[*} $text]} {
            if {$row ne ""} {
                lappend rows [spec_row $path $row]
            }
            set row [expr {$text eq {[[spec]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$row eq "" || $text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $text -> key value]} {
            error "datasheet: $path line $number is not a key and value: $text"
        }
        set value [string trim [regsub {\s+#[^"]*$} $value ""]]
        switch -- $key {
            name - unit - about {
                if {![regexp {^"(.*)"$} $value -> value]} {
                    error "datasheet: $path line $number: $key is not a string"
                }
                dict set row $key $value
            }
            min - max {
                if {![string is double -strict $value]} {
                    error "datasheet: $path line $number: $key is not a number"
                }
                dict set row $key $value
            }
            stretch {
                if {$value ni {true false}} {
                    error "datasheet: $path line $number: stretch is not true or false"
                }
                dict set row stretch [expr {$value eq "true"}]
            }
        }
    }
    if {$row ne ""} {
        lappend rows [spec_row $path $row]
    }
    return $rows
}

proc rajex::datasheet::spec_row {path row} {
    set line [dict get $row line]
    if {![dict exists $row name]} {
        error "datasheet: $path: the spec row at line $line has no name"
    }
    if {[dict exists $row min] == [dict exists $row max]} {
        error "datasheet: $path: row [dict get $row name] needs exactly one of min and max"
    }
    foreach {key default} {unit "" about "" stretch 0} {
        if {![dict exists $row $key]} {
            dict set row $key $default
        }
    }
    return $row
}

# VALUES

# One line of values.csv: fields split at commas outside quotes
proc rajex::datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
}

# The sign-off's figures, a list of {row where value unit}
proc rajex::datasheet::values {path} {
    if {![file readable $path]} {
        error "datasheet: $path is missing"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header row,where,value,unit,netlist"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "datasheet: $path line $number is not five fields: $line"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "datasheet: $path line $number: value '$value' is not a number"
        }
        lappend result [list $row $where $value $unit]
    }
    return $result
}

# The corner that a value's place names, or "" for a figure of no corner
proc rajex::datasheet::corner_of {where} {
    variable corners
    set word [lindex [split $where " ,"] 0]
    expr {$word in $corners ? $word : ""}
}

# Least value of a min row, greatest of a max row
proc rajex::datasheet::worst {row numbers} {
    if {[llength $numbers] == 0} {
        error "datasheet: row [dict get $row name] has no value"
    }
    set sorted [lsort -real $numbers]
    expr {[dict exists $row min] ? [lindex $sorted 0] : [lindex $sorted end]}
}

# Margin to the limit, positive when met
proc rajex::datasheet::margin {row value} {
    if {[dict exists $row min]} {
        return [expr {$value - [dict get $row min]}]
    }
    expr {[dict get $row max] - $value}
}

# Each row with its worst value at every corner, its worst over all, margin
# and state
proc rajex::datasheet::spec_table {rows values} {
    variable corners
    set table {}
    foreach row $rows {
        set name [dict get $row name]
        set found [dict create]
        foreach value $values {
            lassign $value figure where number
            if {$figure eq $name} {
                dict lappend found [corner_of $where] $number
            }
        }
        if {[dict size $found] == 0} {
            error "datasheet: row $name has no value in the sign-off's values"
        }
        set all {}
        dict for {corner numbers} $found {
            dict set row at,$corner [worst $row $numbers]
            lappend all {*}$numbers
        }
        set least [worst $row $all]
        dict set row worst $least
        dict set row margin [margin $row $least]
        dict set row met [expr {[dict get $row margin] >= 0}]
        lappend table $row
    }
    return $table
}

# RUNS

# The sign-off run's report: verdict, version, the date it was written and
# the hashes of its inputs
proc rajex::datasheet::report {folder} {
    set path [file join $folder report.json]
    if {![file readable $path]} {
        error "datasheet: $path is missing; run `make signoff` first"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {json::json2dict $text} report]} {
        error "datasheet: $path is not JSON"
    }
    foreach key {verdict version inputs} {
        if {![dict exists $report $key]} {
            error "datasheet: $path has no $key"
        }
    }
    dict set report date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return $report
}

proc rajex::datasheet::file_hash {path} {
    if {![file readable $path]} {
        error "datasheet: $path is missing"
    }
    sha2::sha256 -hex -filename $path
}

# The sign-off run must have judged the layout and benches that the datasheet's
# own runs use
proc rajex::datasheet::same_inputs {report paths} {
    set inputs [dict get $report inputs]
    foreach path $paths {
        if {![dict exists $inputs $path]} {
            error "datasheet: the sign-off run did not read $path"
        }
        if {[dict get $inputs $path] ne [file_hash $path]} {
            error "datasheet: $path has changed since the sign-off run; run `make signoff` again"
        }
    }
}

# The stamp that names a run of the benches
proc rajex::datasheet::stamp_write {folder command} {
    set commit unknown
    set tree unknown
    catch {set commit [string trim [exec git rev-parse --short=12 HEAD]]}
    catch {set tree [expr {[string trim [exec git status --porcelain --untracked-files=no]] eq "" ? "clean" : "changed"}]}
    set out [open [file join $folder stamp.txt] w]
    puts $out "command = $command"
    puts $out "date = [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    puts $out "commit = $commit"
    puts $out "tree = $tree"
    close $out
}

proc rajex::datasheet::stamp_read {folder} {
    set path [file join $folder stamp.txt]
    if {![file readable $path]} {
        error "datasheet: $path is missing, so the run has no name"
    }
    set in [open $path]
    set stamp [dict create]
    foreach line [split [string trim [read $in]] \n] {
        if {![regexp {^(\w+) = (.+)$} $line -> key value]} {
            close $in
            error "datasheet: $path holds a line that is not a key and value: $line"
        }
        dict set stamp $key $value
    }
    close $in
    foreach key {command date commit tree} {
        if {![dict exists $stamp $key]} {
            error "datasheet: $path has no $key"
        }
    }
    return $stamp
}

# Figures that a bench printed at a corner
proc rajex::datasheet::figures {folder bench corner {expect {}}} {
    set path [file join $folder spec $bench $corner run.log]
    if {![file readable $path]} {
        error "datasheet: $path is missing"
    }
    set in [open $path]
    set figures [rajex::ngspice::parse [read $in]]
    close $in
    foreach name $expect {
        if {![dict exists $figures $name]} {
            error "datasheet: $path has no figure $name"
        }
    }
    return $figures
}

proc rajex::datasheet::table {folder bench corner file expect} {
    rajex::ngspice::table [file join $folder spec $bench $corner $file] $expect
}

# DC SWEEP

# x, output, ideal output, error, supply and V(iin) of a dc sweep, with its
# in-bound interval and the input compliance over it
proc rajex::datasheet::dc_sweep {columns} {
    variable bound_db
    set i0s [dict get $columns i0]
    set i0 [lindex $i0s 0]
    if {$i0 <= 0} {
        error "datasheet: dc sweep: I0 is $i0, not positive"
    }
    set x [lmap value [dict get $columns iin] {expr {$value / $i0}}]
    set iout [dict get $columns iout]
    set range [rajex::measure::range $x $iout [expr {$i0 / 8.0}] $bound_db]
    set x_lo [dict get $range x_lo]
    set x_hi [dict get $range x_hi]

    set points {}
    set vin_least {}
    set vin_greatest {}
    set supply_greatest {}
    foreach xv $x out $iout supply [dict get $columns supply] vin [dict get $columns vin] {
        set ideal [expr {$i0 / 8.0 * exp($xv)}]
        set error_db [expr {$out > 0 ? 20.0 * log10($out / $ideal) : "NaN"}]
        lappend points [list $xv $out $ideal $error_db $supply $vin]
        if {$xv >= $x_lo && $xv <= $x_hi} {
            if {$vin_least eq "" || $vin < $vin_least} {
                set vin_least $vin
            }
            if {$vin_greatest eq "" || $vin > $vin_greatest} {
                set vin_greatest $vin
            }
            if {$supply_greatest eq "" || $supply > $supply_greatest} {
                set supply_greatest $supply
            }
        }
    }
    if {$vin_least eq ""} {
        error "datasheet: dc sweep: no point lies in the in-bound interval"
    }
    dict create i0 $i0 range_db [dict get $range range_db] x_lo $x_lo x_hi $x_hi \
        vin_least $vin_least vin_greatest $vin_greatest supply_greatest $supply_greatest \
        points $points
}

# PLOTS

proc rajex::datasheet::write_points {path head points} {
    set out [open $path w]
    puts $out "# $head"
    foreach point $points {
        puts $out [join $point " "]
    }
    close $out
}

proc rajex::datasheet::gnuplot {script settings} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not on PATH"
    }
    set assignments [join [lmap {key value} $settings {string cat $key "='" $value "'"}] "; "]
    if {[catch {exec gnuplot -e $assignments $script 2>@1} message]} {
        error "datasheet: gnuplot $script failed: [lindex [split $message \n] 0]"
    }
}

# The symbol as xschem draws it, with the kit's xschemrc from the build
proc rajex::datasheet::symbol_svg {kit symbol svg work} {
    set rc [file join build $kit xschem xschemrc]
    foreach path [list $symbol $rc] {
        if {![file readable $path]} {
            error "datasheet: $path is missing; run draw first"
        }
    }
    file mkdir $work
    file copy -force $symbol $rc $work
    set here [pwd]
    cd $work
    set status [catch {exec xschem -x -q --rcfile ./xschemrc --tcl {set dark_colorscheme 0} \
        --svg --plotfile [file join $here $svg] [file tail $symbol] 2>@1} message]
    cd $here
    if {$status || ![file exists $svg]} {
        error "datasheet: xschem did not draw the symbol: [lindex [split $message \n] 0]"
    }
}

# TEMPLATE

# The template's pin table must name the symbol's pins, in its order and
# with its directions
proc rajex::datasheet::pin_check {template pins} {
    set rows {}
    set inside 0
    foreach line [split $template \n] {
        if {[string match "| Pin | Direction |*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [string match "|---*" $line]} {
            continue
        }
        if {$inside && [regexp {^\|\s*(\S+)\s*\|\s*(\S+)\s*\|} $line -> name dir]} {
            lappend rows [list $name $dir]
            continue
        }
        set inside 0
    }
    if {[llength $rows] == 0} {
        error "datasheet: the template has no pin table"
    }
    if {$rows ne $pins} {
        error "datasheet: the template's pins ([join [lmap row $rows {join $row :}]]) are not the symbol's ([join [lmap pin $pins {join $pin :}]])"
    }
}

# Fills @NAME@ places; a place without a value, or a value without a place,
# fails
proc rajex::datasheet::fill {template values} {
    set used [dict create]
    set result ""
    set rest $template
    while {[regexp -indices {@([A-Z][A-Z0-9_]*)@} $rest whole key]} {
        set name [string range $rest {*}$key]
        if {![dict exists $values $name]} {
            error "datasheet: the template's place @$name@ has no value"
        }
        append result [string range $rest 0 [expr {[lindex $whole 0] - 1}]] [dict get $values $name]
        dict set used $name 1
        set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
    }
    append result $rest
    foreach name [dict keys $values] {
        if {![dict exists $used $name]} {
            error "datasheet: the value $name has no place in the template"
        }
    }
    return $result
}

# FORMATS

proc rajex::datasheet::digits {value {places 2}} {
    if {![string is double -strict $value]} {
        error "datasheet: '$value' is not a number"
    }
    set text [format "%.${places}f" $value]
    if {abs($value) >= 1000 && $places == 0} {
        set text [regsub {(\d)(\d{3})$} $text {\1,\2}]
    }
    return $text
}

proc rajex::datasheet::places {unit} {
    set places {dB 2 MHz 2 mA 3 % 2 um2 0}
    expr {[dict exists $places $unit] ? [dict get $places $unit] : 3}
}

proc rajex::datasheet::limit_text {row} {
    set places [places [dict get $row unit]]
    if {[dict exists $row min]} {
        return "at least [digits [dict get $row min] $places]"
    }
    return "at most [digits [dict get $row max] $places]"
}

proc rajex::datasheet::spec_markdown {table} {
    variable corners
    set lines [list \
        "| Row | Unit | Limit | [join $corners { | }] | Margin | State |" \
        "|---[string repeat {|---} [expr {[llength $corners] + 4}]]|"]
    foreach row $table {
        set places [places [dict get $row unit]]
        set cells [list [dict get $row name] [dict get $row unit] [limit_text $row]]
        set cornerless [dict exists $row at,]
        foreach corner $corners {
            if {[dict exists $row at,$corner]} {
                lappend cells [digits [dict get $row at,$corner] $places]
            } elseif {$cornerless && $corner eq [lindex $corners 0]} {
                lappend cells "[digits [dict get $row at,] $places] (all)"
            } else {
                lappend cells ""
            }
        }
        lappend cells [digits [dict get $row margin] $places]
        set state [expr {[dict get $row met] ? "met" : "missed"}]
        if {[dict get $row stretch]} {
            append state " (stretch)"
        }
        lappend cells $state
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

# CROSS-CHECKS
# Each kind of figure of the datasheet's own benches is held, at each
# corner, against another bench's simulation of the same cell

# Linear interpolation of ys at x over ascending xs
proc rajex::datasheet::interpolate {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "datasheet: interpolation needs two or more points, with as many values"
    }
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right < $left} {
            error "datasheet: interpolation points are not in ascending order at $right"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "datasheet: x = $x lies outside the points, [lindex $xs 0] to [lindex $xs end]"
    }
    set k [lsearch -sorted -real -bisect $xs $x]
    if {[lindex $xs $k] == $x} {
        return [lindex $ys $k]
    }
    set left [lindex $xs $k]
    set low [lindex $ys $k]
    set right [lindex $xs [expr {$k + 1}]]
    expr {$low + ([lindex $ys [expr {$k + 1}]] - $low) * ($x - $left) / ($right - $left)}
}

# One row of the cross-check table; a difference past its limit fails
proc rajex::datasheet::agree {check corner figure second kind} {
    variable agreement
    if {$kind eq "error_db"} {
        set difference [expr {$figure - $second}]
        set shown "[digits $difference 4] dB"
    } else {
        if {$second == 0} {
            error "datasheet: $check at $corner: the second figure is zero"
        }
        set difference [expr {$figure / $second - 1}]
        set shown "[digits [expr {100 * $difference}]]%"
    }
    set limit [dict get $agreement $kind]
    if {abs($difference) > $limit} {
        error "datasheet: $check at $corner differs by $shown, past its limit of [expr {$kind eq "error_db" ? "$limit dB" : "[expr {100 * $limit}]%"}]"
    }
    list $check $corner $figure $second $shown
}

# ac_sweep's bandwidth, interpolated at one mc input, against ac_inputs' run
# at that input
proc rajex::datasheet::bandwidth_check {corner inputs sweep_points input_x} {
    variable bandwidth_input
    set k $bandwidth_input
    if {![dict exists $inputs bandwidth_mhz_$k]} {
        error "datasheet: ac_inputs at $corner has no bandwidth at input $k"
    }
    set points [lsort -real -index 0 $sweep_points]
    set figure [interpolate [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}] $input_x]
    agree "ac_sweep bandwidth (MHz) at input $k, against ac_inputs" $corner $figure [dict get $inputs bandwidth_mhz_$k] bandwidth
}

# outcomp's error at VDD/2, at each input, against the dc sweep's error at
# that input; the row of the largest difference
proc rajex::datasheet::error_check {corner found columns sweep vdd} {
    variable mc_count
    set middle -1
    set index 0
    foreach vout [dict get $columns vout] {
        if {abs($vout - $vdd / 2) < 1e-6} {
            set middle $index
        }
        incr index
    }
    if {$middle < 0} {
        error "datasheet: outcomp at $corner has no point at V(iout) = [expr {$vdd / 2}] V"
    }
    set points [dict get $sweep points]
    set xs [lmap point $points {lindex $point 0}]
    set errors [lmap point $points {lindex $point 3}]
    set worst ""
    for {set k 1} {$k <= $mc_count} {incr k} {
        if {![dict exists $found x_$k]} {
            error "datasheet: outcomp at $corner has no figure x_$k"
        }
        set figure [lindex [dict get $columns err_db_$k] $middle]
        set second [interpolate $xs $errors [dict get $found x_$k]]
        if {$worst eq "" || abs($figure - $second) > abs([lindex $worst 0] - [lindex $worst 1])} {
            set worst [list $figure $second $k]
        }
    }
    lassign $worst figure second k
    agree "outcomp error (dB) at VDD/2, input $k of the five, against dc" $corner $figure $second error_db
}

# settle's output at the end of a hold against the dc sweep's output at
# that input; the row of the largest difference
proc rajex::datasheet::settled_check {corner found columns sweep ends} {
    set points [dict get $sweep points]
    set xs [lmap point $points {lindex $point 0}]
    set outputs [lmap point $points {lindex $point 1}]
    set times [dict get $columns time]
    set worst ""
    foreach {end name} $ends {
        # A hold's end and the table's time can differ in the last digit
        set index [lsearch -sorted -real -bisect $times [expr {$end * (1 + 1e-9)}]]
        if {$index < 0} {
            error "datasheet: settle at $corner has no point before [expr {$end * 1e9}] ns"
        }
        set figure [lindex [dict get $columns iout] $index]
        set second [interpolate $xs $outputs [dict get $found $name]]
        set difference [expr {abs($figure / $second - 1)}]
        if {$worst eq "" || $difference > [lindex $worst 2]} {
            set worst [list $figure $second $difference $name]
        }
    }
    lassign $worst figure second difference name
    agree "settle output (uA) at the end of the hold at $name, against dc" $corner [expr {$figure * 1e6}] [expr {$second * 1e6}] settled
}

proc rajex::datasheet::crosscheck_section {sim vdd} {
    variable corners
    set ends {}
    foreach step [rajex::bench::settle_steps] {
        lassign $step start level
        lappend ends [expr {$start + $rajex::bench::settle_hold}] $level
    }
    set rows {}
    foreach corner $corners {
        set sweep [dc_sweep [table $sim dc $corner dc.txt {iin i0 iout supply vin}]]
        set found [figures $sim outcomp $corner [lmap k [lrange [outcomp_columns] 1 end] {string map {err_db_ x_} $k}]]
        lappend rows [bandwidth_check $corner [figures $sim ac_inputs $corner] [bandwidth_points [sweep_points $sim $corner]] \
            [dict get $found x_$rajex::datasheet::bandwidth_input]]
        lappend rows [error_check $corner $found [table $sim outcomp $corner outcomp.txt [outcomp_columns]] $sweep $vdd]
        lappend rows [settled_check $corner [figures $sim settle $corner {x_below x_above x_on}] \
            [table $sim settle $corner settle.txt {time iout}] $sweep $ends]
    }
    dict create CROSSCHECK_TABLE [crosscheck_markdown $rows]
}

proc rajex::datasheet::crosscheck_markdown {rows} {
    set lines [list "| Check | Corner | Datasheet bench | Second bench | Difference |" "|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row check corner figure second shown
        lappend lines "| $check | $corner | [digits $figure 4] | [digits $second 4] | $shown |"
    }
    join $lines \n
}

# RUN

proc rajex::datasheet::run {argv} {
    variable corners
    variable benches

    set usage "datasheet -kit K \[-signoff DIR\] \[-sim DIR\] \[-jobs J\] \[-o FOLDER\]"
    set options [rajex::options::parse datasheet $argv \
        [dict create kit "" signoff auto sim auto jobs [rajex::options::cores] o doc] $usage]
    set kit [dict get $options kit]
    set kit_table [rajex::kit::get $kit]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "datasheet: -jobs must be a whole number of at least 1, not '$jobs'"
    }
    set config signoff/exp_$kit.toml
    set signoff [dict get $options signoff]
    if {$signoff eq "auto"} {
        set signoff build/signoff/exp_$kit
    }
    set out [dict get $options o]
    set work build/datasheet_$kit
    file mkdir $work $out

    # SIGN-OFF RUN
    set report [report $signoff]
    set layout build/$kit/layout/exp_cell.gds
    same_inputs $report [list $layout build/$kit/benches/dc.sp build/$kit/benches/ac.sp]
    set signed [values [file join $signoff spec values.csv]]
    set table [spec_table [limits $config] $signed]

    # BENCH RUNS
    set sim [dict get $options sim]
    if {$sim eq "auto"} {
        set sim build/signoff/datasheet_$kit
        file delete -force $sim
        set command [list signoff sim $config {*}$benches --corner [join $corners ,] -j $jobs --out $sim]
        puts "datasheet: [join $command]"
        # A bench with no row exits 0; a missed row of dc or ac exits 1,
        # and the figures are still written
        catch {exec {*}$command >@stdout 2>@stderr}
        stamp_write $sim [join $command]
    }
    set stamp [stamp_read $sim]

    set values [dict create]
    dict set values KIT $kit
    dict set values SIGNOFF_RUN "`signoff run $config` (signoff [dict get $report version]), report written [dict get $report date], verdict [dict get $report verdict], on the layout build/$kit/layout/exp_cell.gds with SHA-256 [string range [file_hash $layout] 0 11]"
    dict set values BENCH_RUN "`[dict get $stamp command]`, [dict get $stamp date], commit [dict get $stamp commit] (tree [dict get $stamp tree]), on the same layout"
    dict set values SPEC_TABLE [spec_markdown $table]

    # PINS
    set symbol xschem/$kit/exp_cell.sym
    set in [open doc/datasheet.md.in]
    set template [read $in]
    close $in
    pin_check $template [rajex::schematic::symbol_pins $symbol]
    symbol_svg $kit $symbol [file join $out exp_cell_symbol.svg] [file join $work symbol]

    # SECTIONS
    set values [dict merge $values \
        [dc_section $sim $work $out] [iref_section $signed] [bandwidth_section $sim $work $out [row_limit $table bandwidth_mhz]] \
        [outcomp_section $sim $work $out] [settle_section $sim $work $out] [crosscheck_section $sim [dict get $kit_table vdd]]]

    # DOCUMENT
    set text [fill $template $values]
    set path [file join $out datasheet.md]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    puts "datasheet: wrote $path"
}

# ac_sweep's points at a corner, each {x found bandwidth_mhz}
proc rajex::datasheet::sweep_points {sim corner} {
    set columns [table $sim ac_sweep $corner ac_sweep.txt {x found bandwidth_mhz}]
    lmap x [dict get $columns x] found [dict get $columns found] bandwidth [dict get $columns bandwidth_mhz] {
        list $x $found $bandwidth
    }
}

# The points of a sweep whose response falls 3 dB, each {x bandwidth_mhz}
proc rajex::datasheet::bandwidth_points {points} {
    set result {}
    foreach point $points {
        lassign $point x found bandwidth
        if {$found} {
            lappend result [list $x $bandwidth]
        }
    }
    return $result
}

proc rajex::datasheet::outcomp_columns {} {
    variable mc_count
    set names [list vout]
    for {set k 1} {$k <= $mc_count} {incr k} {
        lappend names err_db_$k
    }
    return $names
}

# A row's limit, from the spec table
proc rajex::datasheet::row_limit {table name} {
    foreach row $table {
        if {[dict get $row name] eq $name} {
            return [dict get $row [expr {[dict exists $row min] ? "min" : "max"}]]
        }
    }
    error "datasheet: the specification has no row $name"
}

# SECTIONS
# Each section reads the bench runs in $sim, writes its plot data in $work
# and its plots in $out, and returns the template's values that it fills.

proc rajex::datasheet::dc_section {sim work out} {
    variable corners
    set dc_rows {}
    set compliance_rows {}
    set plot_settings {}
    foreach corner $corners {
        set sweep [dc_sweep [table $sim dc $corner dc.txt {iin i0 iout supply vin}]]
        set data [file join $work dc_$corner.txt]
        write_points $data "x iout ideal error_db supply vin" [dict get $sweep points]
        lappend plot_settings $corner $data
        lappend dc_rows "| $corner | [digits [expr {[dict get $sweep i0] * 1e6}]] | [digits [dict get $sweep range_db]] | [digits [dict get $sweep x_lo] 3] | [digits [dict get $sweep x_hi] 3] | [digits [expr {[dict get $sweep supply_greatest] * 1e3}] 3] |"
        lappend compliance_rows "| $corner | [digits [dict get $sweep vin_least] 3] | [digits [dict get $sweep vin_greatest] 3] |"
    }
    gnuplot doc/plots/datasheet_output.gp [list {*}$plot_settings out [file join $out datasheet_output.png]]
    gnuplot doc/plots/datasheet_supply.gp [list {*}$plot_settings out [file join $out datasheet_supply.png]]
    dict create DC_TABLE [join $dc_rows \n] VIN_TABLE [join $compliance_rows \n]
}

proc rajex::datasheet::iref_section {signed} {
    set iref_rows {}
    foreach value $signed {
        lassign $value figure where number
        if {$figure eq "range_db_iref"} {
            lappend iref_rows "| $where | [digits $number] |"
        }
    }
    if {[llength $iref_rows] == 0} {
        error "datasheet: the sign-off run has no range_db_iref values"
    }
    dict create IREF_TABLE [join $iref_rows \n]
}

# Runs of sweep points within x_lo to x_hi whose bandwidth lies under the
# limit, each {first last}; a point with no 3 dB fall ends a run
proc rajex::datasheet::slow_intervals {points limit x_lo x_hi} {
    set intervals {}
    set run {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point x found bandwidth
        if {$x < $x_lo || $x > $x_hi} {
            continue
        }
        if {$found && $bandwidth < $limit} {
            if {$run eq ""} {
                set run [list $x $x]
            } else {
                lset run 1 $x
            }
        } elseif {$run ne ""} {
            lappend intervals $run
            set run {}
        }
    }
    if {$run ne ""} {
        lappend intervals $run
    }
    return $intervals
}

proc rajex::datasheet::interval_text {intervals} {
    if {[llength $intervals] == 0} {
        return "none"
    }
    join [lmap interval $intervals {
        lassign $interval first last
        string cat [digits $first 3] " to " [digits $last 3]
    }] ", "
}

# The bandwidth at the mc inputs, mid-range and least in range at each
# corner, where it lies under the mid-range row's limit, and the sweep's
# points where the response falls 3 dB
proc rajex::datasheet::bandwidth_section {sim work out limit} {
    variable corners
    variable mc_count
    set bandwidth_rows {}
    set slow_rows {}
    set plot_settings {}
    foreach corner $corners {
        set inputs [figures $sim ac_inputs $corner]
        set middle [figures $sim ac $corner {bandwidth_mhz x_mid}]
        set sweep [figures $sim ac_sweep $corner {bandwidth_least_mhz x_least x_lo x_hi}]
        set all [sweep_points $sim $corner]
        set points [bandwidth_points $all]
        set slow [slow_intervals $all $limit [dict get $sweep x_lo] [dict get $sweep x_hi]]
        lappend slow_rows "| $corner | [interval_text $slow] |"
        set data [file join $work bandwidth_$corner.txt]
        write_points $data "x bandwidth_mhz" [lsort -real -index 0 $points]
        set marks [list [list [dict get $middle x_mid] [dict get $middle bandwidth_mhz]]]
        set cells [list $corner]
        for {set k 1} {$k <= $mc_count} {incr k} {
            if {[dict exists $inputs bandwidth_mhz_$k]} {
                lappend cells [digits [dict get $inputs bandwidth_mhz_$k] 1]
            } elseif {[dict exists $inputs floor_db_$k]} {
                lappend cells "none (floor [digits [dict get $inputs floor_db_$k]] dB)"
            } else {
                error "datasheet: ac_inputs at $corner has neither bandwidth nor floor at input $k"
            }
        }
        lappend cells "[digits [dict get $middle bandwidth_mhz] 1] at x = [digits [dict get $middle x_mid] 3]" \
            "[digits [dict get $sweep bandwidth_least_mhz] 1] at x = [digits [dict get $sweep x_least] 3]"
        lappend bandwidth_rows "| [join $cells { | }] |"
        write_points [file join $work marks_$corner.txt] "x_mid bandwidth_mhz" $marks
        lappend plot_settings $corner $data mid_$corner [file join $work marks_$corner.txt]
    }
    gnuplot doc/plots/datasheet_bandwidth.gp [list {*}$plot_settings out [file join $out datasheet_bandwidth.png]]
    dict create BANDWIDTH_TABLE [join $bandwidth_rows \n] SLOW_TABLE [join $slow_rows \n] \
        BANDWIDTH_LIMIT [digits $limit 0]
}

proc rajex::datasheet::outcomp_section {sim work out} {
    variable corners
    set outcomp_rows {}
    set plot_settings {}
    foreach corner $corners {
        set found [figures $sim outcomp $corner {vout_lo vout_hi at_lo at_hi}]
        set cells [list $corner]
        foreach end {lo hi} {
            set text [digits [dict get $found vout_$end] 3]
            if {[dict get $found at_$end] > 0.5} {
                append text " (end of the sweep)"
            }
            lappend cells $text
        }
        lappend outcomp_rows "| [join $cells { | }] |"
        set names [outcomp_columns]
        set columns [table $sim outcomp $corner outcomp.txt $names]
        set points [lmap index [lsearch -all [dict get $columns vout] *] {
            lmap name $names {lindex [dict get $columns $name] $index}
        }]
        set data [file join $work outcomp_$corner.txt]
        write_points $data [join $names] $points
        lappend plot_settings $corner $data
    }
    gnuplot doc/plots/datasheet_outcomp.gp [list {*}$plot_settings out [file join $out datasheet_outcomp.png]]
    dict create OUTCOMP_TABLE [join $outcomp_rows \n]
}

# The settling times at each corner and the input levels, which every
# corner's deck must share
proc rajex::datasheet::settle_section {sim work out} {
    variable corners
    set settle_rows {}
    set plot_settings {}
    set names {settle_up_ns settle_down_ns settle_on_up_ns settle_on_down_ns}
    set levels {}
    foreach corner $corners {
        set found [figures $sim settle $corner [list {*}$names x_below x_above x_on]]
        set these [lmap name {x_below x_above x_on} {digits [dict get $found $name]}]
        if {$levels eq ""} {
            set levels $these
        } elseif {$these ne $levels} {
            error "datasheet: settle at $corner stepped between x = [join $these {, }], not [join $levels {, }] as at [lindex $corners 0]"
        }
        lappend settle_rows "| $corner | [join [lmap name $names {digits [dict get $found $name] 1}] { | }] |"
        set columns [table $sim settle $corner settle.txt {time iin iout}]
        set points {}
        foreach time [dict get $columns time] iin [dict get $columns iin] iout [dict get $columns iout] {
            lappend points [list [expr {$time * 1e9}] [expr {$iin * 1e6}] [expr {$iout * 1e6}]]
        }
        set data [file join $work settle_$corner.txt]
        write_points $data "time_ns iin_ua iout_ua" $points
        lappend plot_settings $corner $data
    }
    gnuplot doc/plots/datasheet_settle.gp [list {*}$plot_settings out [file join $out datasheet_settle.png]]
    lassign $levels below above on
    dict create SETTLE_TABLE [join $settle_rows \n] X_BELOW $below X_ABOVE $above X_ON $on
}
