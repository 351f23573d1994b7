foreach {name file} {
    rajex::units     units.tcl
    rajex::options   options.tcl
    rajex::kit       kit.tcl
    rajex::ngspice   ngspice.tcl
    rajex::design    design.tcl
    rajex::netlist   netlist.tcl
    rajex::derive    derive.tcl
    rajex::schematic schematic.tcl
    rajex::layout    layout.tcl
    rajex::draw      draw.tcl
    rajex::measure   measure.tcl
    rajex::segment   segment.tcl
    rajex::bench     bench.tcl
    rajex::mc        mc.tcl
    rajex::datasheet datasheet.tcl
} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
