package provide rajex::draw 0.1
package require rajex::options
package require rajex::kit
package require rajex::design
package require rajex::netlist
package require rajex::schematic
package require rajex::layout
package require rajex::bench

namespace eval rajex::draw {
    namespace export run

    variable cells {quad_cell exp_cell}
    variable benches {quad_cell dc dc_iref ac mc}
    variable segment_benches {dc ac} ;# written for exp_seg as seg_dc and seg_ac
}

proc rajex::draw::run {argv} {
    variable cells
    variable benches
    variable segment_benches
    set options [rajex::options::parse draw $argv [dict create kit "" o build] "-kit K \[-o build|design\]"]
    if {[dict get $options o] ni {build design}} {
        error "draw: -o takes build or design"
    }
    set kit [rajex::kit::get [dict get $options kit]]
    set name [dict get $kit name]
    set source [file join design $name core.tcl]
    set design [rajex::design::read $source]
    rajex::design::require $design $source {kit unit devices weights mc_inputs}
    if {[dict get $design kit] ne $name} {
        error "draw: $source is for kit [dict get $design kit], not $name"
    }
    set build [file join build $name]

    # Segments, when the kit has them
    set schematic_cells $cells
    set segmented $design
    set segments [file join design $name segments.tcl]
    if {[file exists $segments]} {
        set segmented [segmented $design $segments]
        lappend schematic_cells exp_seg
    }

    # SCHEMATICS AND NETLISTS
    set views [file join $build xschem]
    set netlists [file join $build netlist]
    file mkdir $views $netlists
    foreach cell $schematic_cells {
        set sized [expr {$cell eq "exp_seg" ? $segmented : $design}]
        rajex::schematic::write $sized $views $cell
        rajex::schematic::netlist $name $views $cell
        save [file join $netlists $cell.spice] [rajex::netlist::cell $sized $cell]
    }

    # BENCHES
    set decks [file join $build benches]
    file mkdir $decks
    set written_benches $benches
    foreach bench $benches {
        save [file join $decks $bench.sp] [rajex::bench::$bench $design]
    }
    if {"exp_seg" in $schematic_cells} {
        foreach bench $segment_benches {
            save [file join $decks seg_$bench.sp] [rajex::bench::$bench [dict merge $segmented {cell exp_seg}]]
            lappend written_benches seg_$bench
        }
    }

    # LAYOUTS
    set written {}
    foreach cell $cells {
        lappend written [rajex::layout::draw $design [file join $build layout] $cell]
    }

    if {[dict get $options o] eq "design"} {
        set committed [file join xschem $name]
        file mkdir $committed
        foreach cell $schematic_cells {
            foreach view [list $cell.sch $cell.sym] {
                file copy -force [file join $views $view] [file join $committed $view]
            }
        }
        puts "wrote the schematics and symbols in $committed"
        set committed [file join benches $name]
        file mkdir $committed
        foreach bench $written_benches {
            file copy -force [file join $decks $bench.sp] [file join $committed $bench.sp]
        }
        puts "wrote the benches in $committed"
    }
    puts "wrote the views in $views, the netlists in $netlists, the benches in $decks and [join $written {, }]"
}

# The core design with the segments file's pair and segments, checked
# whole before anything is written
proc rajex::draw::segmented {design path} {
    set segments [rajex::design::read $path]
    rajex::design::require $segments $path {pair segments}
    dict set design pair [dict get $segments pair]
    dict set design segments [dict get $segments segments]
    if {[catch {rajex::netlist::devices $design exp_seg} message]} {
        error "design file $path is garbled: [lindex [split $message \n] 0]"
    }
    return $design
}

# Writes through a temporary file, so a failed write leaves no partial file
proc rajex::draw::save {path text} {
    set temporary $path.tmp[pid]
    set out [open $temporary w]
    puts -nonewline $out $text
    close $out
    file rename -force $temporary $path
}
