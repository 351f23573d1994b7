package provide rajex::netlist 0.1
package require rajex::kit

namespace eval rajex::netlist {
    namespace export quad_cell exp_cell cell cells fingers finger_line multiples devices compare ports terminals

    # CELLS
    # Ports in the order of the symbol, and each device's kind and nets. A
    # device marked optional is drawn only when the design gives it units.
    variable cells {
        quad_cell {
            ports {vdd vddb vss x irise ifall}
            terminals {
                M1 {kind pfet drain x     gate x    source vdd  body vdd}
                M2 {kind nfet drain x     gate x    source vss  body vss}
                M3 {kind pfet drain bias  gate bias source vddb body vdd}
                M4 {kind nfet drain bias  gate bias source vss  body vss}
                M5 {kind pfet drain irise gate x    source vdd  body vdd}
                M6 {kind nfet drain ifall gate x    source vss  body vss}
            }
        }
        taylor_core {
            ports {vdd vddb vss iin iout iref}
            terminals {
                M1  {kind pfet drain iin  gate iin  source vdd  body vdd}
                M2  {kind nfet drain iin  gate iin  source vss  body vss}
                M3  {kind pfet drain bias gate bias source vddb body vdd}
                M4  {kind nfet drain bias gate bias source vss  body vss}
                M5  {kind pfet drain iout gate iin  source vdd  body vdd}
                M6  {kind nfet drain fall gate iin  source vss  body vss}
                M11 {kind pfet drain fall gate fall source vdd  body vdd}
                M7  {kind pfet drain iout gate fall source vdd  body vdd}
                M8  {kind pfet drain iref gate bias source vdd  body vdd}
                M9  {kind pfet drain iout gate bias source vdd  body vdd optional 1}
            }
        }
        exp_cell {
            ports {vdd vddb vss iin iout iref}
            base taylor_core
        }
    }

    variable diffusion 0.29 ;# drain or source length beside a finger, as the kit's xschem symbols take it (um)
}

proc rajex::netlist::cells {} {
    variable cells
    return [dict keys $cells]
}

proc rajex::netlist::known {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no cell '$cell'; the cells are [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $cell]
}

proc rajex::netlist::ports {{cell quad_cell}} {
    return [dict get [known $cell] ports]
}

# Kinds and nets of every device of a cell, optional ones included. A cell
# with a base takes the base's devices and the segments of the design.
proc rajex::netlist::terminals {{cell quad_cell} {design {}}} {
    set entry [known $cell]
    if {![dict exists $entry base]} {
        return [dict get $entry terminals]
    }
    foreach key {pair segments} {
        if {![dict exists $design $key]} {
            error "design has no $key; $cell takes the segments file"
        }
    }
    set terminals [terminals [dict get $entry base]]
    dict for {name nets} [segment_terminals [dict get $design pair] [dict get $design segments]] {
        dict set terminals $name $nets
    }
    return $terminals
}

