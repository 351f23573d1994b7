package provide rajex::schematic 0.1
package require rajex::kit
package require rajex::netlist

namespace eval rajex::schematic {
    namespace export write netlist direction symbol_pins

    # The files name this release so that a rebuild matches the committed copy
    variable version "xschem version=3.4.7 file_version=1.2"
    variable generator "* Written by rajex::schematic from the design file"

    # Device symbols by kit
    variable symbols {
        sky130 {library sky130_fd_pr prefix sky130_fd_pr__}
    }

    # SCHEMATIC PLACES
    # Pfets on the upper row and nfets below, each copy beside its reference
    variable places {
        quad_cell {
            M3 {0 -220}  M1 {360 -220}  M5 {720 -220}
            M4 {0 0}     M2 {360 0}     M6 {720 0}
        }
        taylor_core {
            M3 {0 -220}  M8 {360 -220}  M9 {720 -220}  M1 {1080 -220}  M5 {1440 -220}  M11 {1800 -220}  M7 {2160 -220}
            M4 {0 0}                                   M2 {1080 0}     M6 {1440 0}
        }
    }

    # Rows of the devices a segmented cell adds to its base. The shared pair
    # takes the first column right of the base and segment i the column after
    # it, each row holding one role, so that any mix of segments lines up.
    variable rows {
        MSP 0  MSN 1  MDF 2  MDR 3
        MF 0   MR 1   MA 2   MB 3   MT 4   MO 5   MD 6   ME 7
    }
    variable pitch {360 220} ;# column and row spacing of the added devices

    # Terminal offsets of the kit's symbols, the way a stub leaves each and
    # its length. Body stubs run past the size text beside the symbol.
    variable pins {
        pfet {source {20 -30 up 20} gate {-20 0 left 20} body {20 0 right 100} drain {20 30 down 20}}
        nfet {drain {20 -30 up 20} gate {-20 0 left 20} body {20 0 right 100} source {20 30 down 20}}
    }

    # Port pins as xschem device symbols
    variable directions {
        quad_cell {vdd iopin vddb iopin vss iopin x ipin irise opin ifall opin}
        exp_cell {vdd iopin vddb iopin vss iopin iin ipin iout opin iref opin}
    }

    # SYMBOL PINS
    # Supplies on top and bottom, the input on the left, outputs on the right
    variable outline {
        quad_cell {
            vdd   {-20 -80 -20 -60 up}
            vddb  {20 -80 20 -60 up}
            vss   {0 80 0 60 down}
            x     {-120 0 -100 0 left}
            irise {120 -20 100 -20 right}
            ifall {120 20 100 20 right}
        }
        exp_cell {
            vdd   {-20 -80 -20 -60 up}
            vddb  {20 -80 20 -60 up}
            vss   {0 80 0 60 down}
            iin   {-120 0 -100 0 left}
            iout  {120 -20 100 -20 right}
            iref  {120 20 100 20 right}
        }
    }

    # The Taylor core alone has the segmented cell's pins
    dict set directions taylor_core [dict get $directions exp_cell]
    dict set outline taylor_core [dict get $outline exp_cell]
}

# lab_pin rotation and flip that keep the label text outside the stub
proc rajex::schematic::label_turn {way} {
    return [dict get {left {0 0} right {0 1} up {1 0} down {3 0}} $way]
}

proc rajex::schematic::kit_symbols {kit} {
    variable symbols
    if {![dict exists $symbols $kit]} {
        error "no xschem device symbols known for kit '$kit'"
    }
    return [dict get $symbols $kit]
}

proc rajex::schematic::write {design folder {cell quad_cell}} {
    set devices [rajex::netlist::devices $design $cell]
    set library [kit_symbols [dict get $design kit]]
    set at [arrangement $cell $devices]
    set schematic [schematic_text $cell $devices $library $at]
    set symbol [symbol_text $cell]
    file mkdir $folder
    save [file join $folder $cell.sch] $schematic
    save [file join $folder $cell.sym] $symbol
}

# Writes through a temporary file, so a failed write leaves no partial file
proc rajex::schematic::save {path text} {
    set temporary $path.tmp[pid]
    set out [open $temporary w]
    fconfigure $out -translation lf
    puts -nonewline $out $text
    close $out
    file rename -force $temporary $path
}

