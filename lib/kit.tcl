package provide rajex::kit 0.1

namespace eval rajex::kit {
    namespace export get names lib_lines

    # KIT TABLE
    # Paths hold $PDK_ROOT and are expanded when a deck or script is written.
    # opname formats an operating-point name from the instance path and the
    # model; avoid lists model bins by kind, L from and below, and least finger
    # width (um) whose mismatch slope is much larger than their neighbours';
    # edges are the finger widths where the model bins change. mc_spiceinit
    # is the kit's own init file, which the mc study runs under: its
    # ngbehavior=hsa decides which draws a seed gives, so a seed there gives
    # the sample that signoff's mismatch runs give for it.
    variable table {
        sky130 {
            title     "SKY130, 1.8 V core devices"
            vdd       1.8
            nfet      sky130_fd_pr__nfet_01v8
            pfet      sky130_fd_pr__pfet_01v8
            corners   {tt ss ff}
            models    {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
            section   {tt tt ss ss ff ff}
            mismatch  {tt tt_mm ss ss_mm ff ff_mm}
            spiceinit ""
            mc_spiceinit {$PDK_ROOT/sky130A/libs.tech/combined/spinit}
            grid      0.01
            wmin      0.42
            wmax      7
            lmin      0.15
            opname    {@m.%s.m%s}
            avoid     {{nfet 4 8 7}}
            edges     {0.42 0.55 1 3 5 7}
            xschemrc  {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc}
            magicrc   {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
            netgen    {$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl}
        }
        sg13g2 {
            title     "SG13G2, 1.2 V low-voltage devices"
            vdd       1.2
            nfet      sg13_lv_nmos
            pfet      sg13_lv_pmos
            corners   {tt ss ff}
            models    cornerMOSlv.lib
            section   {tt mos_tt ss mos_ss ff mos_ff}
            mismatch  {}
            spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}
            mc_spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}
            grid      0.01
            wmin      0.15
            wmax      10
            lmin      0.13
            opname    ""
            avoid     {}
            edges     {}
            xschemrc  {$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc}
            magicrc   ""
            netgen    ""
        }
    }
}

proc rajex::kit::names {} {
    variable table
    return [lsort [dict keys $table]]
}

# One kit's entry, with $PDK_ROOT expanded
proc rajex::kit::get {kit} {
    variable table
    if {![dict exists $table $kit]} {
        error "unknown kit '$kit' (known: [join [names] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set entry [dict get $table $kit]
    foreach key {models spiceinit mc_spiceinit xschemrc magicrc netgen} {
        dict set entry $key [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $entry $key]]
    }
    dict set entry name $kit
    return $entry
}

# The .lib line that loads a corner's models
proc rajex::kit::lib_lines {entry corner {mismatch 0}} {
    set sections [dict get $entry [expr {$mismatch ? "mismatch" : "section"}]]
    if {![dict exists $sections $corner]} {
        error "kit [dict get $entry name] has no [expr {$mismatch ? {mismatch } : {}}]corner '$corner'"
    }
    return ".lib [dict get $entry models] [dict get $sections $corner]"
}