# SEGMENTS
# The shared pair on X copies the rising and falling currents into the diodes
# MDR and MDF. The rising side's nfets (MDR and every MR) may have counts of
# their own (diode_rise, copy_rise) and a longer channel (length_rise),
# because their small unit sets most of the mismatch at the top of the
# range. Segment i copies both into its node z<i>, where they meet the
# threshold from the bias branch, so that I_seg - s Iin flows into z<i>. A
# linear segment has one diode there (MA<i>, a pfet, on the upper side; MB<i>,
# an nfet, on the lower side); a quadratic one has both. MO<i> copies the
# side's diode into the output, or through the turning mirror MD<i> and ME<i>
# where the direction needs the other kind.
proc rajex::netlist::segment_terminals {pair segments} {
    foreach key {units diode} {
        if {![dict exists $pair $key]} {
            error "the segments' pair has no $key"
        }
    }
    set terminals [dict create \
        MSP [list kind pfet drain sr gate iin source vdd body vdd units [dict get $pair units]] \
        MSN [list kind nfet drain sf gate iin source vss body vss units [dict get $pair units]] \
        MDR [list kind nfet drain sr gate sr source vss body vss units [rising $pair diode] {*}[rise_length $pair]] \
        MDF [list kind pfet drain sf gate sf source vdd body vdd units [dict get $pair diode]]]
    set rails {pfet vdd nfet vss}
    set index 0
    foreach segment $segments {
        incr index
        if {[catch {dict size $segment}]} {
            error "segment $index is garbled: not a dict"
        }
        foreach key {type side direction i_seg units} {
            if {![dict exists $segment $key]} {
                error "segment $index has no $key"
            }
        }
        set type [dict get $segment type]
        set side [dict get $segment side]
        set direction [dict get $segment direction]
        set units [dict get $segment units]
        if {$type ni {linear quadratic}} {
            error "segment $index: type '$type' is neither linear nor quadratic"
        }
        if {$side ni {upper lower}} {
            error "segment $index: side '$side' is neither upper nor lower"
        }
        if {$direction ni {in out}} {
            error "segment $index: direction '$direction' is neither in nor out"
        }
        set diodes [dict get {linear,upper {ma} linear,lower {mb} quadratic,upper {ma mb} quadratic,lower {ma mb}} $type,$side]
        set needed [list copy threshold out {*}$diodes]
        set turned [expr {($side eq "upper") != ($direction eq "in")}]
        if {$turned} {
            lappend needed turn
        }
        foreach key $needed {
            if {[catch {dict exists $units $key} known] || !$known} {
                error "segment $index has no $key unit count"
            }
        }
        set i_seg [dict get $segment i_seg]
        if {![string is double -strict $i_seg] || $i_seg == 0} {
            error "segment $index: I_seg/I0 '$i_seg' must be a number other than zero"
        }

        set z z$index
        set threshold [expr {$i_seg > 0 ? "pfet" : "nfet"}]
        dict set terminals MR$index [list kind nfet drain $z gate sr source vss body vss units [rising $units copy] \
            {*}[rise_length $pair]]
        dict set terminals MF$index [list kind pfet drain $z gate sf source vdd body vdd units [dict get $units copy]]
        dict set terminals MT$index [list kind $threshold drain $z gate bias source [dict get $rails $threshold] \
            body [dict get $rails $threshold] units [dict get $units threshold]]
        if {"ma" in $diodes} {
            dict set terminals MA$index [list kind pfet drain $z gate $z source vdd body vdd units [dict get $units ma]]
        }
        if {"mb" in $diodes} {
            dict set terminals MB$index [list kind nfet drain $z gate $z source vss body vss units [dict get $units mb]]
        }
        set kind [expr {$side eq "upper" ? "pfet" : "nfet"}]
        set other [expr {$kind eq "pfet" ? "nfet" : "pfet"}]
        set drain [expr {$turned ? "t$index" : "iout"}]
        dict set terminals MO$index [list kind $kind drain $drain gate $z source [dict get $rails $kind] \
            body [dict get $rails $kind] units [dict get $units out]]
        if {$turned} {
            dict set terminals MD$index [list kind $other drain t$index gate t$index source [dict get $rails $other] \
                body [dict get $rails $other] units [dict get $units turn]]
            dict set terminals ME$index [list kind $other drain iout gate t$index source [dict get $rails $other] \
                body [dict get $rails $other] units [dict get $units turn]]
        }
    }
    return $terminals
}

# The rising side's count of a diode or copy, where it has one of its own
proc rajex::netlist::rising {counts key} {
    if {[dict exists $counts ${key}_rise]} {
        return [dict get $counts ${key}_rise]
    }
    dict get $counts $key
}

# The rising side's channel length as a terminal entry, where the pair gives one
proc rajex::netlist::rise_length {pair} {
    if {[dict exists $pair length_rise]} {
        return [list l [dict get $pair length_rise]]
    }
    return {}
}

# A device's own width or length: a finite number of at least the unit's, on
# the 0.005 um drawing grid
proc rajex::netlist::own_size {value least what unit} {
    if {![string is double -strict $value] || $value != $value || $value == Inf || $value < $least
            || abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
        error "$what '$value'; it needs a number of at least the $unit $least, on the 0.005 um grid"
    }
    return $value
}

