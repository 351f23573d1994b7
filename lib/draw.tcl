package provide rajex::draw 0.1
package require rajex::options
package require rajex::kit
package require rajex::design
package require rajex::netlist
package require rajex::schematic
package require rajex::layout
package require rajex::bench
package require rajex::derive

namespace eval rajex::draw {
    namespace export run

    variable cells {quad_cell exp_cell}
    variable benches {quad_cell dc dc_iref ac ac_inputs ac_sweep outcomp settle mc}
    variable abstracts {exp_cell}  ;# cells whose LEF is a committed view
}

proc rajex::draw::run {argv} {
    variable cells
    variable benches
    variable abstracts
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
    set segmented [segmented $design [file join design $name segments.tcl]]
    set build [file join build $name]

    # SCHEMATICS AND NETLISTS
    set views [file join $build xschem]
    set netlists [file join $build netlist]
    file mkdir $views $netlists
    foreach cell $cells {
        set sized [expr {$cell eq "exp_cell" ? $segmented : $design}]
        rajex::schematic::write $sized $views $cell
        rajex::schematic::netlist $name $views $cell
        save [file join $netlists $cell.spice] [rajex::netlist::cell $sized $cell]
    }

    # BENCHES
    set decks [file join $build benches]
    file mkdir $decks
    foreach bench $benches {
        set sized [expr {$bench eq "quad_cell" ? $design : $segmented}]
        save [file join $decks $bench.sp] [rajex::bench::$bench $sized]
    }

    # LAYOUTS
    set written {}
    foreach cell $cells {
        set sized [expr {$cell eq "exp_cell" ? $segmented : $design}]
        set gds [rajex::layout::draw $sized [file join $build layout] $cell]
        lappend written $gds [file rootname $gds].lef
    }

    if {[dict get $options o] eq "design"} {
        set committed [file join xschem $name]
        file mkdir $committed
        foreach cell $cells {
            foreach view [list $cell.sch $cell.sym] {
                file copy -force [file join $views $view] [file join $committed $view]
            }
        }
        puts "wrote the schematics and symbols in $committed"
        set committed [file join benches $name]
        file mkdir $committed
        foreach bench $benches {
            file copy -force [file join $decks $bench.sp] [file join $committed $bench.sp]
        }
        puts "wrote the benches in $committed"
        set committed [file join lef $name]
        file mkdir $committed
        foreach cell $abstracts {
            file copy -force [file join $build layout $cell.lef] [file join $committed $cell.lef]
        }
        puts "wrote the abstracts in $committed"
    }
    puts "wrote the views in $views, the netlists in $netlists, the benches in $decks and [join $written {, }]"
}

# The core design with the segments file's pair and segments, checked
# whole before anything is written. The Monte Carlo inputs lie at fixed
# parts of the segmented range at tt, as derive places the core's.
proc rajex::draw::segmented {design path} {
    if {![file exists $path]} {
        error "exp_cell needs the segments file $path; run segment -o design first"
    }
    set segments [rajex::design::read $path]
    rajex::design::require $segments $path {pair segments ranges}
    dict set design pair [dict get $segments pair]
    dict set design segments [dict get $segments segments]
    if {[catch {rajex::netlist::devices $design exp_cell} message]} {
        error "design file $path is garbled: [lindex [split $message \n] 0]"
    }
    if {[catch {dict get $segments ranges tt} range]
            || [catch {rajex::derive::mc_inputs $range} inputs]} {
        error "design file $path is garbled: it has no in-bound range at tt"
    }
    dict set design mc_inputs $inputs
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