proc rajex::schematic::header {} {
    variable version
    variable generator
    return "v {$version\n$generator\n}\nG {}\n"
}

# Device places of a cell: its own table, or its base's table with the
# added devices placed by role
proc rajex::schematic::arrangement {cell devices} {
    variable places
    if {[dict exists $places $cell]} {
        return [dict get $places $cell]
    }
    set entry [rajex::netlist::known $cell]
    if {![dict exists $entry base] || ![dict exists $places [dict get $entry base]]} {
        error "no schematic places for cell '$cell'"
    }
    set base [dict get $places [dict get $entry base]]
    return [dict merge $base [added_places $base $devices]]
}

# The shared pair and the segments, in columns right of the base's devices.
# A name that fits no role gets no place and fails in the schematic writer.
proc rajex::schematic::added_places {base devices} {
    variable rows
    variable pitch
    lassign $pitch across down
    set xs [lmap {name place} $base {lindex $place 0}]
    set ys [lmap {name place} $base {lindex $place 1}]
    set right [tcl::mathfunc::max {*}$xs]
    set top [tcl::mathfunc::min {*}$ys]

    set result [dict create]
    foreach name [dict keys $devices] {
        if {[dict exists $base $name]} {
            continue
        }
        if {[regexp {^(MS[PN]|MD[RF])$} $name]} {
            set role $name
            set column 0
        } elseif {![regexp {^(M[RFTABODE])([1-9][0-9]*)$} $name -> role column]} {
            continue
        }
        dict set result $name [list [expr {$right + ($column + 1) * $across}] \
            [expr {$top + [dict get $rows $role] * $down}]]
    }
    return $result
}

proc rajex::schematic::schematic_text {cell devices library at} {
    variable pins
    variable directions

    set text [header]
    append text "K {}\nV {}\nS {}\nE {}\n"
    set wires {}
    set labels {}
    set instances {}
    set count 0

    # Device terminals
    dict for {name device} $devices {
        if {![dict exists $at $name]} {
            error "cell $cell has no schematic place for device $name"
        }
        lassign [dict get $at $name] x0 y0
        set kind [dict get $device kind]
        dict for {pin place} [dict get $pins $kind] {
            lassign $place dx dy way stub
            set net [dict get $device $pin]
            set x1 [expr {$x0 + $dx}]
            set y1 [expr {$y0 + $dy}]
            lassign [dict get {left {-1 0} right {1 0} up {0 -1} down {0 1}} $way] sx sy
            set x2 [expr {$x1 + $sx * $stub}]
            set y2 [expr {$y1 + $sy * $stub}]
            lappend wires "N $x1 $y1 $x2 $y2 {lab=$net}"
            lassign [label_turn $way] turn flip
            incr count
            lappend labels "C {devices/lab_pin.sym} $x2 $y2 $turn $flip {name=l$count sig_type=std_logic lab=$net}"
        }

        set model [dict get $device model]
        set prefix [dict get $library prefix]
        if {[string first $prefix $model] != 0} {
            error "device model $model has no symbol in [dict get $library library]"
        }
        set short [string range $model [string length $prefix] end]
        set properties [list "name=$name"]
        foreach key {L W nf} {
            lappend properties "$key=[rajex::netlist::number [dict get $device $key]]"
        }
        lappend properties "mult=1" "model=$short" "spiceprefix=X"
        lappend instances "C {[dict get $library library]/$short.sym} $x0 $y0 0 0 {[join $properties \n]\n}"
    }

    # Port pins
    set y -240
    set index 0
    foreach port [rajex::netlist::ports $cell] {
        incr index
        set symbol [dict get $directions $cell $port]
        set x [expr {$symbol eq "ipin" ? -240 : -280}]
        lappend instances "C {devices/$symbol.sym} $x $y 0 0 {name=p$index lab=$port}"
        incr y 40
    }

    append text [join $wires \n] \n [join $instances \n] \n [join $labels \n] \n
    return $text
}

# SYMBOL

# A port's direction on the symbol (in, out or inout)
proc rajex::schematic::direction {cell port} {
    variable directions
    return [dict get {iopin inout ipin in opin out} [dict get $directions $cell $port]]
}