# One dict per device of the cell: kit model, nets and instance parameters.
# An optional device that the design leaves out, or gives no units, is left
# out here too.
proc rajex::netlist::devices {design {cell quad_cell}} {
    variable diffusion
    set terminals [terminals $cell $design]

    foreach key {kit unit devices} {
        if {![dict exists $design $key]} {
            error "design has no $key"
        }
    }
    set kit [rajex::kit::get [dict get $design kit]]
    set unit [dict get $design unit]
    set sizes [dict get $design devices]
    if {[catch {dict size $unit}] || [catch {dict size $sizes}]} {
        error "design is garbled: unit and devices must be dicts"
    }

    # Unit fingers
    set finger [dict create]
    foreach kind {pfet nfet} {
        if {![dict exists $unit $kind w] || ![dict exists $unit $kind l]} {
            error "design has no $kind unit (w and l)"
        }
        foreach {key least} [list w [dict get $kit wmin] l [dict get $kit lmin]] {
            set value [dict get $unit $kind $key]
            if {![string is double -strict $value]} {
                error "$kind unit $key '$value' is not a number"
            }
            if {$value < $least} {
                error "$kind unit $key $value is below the kit's least $key $least"
            }
            dict set finger $kind $key $value
        }
    }

    # Devices
    set result [dict create]
    dict for {name nets} $terminals {
        set kind [dict get $nets kind]
        if {[dict exists $nets units]} {
            # A segment device: any whole count, as the layout splits an odd one
            # into halves a finger apart
            set units [dict get $nets units]
            if {![regexp {^[1-9][0-9]*$} $units]} {
                error "device $name has '$units' units; it needs a whole count of at least 1"
            }
        } else {
            if {[dict exists $nets optional]
                    && (![dict exists $sizes $name units] || [dict get $sizes $name units] eq "0")} {
                continue
            }
            if {![dict exists $sizes $name]} {
                error "design has no device $name"
            }
            if {![dict exists $sizes $name kind] || [dict get $sizes $name kind] ne $kind} {
                error "device $name must be a $kind"
            }
            if {![dict exists $sizes $name units]} {
                error "device $name has no unit count"
            }
            set units [dict get $sizes $name units]
            if {![regexp {^[1-9][0-9]*$} $units] || $units % 2 != 0} {
                error "device $name has $units units; it needs an even count of at least 2, one half on each side"
            }
        }

        # A core device may have fingers wider than the unit's, drawn from the
        # same gate contact row; the diffusion grows toward the channel.
        set w [dict get $finger $kind w]
        if {![dict exists $nets units] && [dict exists $sizes $name w]} {
            set w [own_size [dict get $sizes $name w] $w "device $name has finger width" "$kind unit's"]
        }
        set l [dict get $finger $kind l]
        if {[dict exists $nets units] && [dict exists $nets l]} {
            set l [own_size [dict get $nets l] $l "device $name has length" "$kind unit's"]
        }
        set total [expr {$units * $w}]
        set drains [expr {($units + 1) / 2}]
        set sources [expr {($units + 2) / 2}]
        dict set result $name [dict create \
            kind $kind model [dict get $kit $kind] \
            drain [dict get $nets drain] gate [dict get $nets gate] \
            source [dict get $nets source] body [dict get $nets body] \
            units $units w $w l $l W $total L $l nf $units \
            ad [expr {$drains * $w * $diffusion}] \
            as [expr {$sources * $w * $diffusion}] \
            pd [expr {2 * $drains * ($w + $diffusion)}] \
            ps [expr {2 * $sources * ($w + $diffusion)}] \
            nrd [expr {$diffusion / $total}] \
            nrs [expr {$diffusion / $total}]]
    }
    return $result
}

