package provide rajex::bench 0.1
package require rajex::netlist

namespace eval rajex::bench {
    namespace export quad_cell dc dc_iref ac ac_inputs ac_sweep outcomp settle mc mc_sweep

    variable points {-1 -0.5 0 0.5 1 1.4} ;# input points in x = Iin/I0
    variable devices {n1 M1 n2 M2 n3 M3 n5 M5 n6 M6}

    # EXP_CELL BENCHES
    variable sweep {-4 8 0.04}  ;# input sweep in x: first, last, step
    variable near 0.1           ;# error this close to the bound has its sweep steps refined, dB
    variable bound 0.5          ;# gain error bound of the output range, dB
    variable tie 1e-9           ;# ranges closer than this, dB, count as equal
    variable viref 0.75         ;# iref voltage, middle of its window (V)
    variable mc_count 5         ;# Monte Carlo inputs a design gives

    # DATASHEET BENCHES
    variable ac_grid {-1.5 3 0.025} ;# ac_sweep's inputs in x: first, last, step
    variable outcomp_step 0.01      ;# outcomp's step of V(iout), V
    variable settle_swing 0.3       ;# settle's largest step either side of the first threshold, x
    variable settle_start 100e-9    ;# settle's first edge, s
    variable settle_edge 1e-9       ;# settle's input edge, s
    variable settle_hold 500e-9     ;# settle's time between edges, s
}

# Unit counts and output weights that the deck is written from
proc rajex::bench::parameters {design} {
    variable devices

    foreach key {kit devices weights} {
        if {![dict exists $design $key]} {
            error "design has no $key"
        }
    }
    set sizes [dict get $design devices]
    set weights [dict get $design weights]
    if {[catch {dict size $sizes}] || [catch {dict size $weights}]} {
        error "design is garbled: devices and weights must be dicts"
    }

    set result [dict create]
    foreach {name device} $devices {
        if {![dict exists $sizes $device units]} {
            error "design has no unit count for $device"
        }
        set units [dict get $sizes $device units]
        if {![regexp {^[1-9][0-9]*$} $units]} {
            error "device $device has '$units' units, not a positive whole number"
        }
        dict set result $name $units
    }
    dict set result rise_weight [expr {double([dict get $result n5]) / [dict get $result n1]}]
    foreach {name key} {fall fall constant constant} {
        if {![dict exists $weights $key]} {
            error "design has no $key weight"
        }
        set value [dict get $weights $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$key weight '$value' is not a number of at least zero"
        }
        dict set result $name $value
    }
    # The falling weight is on M2's current; M6 carries n6/n2 of it
    dict set result fall_weight [expr {[dict get $result fall] * [dict get $result n2] / double([dict get $result n6])}]
    dict unset result fall
    return $result
}

# First frequency where the impedance at x falls 3 dB below its 1 kHz value,
# interpolated between sweep points. Adds one to done only when found.
proc rajex::bench::pole_lines {} {
    list \
        "ac dec 50 1k 10g" \
        "set last = \$curplot" \
        "setplot \$results" \
        "let gain = db({\$last}.x) - db({\$last}.x\[0\])" \
        "let hertz = real({\$last}.frequency)" \
        "let j = 1" \
        "while j < length(gain)" \
        "  if gain\[j\] <= -3" \
        "    let x_pole_mhz = (hertz\[j - 1\] + (hertz\[j\] - hertz\[j - 1\]) * (-3 - gain\[j - 1\]) / (gain\[j\] - gain\[j - 1\])) / 1e6" \
        "    let done = done + 1" \
        "    break" \
        "  end" \
        "  let j = j + 1" \
        "end"
}

# Square-law deviations and drain-voltage errors from the point vectors.
# Output shares use the output at 0.9 V, Iout = I_M5 + w_f I_M6 + c I0/8.
proc rajex::bench::figure_lines {} {
    variable points
    set zero [lsearch -exact $points 0]
    list \
        "let u = input / i0c" \
        "let rise = rise_mid / i0c" \
        "let fall = (rise_mid - input) / i0c" \
        "let law_rise = (1 + u / 4 + abs(1 + u / 4)) / 2" \
        "let law_fall = (1 - u / 4 + abs(1 - u / 4)) / 2" \
        "let rise_dev = 100 * (rise - law_rise * law_rise)" \
        "let fall_dev = 100 * (fall - law_fall * law_fall)" \
        "let rise_error = (m5_mid / rise_mid) / (m5_x / rise_x) - 1" \
        "let fall_error = (m6_mid / (rise_mid - input)) / (m6_x / (rise_x - input)) - 1" \
        "let output = m5_mid + fall_weight * m6_mid + constant * i0 / 8" \
        "let drain_rise_pct = 100 * rise_error\[$zero\]" \
        "let drain_fall_pct = 100 * fall_error\[$zero\]" \
        "let drain_rise_out_pct = 100 * vecmax(abs(rise_error * m5_mid / output))" \
        "let drain_fall_out_pct = 100 * vecmax(abs(fall_error * fall_weight * m6_mid / output))"
}

# Names of the figures, in the order printed
proc rajex::bench::figures {} {
    variable points
    set names {i0_ua i0c_ua x_pole_mhz copy_rise_pct copy_fall_pct replica_pct
        drain_rise_pct drain_fall_pct drain_rise_out_pct drain_fall_out_pct}
    for {set n 1} {$n <= [llength $points]} {incr n} {
        foreach name {rise fall rise_dev fall_dev} {
            lappend names ${name}_$n
        }
    }
    return $names
}