# Pins of an xschem symbol, in its pin order: a list of {name direction}
proc rajex::schematic::symbol_pins {path} {
    if {![file readable $path]} {
        error "symbol $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set pins {}
    foreach line [split $text \n] {
        if {[string match {B 5 *} $line]} {
            if {![regexp {name=(\S+)} $line -> name] || ![regexp {dir=(\S+)} $line -> dir]
                || ![regexp {sim_pinnumber=(\d+)} $line -> order]} {
                error "symbol $path has a pin without name, dir or sim_pinnumber: $line"
            }
            lappend pins [list $order $name [string trimright $dir "\}"]]
        }
    }
    if {[llength $pins] == 0} {
        error "symbol $path has no pins"
    }
    lmap pin [lsort -integer -index 0 $pins] {lrange $pin 1 2}
}

proc rajex::schematic::symbol_text {cell} {
    variable outline
    set text [header]
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"

    # Body
    append text "L 4 -100 -60 100 -60 {}\nL 4 100 -60 100 60 {}\n"
    append text "L 4 100 60 -100 60 {}\nL 4 -100 60 -100 -60 {}\n"

    # Pins
    set number 0
    foreach port [rajex::netlist::ports $cell] {
        lassign [dict get $outline $cell $port] x1 y1 x2 y2 way
        set dir [direction $cell $port]
        append text "L 4 $x1 $y1 $x2 $y2 {}\n"
        append text "B 5 [expr {$x1 - 2.5}] [expr {$y1 - 2.5}] [expr {$x1 + 2.5}] [expr {$y1 + 2.5}]\
            {name=$port dir=$dir sim_pinnumber=[incr number]}\n"
        set where [dict get {
            up {0 5 0 0 {hcenter=true}} down {0 -20 0 0 {hcenter=true}}
            left {5 -6 0 0 {}} right {-5 -6 0 1 {}}
        } $way]
        lassign $where tx ty turn flip style
        append text "T {$port} [expr {$x2 + $tx}] [expr {$y2 + $ty}] $turn $flip 0.2 0.2 {$style}\n"
    }
    append text "T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}\n"
    append text "T {@name} -100 -78 0 0 0.2 0.2 {}\n"
    return $text
}

# NETLIST
proc rajex::schematic::netlist {kit folder {cell quad_cell}} {
    set ports [join [rajex::netlist::ports $cell]]
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set schematic [file join $folder $cell.sch]
    if {![file readable $schematic]} {
        error "schematic $schematic is missing"
    }
    set rc [dict get [rajex::kit::get $kit] xschemrc]
    if {$rc eq "" || ![file readable $rc]} {
        error "kit $kit has no readable xschemrc '$rc'"
    }
    set folder [file normalize $folder]
    file copy -force $rc [file join $folder xschemrc]
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        error "HOME is not set"
    }
    # xschem can exit without a netlist when HOME has no .xschem folder
    file mkdir [file join $::env(HOME) .xschem]
    set spice [file join $folder $cell.spice]
    file delete $spice

    # top_is_subckt makes the netlist a .subckt, whose ports take the order
    # of the symbol beside the schematic
    set here [pwd]
    cd $folder
    set failed [catch {
        exec xschem -n -s -q -x --rcfile ./xschemrc \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $folder $cell.sch 2>@1
    } output options]
    cd $here
    set log [file join $folder $cell.xschem.log]
    set out [open $log w]
    puts -nonewline $out $output
    close $out
    if {$failed} {
        set status [lindex [dict get $options -errorcode] end]
        error "xschem failed on $schematic with status $status (see $log)"
    }
    if {![file readable $spice]} {
        error "xschem wrote no netlist in $folder (see $log)"
    }

    set in [open $spice]
    set text [read $in]
    close $in
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*?)\\s*\$" $text -> pins]} {
        error "xschem netlist $spice has no .subckt $cell"
    }
    if {[join $pins] ne $ports} {
        error "xschem netlist $spice has ports '$pins', not '$ports'"
    }
    if {![regexp -line {^X\S+\s} $text]} {
        error "xschem netlist $spice holds no device"
    }
    return $spice
}