# Short decimal text, the same on every run and machine
proc rajex::netlist::number {value} {
    set text [format %.8g $value]
    if {[string first e $text] < 0 && [string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc rajex::netlist::quad_cell {design} {
    return [cell $design quad_cell]
}

proc rajex::netlist::exp_cell {design} {
    return [cell $design exp_cell]
}

# A cell's subcircuit, each device one instance of nf fingers, as the
# schematic netlists it
proc rajex::netlist::cell {design name} {
    set lines [list ".subckt $name [join [ports $name]]"]
    dict for {device values} [devices $design $name] {
        set line "X$device"
        foreach pin {drain gate source body} {
            append line " " [dict get $values $pin]
        }
        append line " " [dict get $values model]
        foreach key {L W nf} {
            append line " $key=[number [dict get $values $key]]"
        }
        lappend lines $line
        set line "+"
        foreach key {ad as pd ps nrd nrs} {
            append line " $key=[number [dict get $values $key]]"
        }
        append line " sa=0 sb=0 sd=0"
        lappend lines $line
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# The cell as Magic extracts it, every finger a device of its own. The kit
# bins its models by the width of each device, and draws mismatch for each,
# so simulations that must agree with the extracted cell use this form.
proc rajex::netlist::fingers {design {name quad_cell}} {
    set lines [list ".subckt $name [join [ports $name]]"]
    dict for {device values} [devices $design $name] {
        for {set index 1} {$index <= [dict get $values units]} {incr index} {
            lappend lines [finger_line X${device}_$index [dict get $values drain] [dict get $values gate] \
                [dict get $values source] [dict get $values body] [dict get $values model] \
                [dict get $values w] [dict get $values l]]
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Every device one finger with m set to its unit count, or to a parameter
# where $parameters maps the device to one. Without mismatch this simulates
# as the finger form does, and segment changes its candidates' counts with
# alterparam. Only kit devices carry m.
proc rajex::netlist::multiples {design {name quad_cell} {parameters {}}} {
    set lines [list ".subckt $name [join [ports $name]]"]
    dict for {device values} [devices $design $name] {
        set count [dict get $values units]
        if {[dict exists $parameters $device]} {
            set count "{[dict get $parameters $device]}"
        }
        lappend lines "[finger_line X$device [dict get $values drain] [dict get $values gate] \
            [dict get $values source] [dict get $values body] [dict get $values model] \
            [dict get $values w] [dict get $values l]] m=$count"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# One finger, with half of each shared diffusion beside it
proc rajex::netlist::finger_line {name drain gate source body model w l} {
    variable diffusion
    set area [number [expr {$w * $diffusion / 2.0}]]
    set perimeter [number [expr {$w + $diffusion}]]
    return "$name $drain $gate $source $body $model L=[number $l] W=[number $w] nf=1\
 ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# NETGEN COMPARISON
# Returns 1 when netgen finds both cells equal in topology, pins and sizes,
# 0 when it finds a difference, and fails when it cannot decide.
proc rajex::netlist::compare {first second cell {kit sky130} {report ""}} {
    if {[auto_execok netgen] eq ""} {
        error "netgen is not on PATH"
    }
    foreach path [list $first $second] {
        if {![file readable $path]} {
            error "netlist $path is missing"
        }
        set in [open $path]
        set text [read $in]
        close $in
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+${cell}(\\s|\$)" $text]} {
            error "netlist $path has no subcircuit $cell"
        }
    }
    set setup [dict get [rajex::kit::get $kit] netgen]
    if {$setup eq "" || ![file readable $setup]} {
        error "kit $kit has no readable netgen setup '$setup'"
    }
    if {$report eq ""} {
        set report [file rootname $second].lvs.log
    }
    set first [file normalize $first]
    set second [file normalize $second]
    set report [file normalize $report]
    file delete $report

    set here [pwd]
    cd [file dirname $report]
    set failed [catch {
        exec netgen -batch lvs [list $first $cell] [list $second $cell] $setup $report 2>@1
    } output]
    cd $here
    set last [lindex [split [string trim $output] \n] end]
    if {$failed} {
        error "netgen failed comparing $first with $second: $last"
    }
    if {![file readable $report]} {
        error "netgen wrote no report comparing $first with $second: $last"
    }
    set in [open $report]
    set text [read $in]
    close $in
    return [verdict $text $report]
}

# Reads a netgen report. Netgen closes with "Circuits match uniquely" even
# when sizes or pins differ, so the lines after it and any "match uniquely
# with ..." above it decide as well.
proc rajex::netlist::verdict {text {report report}} {
    set lines [split $text \n]
    set start [lindex [lsearch -all -regexp $lines {^\s*Final result:}] end]
    if {$start eq ""} {
        error "netgen $report has no final result"
    }
    set block {}
    foreach line [lrange $lines $start end] {
        if {[string trim $line] eq ""} {
            break
        }
        lappend block [string trim $line]
    }
    set final [join $block " "]

    if {[regexp -nocase {do not match|failed|property errors|port errors} $final]} {
        return 0
    }
    if {[regexp -nocase {match uniquely with} $text]} {
        return 0
    }
    if {[regexp -nocase {Circuits match uniquely\.} $final]} {
        return 1
    }
    error "netgen $report has a final result Rajex does not know: $final"
}
