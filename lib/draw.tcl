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
}

proc rajex::draw::run {argv} {
    set options [rajex::options::parse draw $argv [dict create kit "" o build] "-kit K \[-o build|design\]"]
    if {[dict get $options o] ni {build design}} {
        error "draw: -o takes build or design"
    }
    set kit [rajex::kit::get [dict get $options kit]]
    set name [dict get $kit name]
    set source [file join design $name core.tcl]
    set design [rajex::design::read $source]
    rajex::design::require $design $source {kit unit devices weights}
    if {[dict get $design kit] ne $name} {
        error "draw: $source is for kit [dict get $design kit], not $name"
    }
    set build [file join build $name]

    # SCHEMATIC AND NETLISTS
    set views [file join $build xschem]
    file mkdir $views
    rajex::schematic::write $design $views
    rajex::schematic::netlist $name $views
    set netlists [file join $build netlist]
    file mkdir $netlists
    set out [open [file join $netlists quad_cell.spice] w]
    puts -nonewline $out [rajex::netlist::quad_cell $design]
    close $out

    # BENCH
    set benches [file join $build benches]
    file mkdir $benches
    set deck [rajex::bench::quad_cell $design]
    set out [open [file join $benches quad_cell.sp] w]
    puts -nonewline $out $deck
    close $out

    # LAYOUT
    set gds [rajex::layout::draw $design [file join $build layout]]

    if {[dict get $options o] eq "design"} {
        set committed [file join xschem $name]
        file mkdir $committed
        foreach view {quad_cell.sch quad_cell.sym} {
            file copy -force [file join $views $view] [file join $committed $view]
        }
        puts "wrote $committed/quad_cell.sch and quad_cell.sym"
        set committed [file join benches $name]
        file mkdir $committed
        file copy -force [file join $benches quad_cell.sp] [file join $committed quad_cell.sp]
        puts "wrote $committed/quad_cell.sp"
    }
    puts "wrote $views/quad_cell.spice, $netlists/quad_cell.spice, $benches/quad_cell.sp and $gds"
}