# The quad_cell deck. It holds no models, cell or vdd parameter, because
# signoff supplies them for each corner; a standalone run passes them in
# $prelude.
proc rajex::bench::quad_cell {design {prelude {}}} {
    variable points

    set values [parameters $design]
    set kit [dict get $design kit]
    set count [llength $points]
    set lines [list \
        "quad_cell bench: standing currents, square law, copy errors and X pole" \
        "* Generated by rajex.tcl draw from design/$kit/core.tcl; run draw again rather than edit it."]
    lappend lines {*}$prelude
    lappend lines \
        "" \
        "xdut vdd vddb 0 x irise ifall quad_cell" \
        "vdd vdd 0 {vdd}" \
        "vddb vddb 0 {vdd}" \
        "iin x 0 dc 0 ac 1" \
        "vrise irise 0 {vdd/2}" \
        "vfall ifall 0 {vdd/2}" \
        "" \
        ".control" \
        "set numdgt = 10" \
        "setplot new" \
        "set results = \$curplot"
    dict for {name value} $values {
        lappend lines "let $name = [rajex::netlist::number $value]"
    }
    lappend lines "let done = 0"

    # Every analysis adds one to done only through vectors it made. A failed
    # analysis or measure leaves the count short, and the deck then prints no
    # figure and quits with status 1 rather than print a stale or zero value.
    lappend lines "" "* X POLE" {*}[pole_lines]
    lappend lines \
        "" \
        "* STANDING CURRENTS" \
        "op" \
        "set last = \$curplot" \
        "setplot \$results" \
        "let mid = {\$last}.irise" \
        "let i0 = -{\$last}.vddb#branch" \
        "let i0c = -{\$last}.vdd#branch - {\$last}.vrise#branch" \
        "let copy_rise_pct = 100 * (({\$last}.vrise#branch / i0c) / (n5 / n1) - 1)" \
        "let copy_fall_pct = 100 * ((-{\$last}.vfall#branch / i0c) / (n6 / n2) - 1)" \
        "let replica_pct = 100 * ((i0c / i0) * (n3 / n1) - 1)" \
        "let done = done + 1 + 0 * (i0 + i0c + mid)"

    # Points, each with the copies at 0.9 V and then at V(x)
    lappend lines "" "* INPUT POINTS" "let xs = vector($count)"
    set index 0
    foreach point $points {
        lappend lines "let xs\[$index\] = [rajex::netlist::number $point]"
        incr index
    }
    lappend lines "let input = xs * i0"
    foreach name {vx rise_mid m5_mid m6_mid rise_x m5_x m6_x} {
        lappend lines "let $name = 0 * xs"
    }
    lappend lines \
        "let k = 0" \
        "while k < $count" \
        "  let level = input\[k\]" \
        "  alter iin dc = level" \
        "  alter vrise dc = mid" \
        "  alter vfall dc = mid" \
        "  op" \
        "  set last = \$curplot" \
        "  setplot \$results" \
        "  let vx\[k\] = {\$last}.x" \
        "  let m5_mid\[k\] = {\$last}.vrise#branch" \
        "  let m6_mid\[k\] = -{\$last}.vfall#branch" \
        "  let rise_mid\[k\] = -{\$last}.vdd#branch - {\$last}.vrise#branch" \
        "  let done = done + 1 + 0 * {\$last}.x" \
        "  let level = vx\[k\]" \
        "  alter vrise dc = level" \
        "  alter vfall dc = level" \
        "  op" \
        "  set last = \$curplot" \
        "  setplot \$results" \
        "  let m5_x\[k\] = {\$last}.vrise#branch" \
        "  let m6_x\[k\] = -{\$last}.vfall#branch" \
        "  let rise_x\[k\] = -{\$last}.vdd#branch - {\$last}.vrise#branch" \
        "  let done = done + 1 + 0 * {\$last}.x" \
        "  let k = k + 1" \
        "end"

    lappend lines "" "* SQUARE LAW AND DRAIN ERRORS" {*}[figure_lines] \
        "let i0_ua = i0 * 1e6" \
        "let i0c_ua = i0c * 1e6"
    for {set index 0} {$index < $count} {incr index} {
        set n [expr {$index + 1}]
        foreach name {rise fall rise_dev fall_dev} {
            lappend lines "let ${name}_$n = $name\[$index\]"
        }
    }

    lappend lines "" "* FIGURES" "if done = [expr {2 + 2 * $count}]"
    foreach name [figures] {
        lappend lines "  print $name"
    }
    lappend lines \
        "else" \
        "  echo \"quad_cell bench: a measurement failed, so no figure is printed\"" \
        "  quit 1" \
        "end" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# EXP_CELL BENCHES

# Lines of a control-language fragment, indented and without blank lines
proc rajex::bench::block {text {indent ""}} {
    set lines {}
    foreach line [split [string trim $text \n] \n] {
        if {[string trim $line] ne ""} {
            lappend lines $indent$line
        }
    }
    return $lines
}

# Where the interval ends between the in-bound point inner and its
# out-of-bound neighbour outer, as cross_x and cross_out, by the rule of
# rajex::measure::crossing. Next to a point with an error the crossing is
# interpolated where the error meets the bound; next to one without, where
# the output, linear in x, meets the lower bound line.
proc rajex::bench::crossing_lines {indent} {
    block {
if positive[outer] gt 0.5
  if error_db[outer] gt 0
    let target = bound
  else
    let target = -bound
  end
  let fraction = (target - error_db[inner]) / (error_db[outer] - error_db[inner])
else
  let target = -bound
  let lower_line = ik * 10^(-bound / 20)
  let above = out[inner] - lower_line * exp(x[inner])
  let below = out[outer] - lower_line * exp(x[outer])
  let fraction = above / (above - below)
end
if fraction lt 0
  let fraction = 0
end
if fraction gt 1
  let fraction = 1
end
let cross_x = x[inner] + fraction * (x[outer] - x[inner])
let cross_out = ik * exp(cross_x) * 10^(target / 20)
    } $indent
}

# Gain error in dB of out against ik exp(x), and within set to 1 where it
# lies inside bound, which the caller sets. Every name takes $suffix, and
# $x may be a number. An output at or below zero is replaced by the ideal
# value before log10 and marked out of bound, because ngspice voids the
# whole vector on one element outside log10's domain.
proc rajex::bench::error_lines {{suffix ""} {x x}} {
    string map [list @S@ $suffix @X@ $x] [block {
let ideal@S@ = ik * exp(@X@)
let positive@S@ = out@S@ gt 0
let error_db@S@ = 20 * log10((positive@S@ * out@S@ + (1 - positive@S@) * ideal@S@) / ideal@S@)
let within@S@ = positive@S@ * (abs(error_db@S@) le bound)
    }]
}

# Output range over the longest contiguous in-bound interval of the vectors
# x and out, judged against ik exp(x). Sets range_db, x_lo, x_hi, at_start,
# at_end and the interval's first and last points lo_index and hi_index, and
# found to 1 when there is an in-bound point.
proc rajex::bench::range_lines {} {
    variable bound
    variable tie
    set lines [list "let bound = [rajex::netlist::number $bound]" "let tie = [rajex::netlist::number $tie]" \
        {*}[error_lines]]
    lappend lines {*}[block {
let count = length(x)
let best = -1
let found = 0
let range_db = 0
let x_lo = 0
let x_hi = 0
let at_start = 0
let at_end = 0
let lo_index = 0
let hi_index = 0
let first = 0
while first lt count
  if within[first] gt 0.5
    let final = first
    while final lt count - 1
      if within[final + 1] lt 0.5
        break
      end
      let final = final + 1
    end
    if first gt 0
      let inner = first
      let outer = first - 1
    }]
    lappend lines {*}[crossing_lines "      "]
    lappend lines {*}[block {
      let lo_x = cross_x
      let lo_out = cross_out
    else
      let lo_x = x[first]
      let lo_out = out[first]
    end
    if final lt count - 1
      let inner = final
      let outer = final + 1
    }]
    lappend lines {*}[crossing_lines "      "]
    lappend lines {*}[block {
      let hi_x = cross_x
      let hi_out = cross_out
    else
      let hi_x = x[final]
      let hi_out = out[final]
    end
    let top = vecmax(out[first,final])
    let bottom = vecmin(out[first,final])
    if lo_out gt top
      let top = lo_out
    end
    if hi_out gt top
      let top = hi_out
    end
    if lo_out lt bottom
      let bottom = lo_out
    end
    if hi_out lt bottom
      let bottom = hi_out
    end
    let span = 20 * log10(top / bottom)
    if span gt best + tie
      let best = span
      let found = 1
      let range_db = span
      let x_lo = lo_x
      let x_hi = hi_x
      let at_start = first eq 0
      let at_end = final eq count - 1
      let lo_index = first
      let hi_index = final
    end
    let first = final
  end
  let first = first + 1
end
    }]
    return $lines
}

# Largest supply current and least and greatest V(iin) over the points of
# the in-bound interval
proc rajex::bench::interval_lines {} {
    block {
let supply_ma = 1e3 * vecmax(supply[lo_index,hi_index])
let vin_lo_v = vecmin(vin[lo_index,hi_index])
let vin_hi_v = vecmax(vin[lo_index,hi_index])
    }
}

# Title, generator line, prelude and the elements every bench of exp_cell
# has
proc rajex::bench::exp_head {design title prelude {generator draw}} {
    if {![dict exists $design kit]} {
        error "design has no kit"
    }
    set kit [dict get $design kit]
    set lines [list "exp_cell $title" \
        "* Generated by rajex.tcl $generator from design/$kit/core.tcl and design/$kit/segments.tcl; run $generator again rather than edit it."]
    lappend lines {*}$prelude
    lappend lines \
        "" \
        "xdut vdd vddb 0 iin iout iref exp_cell" \
        "vdd vdd 0 {vdd}" \
        "vddb vddb 0 {vdd}" \
        "vout iout 0 {vdd/2}" \
        "cload iout 0 100f"
}

# Start of the control block, with the results plot that holds the figures
proc rajex::bench::control_lines {} {
    list \
        "" \
        ".control" \
        "set numdgt = 10" \
        "setplot new" \
        "set results = \$curplot" \
        "let done = 0"
}

# Operating point at Iin = 0: I0 from the vddb current, the iref current and
# the output
proc rajex::bench::bias_lines {} {
    list \
        "op" \
        "set last = \$curplot" \
        "setplot \$results" \
        "let i0 = -{\$last}.vddb#branch" \
        "let iref = {\$last}.viref#branch" \
        "let iout_zero = {\$last}.vout#branch" \
        "let done = done + 1 + 0 * (i0 + iref + iout_zero)"
}

# Number of points of an input sweep, the bench's own by default
proc rajex::bench::sweep_count {{points {}}} {
    variable sweep
    if {$points eq ""} {
        set points $sweep
    }
    lassign $points first last step
    expr {round(($last - $first) / $step) + 1}
}

# The input sweep, in steps of I0/25 from the source iin and of 0.04 from
# the source vxs, which sets x for a driver that copies the iref current.
# The stop value lies half a step past the last point, because ngspice
# rounds the values that a control line passes to dc to six digits and could
# otherwise drop the last point. Leaves x, out, supply and vin in the results
# plot.
proc rajex::bench::sweep_lines {source} {
    variable sweep
    lassign $sweep first last step
    set scale [dict get {iin " * i0" vxs ""} $source]
    set count [sweep_count]
    set lines [list \
        "let start = [rajex::netlist::number $first]$scale" \
        "let stop = [rajex::netlist::number [expr {$last + $step / 2.0}]]$scale" \
        "let step = [rajex::netlist::number $step]$scale" \
        "if step gt 0" \
        "  dc $source \$&start \$&stop \$&step" \
        "end" \
        "set last = \$curplot" \
        "setplot \$last" \
        {*}[point_lines $source]]
    lappend lines \
        "setplot \$results" \
        "let x = {\$last}.x" \
        "let out = {\$last}.iout" \
        "let supply = {\$last}.supply" \
        "let vin = {\$last}.vin" \
        "let done = done + (length(x) eq $count) * (length(out) eq $count) * (length(supply) eq $count) * (length(vin) eq $count)"
}

# x, output, supply and V(iin) of the dc plot in hand
proc rajex::bench::point_lines {source} {
    set lines [list "let vin = v(iin)"]
    if {$source eq "iin"} {
        lappend lines "let x = \"i-sweep\" / {\$results}.i0"
    } else {
        lappend lines "let x = \"v-sweep\""
    }
    lappend lines "let iout = vout#branch" "let supply = -vdd#branch - vddb#branch"
}

# Under the kit's ngbehavior=hsa each point of a dc sweep is an operating
# point solved from the start, so a sweep's time grows with its points. The
# coarse sweep is therefore swept again at a quarter of its step wherever a
# step holds an end of an in-bound run, touches a point whose error lies
# within $near of the bound, or holds one of $inputs, and the new points are
# merged into x, out, supply and vin in order. They are exactly the points
# that a sweep at the fine step gives there. Needs ik; adds one to done when
# every refined step gave its three points.
proc rajex::bench::refine_lines {source {inputs {}}} {
    concat [flag_lines $inputs] [merge_lines $source]
}

# flags[k] set to 1 where the step from point k to k + 1 is refined
proc rajex::bench::flag_lines {inputs} {
    variable bound
    variable near
    set lines [list "let bound = [rajex::netlist::number $bound]" "let near = [rajex::netlist::number $near]" \
        {*}[error_lines]]
    lappend lines {*}[block {
let nearby = positive * (abs(abs(error_db) - bound) le near)
let count = length(x)
let flags = 0 * x
let k = 0
while k lt count - 1
  if (within[k] ne within[k + 1]) + nearby[k] + nearby[k + 1] gt 0
    let flags[k] = 1
  end
  let k = k + 1
end
    }]
    foreach value $inputs {
        lappend lines "let held = [rajex::netlist::number $value]" {*}[block {
let k = 0
while k lt count - 1
  if x[k + 1] ge held
    let flags[k] = 1
    break
  end
  let k = k + 1
end
        }]
    }
    return $lines
}

# Each flagged step swept at a quarter step, its three inner points put
# after point k, and the merged vectors in place of x, out, supply and vin
proc rajex::bench::merge_lines {source} {
    variable sweep
    lassign $sweep first last step
    set scale [dict get {iin " * i0" vxs ""} $source]
    set lines [list "let fine = [rajex::netlist::number [expr {$step / 4.0}]]"]
    lappend lines {*}[block {
let total = count + 3 * floor(mean(flags) * count + 0.5)
let merged_x = vector(total)
let merged_out = vector(total)
let merged_supply = vector(total)
let merged_vin = vector(total)
let m = 0
let short = 0
let k = 0
while k lt count
  let merged_x[m] = x[k]
  let merged_out[m] = out[k]
  let merged_supply[m] = supply[k]
  let merged_vin[m] = vin[k]
  let m = m + 1
  if flags[k] gt 0.5
    }]
    lappend lines \
        "    let fine_start = (x\[k\] + fine)$scale" \
        "    let fine_stop = (x\[k\] + 3.5 * fine)$scale" \
        "    let fine_step = fine$scale" \
        "    dc $source \$&fine_start \$&fine_stop \$&fine_step" \
        "    set last = \$curplot" \
        "    setplot \$last" \
        {*}[lmap line [point_lines $source] {string cat "    " $line}]
    lappend lines {*}[block {
    setplot $results
    let fine_x = {$last}.x
    let fine_out = {$last}.iout
    let fine_supply = {$last}.supply
    let fine_vin = {$last}.vin
    destroy $last
    let short = short + (length(fine_x) ne 3)
    let j = 0
    while j lt length(fine_x)
      if m lt total
        let merged_x[m] = fine_x[j]
        let merged_out[m] = fine_out[j]
        let merged_supply[m] = fine_supply[j]
        let merged_vin[m] = fine_vin[j]
      end
      let m = m + 1
      let j = j + 1
    end
  end
  let k = k + 1
end
let done = done + (short eq 0) * (m eq total)
let x = merged_x
let out = merged_out
let supply = merged_supply
let vin = merged_vin
    }]
    return $lines
}

# Writes the merged sweep to $table in a plot of its own, whose scale is x,
# with columns iin, i0, iout, supply and vin
proc rajex::bench::table_lines {table} {
    block [string map [list @TABLE@ $table] {
setplot new
let x = {$results}.x
let iin = x * {$results}.i0
let i0 = 0 * x + {$results}.i0
let iout = {$results}.out
let supply = {$results}.supply
let vin = {$results}.vin
wrdata @TABLE@ iin i0 iout supply vin
setplot $results
    }]
}

# Checked Monte Carlo inputs of a design, in x
proc rajex::bench::mc_inputs {design} {
    variable mc_count
    if {![dict exists $design mc_inputs]} {
        error "design has no mc_inputs"
    }
    set inputs [dict get $design mc_inputs]
    if {[catch {llength $inputs} length] || $length != $mc_count} {
        error "mc_inputs must be $mc_count numbers, got '$inputs'"
    }
    foreach value $inputs {
        if {![string is double -strict $value] || abs($value) == Inf} {
            error "mc_inputs must be $mc_count numbers, got '$inputs'"
        }
    }
    return $inputs
}

# Figure lines, printed only when done has reached its count
proc rajex::bench::figure_block {bench count figures {extra {}}} {
    set lines [list "" "* FIGURES" "if done eq $count"]
    foreach name $figures {
        lappend lines "  print $name"
    }
    foreach line $extra {
        lappend lines "  $line"
    }
    lappend lines \
        "else" \
        "  echo \"$bench bench: a measurement failed, so no figure is printed\"" \
        "  quit 1" \
        "end" \
        ".endc" \
        ".end"
}

proc rajex::bench::dc_figures {} {
    list range_db x_lo x_hi i0_ua supply_ma vin_lo_v vin_hi_v at_start at_end err_x0_db
}

proc rajex::bench::dc_iref_figures {} {
    list range_db x_lo x_hi iref_ua i0_ua at_start at_end
}

proc rajex::bench::ac_figures {} {
    list bandwidth_mhz peaking_db x_mid
}

proc rajex::bench::mc_figures {} {
    variable mc_count
    set names {}
    for {set n 1} {$n <= $mc_count} {incr n} {
        lappend names relerr_pct_$n
    }
    lappend names relerr_worst_pct
    return $names
}

# Head of a deck that sweeps iin and writes its sweep with wrdata, up to
# the start of the control block
proc rajex::bench::sweep_head {design title prelude {generator draw}} {
    variable viref
    set lines [exp_head $design $title $prelude $generator]
    lappend lines \
        "viref iref 0 [rajex::netlist::number $viref]" \
        "iin iin 0 dc 0" \
        {*}[control_lines] \
        "set wr_vecnames" \
        "set wr_singlescale"
}

# The dc bench. Besides its figures it writes the merged sweep to dc.txt,
# with columns x, iin, i0, iout, supply and vin, and the range to
# dc_range.txt as one line "range_db = N", for the cross-check that runs
# after it. The steps that hold the mc inputs are refined too, so that the
# sweep reads the output there as finely as the mc study does.
proc rajex::bench::dc {design {prelude {}}} {
    set lines [sweep_head $design "dc bench: output range, bias and supply currents, input compliance" $prelude]

    # An output at or below zero at Iin = 0 leaves the count short, because
    # its gain error has no value
    lappend lines "" "* BIAS" {*}[bias_lines] \
        "let zero_positive = iout_zero gt 0" \
        "let err_x0_db = 20 * log10((zero_positive * iout_zero + (1 - zero_positive) * i0 / 8) / (i0 / 8))" \
        "let done = done + zero_positive"
    lappend lines "" "* SWEEP" {*}[sweep_lines iin] "let ik = i0 / 8"
    lappend lines "" "* REFINE" {*}[refine_lines iin [mc_inputs $design]] {*}[table_lines dc.txt]
    lappend lines "" "* RANGE" {*}[range_lines] "let done = done + found" \
        {*}[interval_lines] \
        "let i0_ua = 1e6 * i0"
    lappend lines {*}[figure_block dc 5 [dc_figures] {{print range_db > dc_range.txt}}]
    return "[join $lines \n]\n"
}

# The dc bench with Iin drawn as x times the iref current, judged against
# (I_ref/8) exp(x). The driver's nfet diode and copies are ideal here.
proc rajex::bench::dc_iref {design {prelude {}}} {
    variable viref
    set lines [exp_head $design "dc_iref bench: output range with the input drawn from the iref current" $prelude]
    lappend lines \
        ".param viref=[rajex::netlist::number $viref]" \
        "viref iref 0 {viref}" \
        "vxs xs 0 dc 0" \
        "bdrv iin 0 i = v(xs) * i(viref)" \
        {*}[control_lines]
    lappend lines "" "* BIAS" {*}[bias_lines] "let done = done + (iref gt 0)"
    lappend lines "" "* SWEEP" {*}[sweep_lines vxs] "let ik = iref / 8"
    lappend lines "" "* REFINE" {*}[refine_lines vxs]
    lappend lines "" "* RANGE" {*}[range_lines] "let done = done + found" \
        "let iref_ua = 1e6 * iref" \
        "let i0_ua = 1e6 * i0"
    lappend lines {*}[figure_block dc_iref 5 [dc_iref_figures]]
    return "[join $lines \n]\n"
}

# First frequency above 1 kHz where the output current falls 3 dB below its
# 1 kHz value, interpolated between sweep points, and the largest rise over
# that value. Adds one to done only when the fall is found.
proc rajex::bench::bandwidth_lines {} {
    block {
ac dec 50 1k 10g
set last = $curplot
setplot $results
let response = db({$last}.vout#branch) - db({$last}.vout#branch[0])
let hertz = real({$last}.frequency)
let peaking_db = vecmax(response)
if peaking_db lt 0
  let peaking_db = 0
end
let j = 1
while j lt length(response)
  if response[j] le -3
    let bandwidth_mhz = (hertz[j - 1] + (hertz[j] - hertz[j - 1]) * (-3 - response[j - 1]) / (response[j] - response[j - 1])) / 1e6
    let done = done + 1
    break
  end
  let j = j + 1
end
    }
}

# Head of an ac deck up to the bias point: iin carries the ac input, and
# the title says why cload changes no figure
proc rajex::bench::ac_head {design title prelude} {
    variable viref
    set lines [exp_head $design $title $prelude]
    set lines [linsert $lines 2 \
        "* vout holds iout at VDD/2 with no ac part, so cload carries no signal current and" \
        "* changes no figure: the bandwidth is that of the output current into a short."]
    lappend lines \
        "viref iref 0 [rajex::netlist::number $viref]" \
        "iin iin 0 dc 0 ac 1" \
        {*}[control_lines]
    lappend lines "" "* BIAS" {*}[bias_lines]
    return $lines
}

# The ac bench, biased at the middle of the in-bound range in x
proc rajex::bench::ac {design {prelude {}}} {
    set lines [ac_head $design "ac bench: bandwidth and peaking of the output current" $prelude]
    lappend lines "" "* SWEEP" {*}[sweep_lines iin] "let ik = i0 / 8"
    lappend lines "" "* REFINE" {*}[refine_lines iin]
    lappend lines "" "* RANGE" {*}[range_lines] "let done = done + found" \
        "let x_mid = (x_lo + x_hi) / 2" \
        "let level = x_mid * i0" \
        "alter iin dc = level"
    lappend lines "" "* BANDWIDTH" {*}[bandwidth_lines]
    lappend lines {*}[figure_block ac 5 [ac_figures]]
    return "[join $lines \n]\n"
}

# Bandwidth at each Monte Carlo input, Iin drawn as x I0 with I0 read at
# Iin = 0. Only the mid-range bandwidth of the ac bench is judged; these
# figures are printed for the VGA's designer. Near the low end the response
# may level off above -3 dB, where feedthrough from X to iout matches the
# small gain, so each input prints the least response up to 10 GHz and the
# bandwidth only where the response crosses -3 dB.
proc rajex::bench::ac_inputs {design {prelude {}}} {
    set inputs [mc_inputs $design]
    set lines [ac_head $design "ac_inputs bench: bandwidth of the output current at the five mc inputs" $prelude]
    set n 0
    set extra {}
    foreach value $inputs {
        incr n
        set block [string map [list bandwidth_mhz bandwidth_mhz_$n peaking_db peaking_db_$n \
            "let done = done + 1" "let found_$n = 1"] [bandwidth_lines]]
        lappend lines "" "* INPUT $n" "let found_$n = 0" "let level = [rajex::netlist::number $value] * i0" \
            "alter iin dc = level" {*}$block "let floor_db_$n = vecmin(response)"
        lappend extra "if found_$n gt 0.5" "  print bandwidth_mhz_$n" "end"
    }
    lappend lines {*}[figure_block ac_inputs 1 [ac_inputs_figures] $extra]
    return "[join $lines \n]\n"
}

proc rajex::bench::ac_inputs_figures {} {
    variable mc_count
    set names {}
    for {set n 1} {$n <= $mc_count} {incr n} {
        lappend names floor_db_$n
    }
    return $names
}

# One Monte Carlo sample. The seed comes from signoff, so the deck sets
# none. I0 is read from this sample's bias branch at Iin = 0, and each input
# is drawn as x I0 and judged against (I0/8) exp(x).
proc rajex::bench::mc {design {prelude {}} {generator draw}} {
    variable viref
    variable mc_count
    set inputs [mc_inputs $design]
    set lines [exp_head $design "mc bench: relative output error of one mismatch sample at five inputs" $prelude $generator]
    lappend lines \
        "viref iref 0 [rajex::netlist::number $viref]" \
        "iin iin 0 dc 0" \
        {*}[control_lines]
    lappend lines "" "* BIAS" {*}[bias_lines]
    lappend lines "" "* INPUTS" "let inputs = vector($mc_count)"
    set index 0
    foreach value $inputs {
        lappend lines "let inputs\[$index\] = [rajex::netlist::number $value]"
        incr index
    }
    lappend lines "let relerr = 0 * inputs"
    lappend lines {*}[block {
let n = 0
while n lt length(inputs)
  let level = inputs[n] * i0
  alter iin dc = level
  op
  set last = $curplot
  setplot $results
  let relerr[n] = 100 * ({$last}.vout#branch / (i0 / 8 * exp(inputs[n])) - 1)
  let done = done + ({$last}.vout#branch gt 0)
  let n = n + 1
end
let relerr_worst_pct = vecmax(abs(relerr))
    }]
    for {set index 0} {$index < $mc_count} {incr index} {
        lappend lines "let relerr_pct_[expr {$index + 1}] = relerr\[$index\]"
    }
    lappend lines {*}[figure_block mc [expr {$mc_count + 1}] [mc_figures]]
    return "[join $lines \n]\n"
}

# One sample of the mc study: I0 from the bias branch at Iin = 0, then the
# dc bench's sweep, written to sweep.txt with columns x, iin, i0, iout,
# supply and vin. The steps that hold the mc inputs are refined as well, so
# the study interpolates the error at each input between points a quarter
# step apart. The deck also takes the range as the dc bench does and prints
# it as range_deck_db where one is found, for the study to compare with its
# own.
proc rajex::bench::mc_sweep {design {prelude {}}} {
    set lines [sweep_head $design "mc study: dc sweep of one mismatch sample" $prelude mc]
    lappend lines "" "* BIAS" {*}[bias_lines]
    lappend lines "" "* SWEEP" {*}[sweep_lines iin] "let i0_ua = 1e6 * i0" "let ik = i0 / 8"
    lappend lines "" "* REFINE" {*}[refine_lines iin [mc_inputs $design]] {*}[table_lines sweep.txt]
    lappend lines "" "* RANGE" {*}[range_lines] "let range_deck_db = range_db"
    lappend lines {*}[figure_block mc_sweep 3 [mc_sweep_figures] {{if found gt 0.5} {  print range_deck_db} end}]
    return "[join $lines \n]\n"
}

proc rajex::bench::mc_sweep_figures {} {
    list i0_ua
}

# DATASHEET BENCHES
# The three benches below gate nothing. They give the datasheet its
# bandwidth over the input, output compliance and settling.

# Bandwidth, floor and peaking of the output current at every x of the
# vector grid from index first up to last, into the vectors found,
# bandwidth, floor and peaking. A coarser frequency grid than the ac bench's
# keeps the sweep's many runs short.
proc rajex::bench::sweep_ac_lines {first last} {
    block [string map [list @FIRST@ $first @LAST@ $last] {
let n = @FIRST@
while n lt @LAST@
  let level = grid[n] * i0
  alter iin dc = level
  ac dec 20 1k 10g
  set last = $curplot
  setplot $results
  let response = db({$last}.vout#branch) - db({$last}.vout#branch[0])
  let hertz = real({$last}.frequency)
  destroy $last
  let peaking[n] = vecmax(response) * (vecmax(response) gt 0)
  let floor[n] = vecmin(response)
  let j = 1
  while j lt length(response)
    if response[j] le -3
      let bandwidth[n] = (hertz[j - 1] + (hertz[j] - hertz[j - 1]) * (-3 - response[j - 1]) / (response[j] - response[j - 1])) / 1e6
      let found[n] = 1
      break
    end
    let j = j + 1
  end
  let n = n + 1
end
    }]
}

# Index of the least bandwidth among the points of the grid that lie in
# x_lo to x_hi, or -1 where none has one
proc rajex::bench::least_lines {} {
    block {
let least = -1
let n = 0
while n lt length(grid)
  if found[n] * (grid[n] ge x_lo) * (grid[n] le x_hi) gt 0.5
    if least lt 0
      let least = n
    else
      if bandwidth[n] lt bandwidth[least]
        let least = n
      end
    end
  end
  let n = n + 1
end
    }
}

# The ac bench's response over the input grid, in x, with the range's
# interval from its own dc sweep. Three points either side of the least
# in-bound bandwidth are swept at a quarter step, and then at a sixteenth
# around the new least, because the bandwidth falls within a hundredth of x
# near a segment's threshold. Writes ac_sweep.txt with columns x, found,
# bandwidth_mhz, floor_db and peaking_db, where bandwidth_mhz is 0 if the
# response never falls 3 dB.
proc rajex::bench::ac_sweep {design {prelude {}}} {
    variable ac_grid
    lassign $ac_grid first last step
    set count [expr {round(($last - $first) / $step) + 1}]
    set total [expr {$count + 12}]
    set lines [ac_head $design "ac_sweep bench: bandwidth of the output current over the input range" $prelude]
    lappend lines "set wr_vecnames" "set wr_singlescale"
    lappend lines "" "* SWEEP" {*}[sweep_lines iin] "let ik = i0 / 8"
    lappend lines "" "* REFINE" {*}[refine_lines iin]
    lappend lines "" "* RANGE" {*}[range_lines] "let done = done + found"
    lappend lines "" "* GRID" \
        "let grid = vector($total) * 0" \
        "let found = vector($total) * 0" \
        "let bandwidth = vector($total) * 0" \
        "let floor = vector($total) * 0" \
        "let peaking = vector($total) * 0" \
        "let n = 0" \
        "while n lt $count" \
        "  let grid\[n\] = [rajex::netlist::number $first] + n * [rajex::netlist::number $step]" \
        "  let n = n + 1" \
        "end" \
        {*}[sweep_ac_lines 0 $count] {*}[least_lines] \
        "let done = done + (least ge 0)"
    for {set round 1} {$round <= 2} {incr round} {
        set from [expr {$count + 6 * ($round - 1)}]
        set fine [expr {$step / pow(4, $round)}]
        lappend lines "" "* AROUND THE LEAST, STEP [rajex::netlist::number $fine]" \
            "let centre = grid\[least\] * (least ge 0)" \
            "let n = 0" \
            "while n lt 6" \
            "  let slot = $from + n" \
            "  let grid\[slot\] = centre + (n - 3 + (n gt 2)) * [rajex::netlist::number $fine]" \
            "  let n = n + 1" \
            "end" \
            {*}[sweep_ac_lines $from [expr {$from + 6}]] {*}[least_lines]
    }
    lappend lines \
        "let done = done + (least ge 0)" \
        "let bandwidth_least_mhz = bandwidth\[least * (least ge 0)\]" \
        "let x_least = grid\[least * (least ge 0)\]"
    lappend lines {*}[block {
setplot new
let x = {$results}.grid
let found = {$results}.found
let bandwidth_mhz = {$results}.bandwidth
let floor_db = {$results}.floor
let peaking_db = {$results}.peaking
wrdata ac_sweep.txt found bandwidth_mhz floor_db peaking_db
setplot $results
    }]
    lappend lines {*}[figure_block ac_sweep 6 [ac_sweep_figures]]
    return "[join $lines \n]\n"
}

proc rajex::bench::ac_sweep_figures {} {
    list bandwidth_least_mhz x_least x_lo x_hi
}

# Where the first input leaves the bound between the in-bound point inner
# and its neighbour outer, as edge_v
proc rajex::bench::edge_lines {count} {
    set lines [list "let fraction = 1"]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines {*}[string map [list @K@ $k] [block {
if within_@K@[outer] lt 0.5
  let part = 0
  if positive_@K@[outer] gt 0.5
    let target = bound * ((error_db_@K@[outer] gt 0) - (error_db_@K@[outer] le 0))
    let part = (target - error_db_@K@[inner]) / (error_db_@K@[outer] - error_db_@K@[inner])
  end
  if part lt fraction
    let fraction = part
  end
end
        }]]
    }
    lappend lines {*}[block {
if fraction lt 0
  let fraction = 0
end
let edge_v = vout[inner] + fraction * (vout[outer] - vout[inner])
    }]
}

# The output error at the five mc inputs while vout sweeps iout from 0 V to
# the supply. The compliance is the interval around VDD/2 in which all five
# stay within the bound, its ends interpolated where the first input leaves
# it; at_lo and at_hi are 1 where it reaches an end of the sweep. Prints the
# inputs as x_1 to x_5 and writes outcomp.txt with columns vout and err_db_1
# to err_db_5.
proc rajex::bench::outcomp {design {prelude {}}} {
    variable bound
    variable outcomp_step
    set inputs [mc_inputs $design]
    set lines [sweep_head $design "outcomp bench: output error against the voltage on iout at the five mc inputs" $prelude]
    lappend lines "" "* BIAS" {*}[bias_lines] \
        "let supply_v = {\$last}.v(vdd)" \
        "let ik = i0 / 8" \
        "let bound = [rajex::netlist::number $bound]" \
        "let step = [rajex::netlist::number $outcomp_step]" \
        "let stop = supply_v + step / 2" \
        "let points = floor(supply_v / step + 0.5) + 1"
    set all {}
    set k 0
    foreach value $inputs {
        incr k
        lappend lines "" "* INPUT $k" \
            "let level = [rajex::netlist::number $value] * i0" \
            "alter iin dc = level" \
            "dc vout 0 \$&stop \$&step" \
            "set last = \$curplot" \
            "setplot \$last" \
            "let sweep_v = \"v-sweep\"" \
            "let sweep_out = vout#branch" \
            "setplot \$results" \
            "let vout = {\$last}.sweep_v" \
            "let out_$k = {\$last}.sweep_out" \
            "destroy \$last" \
            "let done = done + (length(out_$k) eq points)" \
            {*}[error_lines _$k [rajex::netlist::number $value]] \
            "let x_$k = [rajex::netlist::number $value]"
        lappend all within_$k
    }
    lappend lines "" "* COMPLIANCE" \
        "let inside = [join $all { * }]" \
        "let mid = floor(supply_v / 2 / step + 0.5)" \
        "let done = done + (inside\[mid\] gt 0.5)"
    lappend lines {*}[compliance_lines [llength $inputs]]
    lappend lines {*}[block {
setplot new
let vout = {$results}.vout
    }]
    # An output at or below zero has no error in dB, and is written as -100 dB
    for {set k 1} {$k <= [llength $inputs]} {incr k} {
        lappend lines "let err_db_$k = {\$results}.error_db_$k - 100 * (1 - {\$results}.positive_$k)"
    }
    lappend lines "wrdata outcomp.txt [join [lmap name $all {string map {within_ err_db_} $name}]]" "setplot \$results"
    lappend lines {*}[figure_block outcomp [expr {[llength $inputs] + 2}] [outcomp_figures]]
    return "[join $lines \n]\n"
}

# Both ends of the in-bound interval around point mid
proc rajex::bench::compliance_lines {count} {
    set lines [block {
let inner = mid
while inner gt 0
  if inside[inner - 1] lt 0.5
    break
  end
  let inner = inner - 1
end
let at_lo = inner eq 0
let vout_lo = vout[0]
if inner gt 0
  let outer = inner - 1
    }]
    lappend lines {*}[lmap line [edge_lines $count] {string cat "  " $line}]
    lappend lines {*}[block {
  let vout_lo = edge_v
end
let inner = mid
while inner lt length(vout) - 1
  if inside[inner + 1] lt 0.5
    break
  end
  let inner = inner + 1
end
let at_hi = inner eq length(vout) - 1
let vout_hi = vout[length(vout) - 1]
if inner lt length(vout) - 1
  let outer = inner + 1
    }]
    lappend lines {*}[lmap line [edge_lines $count] {string cat "  " $line}]
    lappend lines "  let vout_hi = edge_v" "end"
}

proc rajex::bench::outcomp_figures {} {
    variable mc_count
    set names {vout_lo vout_hi at_lo at_hi}
    for {set k 1} {$k <= $mc_count} {incr k} {
        lappend names x_$k
    }
    return $names
}

# Input levels of the settle bench in x: below and above the threshold of
# the first upper segment to turn on, and a step of the same size within
# its on region. The swing shrinks, in hundredths, until the on region's
# step ends a swing short of the next upper threshold. A linear segment
# turns on where s Iin = I_seg, and a quadratic one at its knee, where
# s Iin = I_seg - 4 I0a with I0a = Ma/32 of I0.
proc rajex::bench::settle_levels {design} {
    variable settle_swing
    if {![dict exists $design segments]} {
        error "the settle bench needs the design's segments"
    }
    set thresholds {}
    set number 0
    foreach segment [dict get $design segments] {
        incr number
        if {[catch {dict get $segment side} side] || $side ne "upper"} {
            continue
        }
        lappend thresholds [segment_threshold $number $segment]
    }
    if {[llength $thresholds] == 0} {
        error "the settle bench needs an upper segment, and the design has none"
    }
    set thresholds [lsort -real $thresholds]
    set first [lindex $thresholds 0]
    set swing $settle_swing
    if {[llength $thresholds] > 1} {
        set swing [expr {min($swing, floor(100 * ([lindex $thresholds 1] - $first) / 4) / 100.0)}]
    }
    if {$swing < 0.01} {
        error "the settle bench needs the first two upper thresholds 0.04 or more apart, and they lie at x = [format %.4f $first] and [format %.4f [lindex $thresholds 1]]"
    }
    list [expr {$first - $swing}] [expr {$first + $swing}] [expr {$first + 3 * $swing}]
}

proc rajex::bench::segment_threshold {number segment} {
    foreach key {type i_seg scale} {
        if {![dict exists $segment $key]} {
            error "segment $number has no $key"
        }
    }
    set i_seg [dict get $segment i_seg]
    set scale [dict get $segment scale]
    if {![string is double -strict $i_seg] || ![string is double -strict $scale] || $scale <= 0} {
        error "segment $number's i_seg '$i_seg' and scale '$scale' must be numbers, the scale above zero"
    }
    switch -- [dict get $segment type] {
        linear {
            return [expr {$i_seg / $scale}]
        }
        quadratic {
            if {[catch {dict get $segment units ma} units] || ![string is integer -strict $units] || $units < 1} {
                error "quadratic segment $number has no whole count of Ma units"
            }
            return [expr {($i_seg - 4 * $units / 32.0) / $scale}]
        }
        default {
            error "segment $number has the unknown type '[dict get $segment type]'"
        }
    }
}

# Settling of the output after the edge that starts at t_edge, to within 1%
# of its value at t_end: from the middle of the edge to where it last left
# that band, interpolated. Adds one to done when the output left the band
# and settled before 80% of the hold.
proc rajex::bench::settle_edge_lines {name t_edge t_end edge} {
    string map [list @NAME@ $name @EDGE@ [rajex::netlist::number $t_edge] \
        @END@ [rajex::netlist::number $t_end] @RISE@ [rajex::netlist::number $edge]] [block {
let final_index = vecmax((instant le @END@) * index)
let final = out[final_index]
let band = 0.01 * abs(final)
let outside = (instant ge @EDGE@) * (instant le @END@) * (abs(out - final) gt band)
let j = vecmax(outside * index)
let d0 = abs(out[j] - final)
let d1 = abs(out[j + 1] - final)
let moment = instant[j] + (instant[j + 1] - instant[j]) * (d0 - band) / (d0 - d1)
let @NAME@ = 1e9 * (moment - @EDGE@ - @RISE@ / 2)
let done = done + (outside[j] gt 0.5) * (@NAME@ lt 0.8e9 * (@END@ - @EDGE@))
    }]
}

# The settle bench's edges, each {start level figure}: the time its input
# edge starts, the level it steps to and the figure that times it, or ""
# for the step that only returns the input to x_above
proc rajex::bench::settle_steps {} {
    variable settle_start
    variable settle_hold
    set steps {}
    set index 0
    foreach {level figure} {x_above settle_up_ns x_below settle_down_ns x_above "" x_on settle_on_up_ns x_above settle_on_down_ns} {
        lappend steps [list [expr {$settle_start + $index * $settle_hold}] $level $figure]
        incr index
    }
    return $steps
}

# Steps of Iin across the first segment's threshold and back, then by as
# much within its on region and back, each edge 1 ns long and held 500 ns. gdrv
# draws x times its gain out of iin, and its gain is set to I0 once the
# bias point has read it. Writes settle.txt with columns time, iin and iout.
proc rajex::bench::settle {design {prelude {}}} {
    variable viref
    variable settle_edge
    variable settle_hold
    lassign [settle_levels $design] below above on
    set levels [dict create x_below $below x_above $above x_on $on]
    set level $below
    set pwl [list 0 [rajex::netlist::number $level]]
    foreach step [settle_steps] {
        lassign $step t name
        set next [dict get $levels $name]
        lappend pwl [rajex::netlist::number $t] [rajex::netlist::number $level] \
            [rajex::netlist::number [expr {$t + $settle_edge}]] [rajex::netlist::number $next]
        set level $next
    }
    set stop [expr {$t + $settle_hold}]
    lappend pwl [rajex::netlist::number $stop] [rajex::netlist::number $level]
    set lines [exp_head $design "settle bench: output settling for input steps across the first segment's threshold" $prelude]
    lappend lines \
        "viref iref 0 [rajex::netlist::number $viref]" \
        "vxs xs 0 pwl([join $pwl])" \
        "gdrv iin 0 xs 0 0" \
        {*}[control_lines] \
        "set wr_vecnames" \
        "set wr_singlescale"
    lappend lines "" "* BIAS" {*}[bias_lines] "alter gdrv gain = i0"
    lappend lines "" "* TRANSIENT" \
        "tran 0.1n [rajex::netlist::number $stop] 0 0.2n" \
        "set last = \$curplot" \
        "setplot \$last" \
        "let iin = v(xs) * {\$results}.i0" \
        "let iout = vout#branch" \
        "wrdata settle.txt iin iout" \
        "setplot \$results" \
        "let instant = {\$last}.time" \
        "let out = {\$last}.iout" \
        "let index = vector(length(instant))"
    foreach step [settle_steps] {
        lassign $step t_edge level name
        if {$name ne ""} {
            lappend lines "" {*}[settle_edge_lines $name $t_edge [expr {$t_edge + $settle_hold}] $settle_edge]
        }
    }
    lappend lines \
        "let x_below = [rajex::netlist::number $below]" \
        "let x_above = [rajex::netlist::number $above]" \
        "let x_on = [rajex::netlist::number $on]"
    lappend lines {*}[figure_block settle 5 [settle_figures]]
    return "[join $lines \n]\n"
}

proc rajex::bench::settle_figures {} {
    list settle_up_ns settle_down_ns settle_on_up_ns settle_on_down_ns x_below x_above x_on
}
