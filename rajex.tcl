#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file normalize [info script]]] lib]

set usage {usage: tclsh rajex.tcl COMMAND [options]

  derive  -kit K -vdd V -i0 I [-core positive] [-length L] [-o build|design]
          fits Vt and K of the kit's devices and sizes the quadratic cell
  segment -kit K [-err DB] [-maxseg N] [-variant all|mixed|linear|quadratic] [-jobs N] [-o build|design]
          extends the core's range with plug-in segments, scored at tt, ss and ff
  segment -check -kit K [-jobs N] [-from design|build]
          sweeps the segment files again and holds Rajex's ranges to the recorded
          ones and to the dc bench's
  segment -mismatch -kit K [-samples N] [-corner C] [-seed S] [-jobs N] [-segments FILE]
          runs the mc bench on the segmented cell's finger form, one sample a
          seed, and prints the mean and sigma of each figure
  mc      -kit K -runs N -seed S [-corner tt|ss|ff|all] [-jobs J] [-netlist FILE] [-contributors none|CORNER]
          Monte Carlo study of the extracted exp_cell: sigma at the five mc
          inputs, range yield and a histogram, written to runs/mc-K-S/
  datasheet -kit K [-signoff DIR] [-sim DIR] [-jobs J] [-o FOLDER]
          runs the benches at tt, ss and ff on the extracted exp_cell and
          writes doc/datasheet.md and its plots, with the figures of the
          sign-off run in DIR (default build/signoff/exp_K)
  draw    -kit K [-o build|design]
          writes the schematics, symbols, netlists, layouts and benches of
          quad_cell and exp_cell (the core with the segments file's segments)
  signoff -kit K
          runs `signoff run signoff/exp_K.toml` and passes its output through
  crosscheck [FOLDER]
          compares the dc bench's range with Rajex's own, from the bench's files
          in FOLDER (default: $SIGNOFF_DIR)
  help    prints this text

Only a last line of SIGNOFF PASS from signoff is signed off.}

proc fail {message} {
    puts stderr "rajex: $message"
    exit 1
}

set command [lindex $argv 0]
set options [lrange $argv 1 end]
switch -- $command {
    derive {
        package require rajex::derive
        if {[catch {rajex::derive::run $options} message]} {
            fail $message
        }
    }
    segment {
        package require rajex::segment
        set action [list rajex::segment::run $options]
        foreach mode {check mismatch} {
            set index [lsearch -exact $options -$mode]
            if {$index >= 0} {
                set action [list rajex::segment::$mode [lreplace $options $index $index]]
                break
            }
        }
        if {[catch $action message]} {
            fail [lindex [split $message \n] 0]
        }
    }
    mc {
        package require rajex::mc
        if {[catch {rajex::mc::run $options} message]} {
            fail [lindex [split $message \n] 0]
        }
    }
    datasheet {
        package require rajex::datasheet
        if {[catch {rajex::datasheet::run $options} message]} {
            fail [lindex [split $message \n] 0]
        }
    }
    draw {
        package require rajex::draw
        if {[catch {rajex::draw::run $options} message]} {
            fail $message
        }
    }
    signoff {
        if {[llength $options] != 2 || [lindex $options 0] ne "-kit"} {
            fail "signoff takes -kit K"
        }
        set config signoff/exp_[lindex $options 1].toml
        if {![file exists $config]} {
            fail "there is no $config"
        }
        set status [catch {exec signoff run $config >@stdout 2>@stderr} message options]
        if {$status} {
            set code [lindex [dict get $options -errorcode] end]
            exit [expr {[string is integer -strict $code] ? $code : 1}]
        }
    }
    crosscheck {
        package require rajex::measure
        if {[llength $options] > 1} {
            fail "crosscheck takes at most one folder"
        }
        if {[llength $options] == 1} {
            set folder [lindex $options 0]
        } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
            set folder $env(SIGNOFF_DIR)
        } else {
            fail "crosscheck takes a folder, or SIGNOFF_DIR must be set"
        }
        if {[catch {rajex::measure::crosscheck $folder} result]} {
            fail $result
        }
        puts [format "range_tcl_db = %.4f" [dict get $result range_tcl_db]]
        puts [format "range_diff_db = %.4f" [dict get $result range_diff_db]]
    }
    help - -h - --help {
        puts $usage
    }
    "" {
        puts stderr $usage
        exit 1
    }
    default {
        fail "unknown command '$command' (try: tclsh rajex.tcl help)"
    }
}
