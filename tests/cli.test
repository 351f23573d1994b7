package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/cli
configure -tmpdir [file normalize build/tests/cli]

proc rajex_exec {path args} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    set status [catch {exec [info nameofexecutable] rajex.tcl {*}$args 2>@1} output options]
    set ::env(PATH) $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [string trim $output]
}

# A stand-in signoff that echoes its arguments and exits with a set status
proc fake_signoff {status} {
    set folder [makeDirectory fake_signoff_$status]
    set path [file join $folder signoff]
    set out [open $path w]
    puts $out "#!/bin/sh\necho \"args: \$*\"\necho \"SIGNOFF LINE $status\"\nexit $status"
    close $out
    file attributes $path -permissions 0755
    return $folder
}

test signoff-pass-through {the output and a zero status pass through} -body {
    rajex_exec [fake_signoff 0]:$::env(PATH) signoff -kit sky130
} -result {0 {args: run signoff/exp_sky130.toml
SIGNOFF LINE 0}}

test signoff-fail-through {a status of 1 passes through} -body {
    rajex_exec [fake_signoff 1]:$::env(PATH) signoff -kit sky130
} -result {1 {args: run signoff/exp_sky130.toml
SIGNOFF LINE 1}}

test signoff-error-through {a status of 2 passes through} -body {
    rajex_exec [fake_signoff 2]:$::env(PATH) signoff -kit sky130
} -result {2 {args: run signoff/exp_sky130.toml
SIGNOFF LINE 2}}

test signoff-nokit {a kit with no configuration is an error} -body {
    rajex_exec $::env(PATH) signoff -kit nokit
} -result {1 {rajex: there is no signoff/exp_nokit.toml}}

test signoff-missing-kit {signoff without -kit is an error} -body {
    rajex_exec $::env(PATH) signoff
} -result {1 {rajex: signoff takes -kit K}}

test command-unknown {an unknown command is an error} -body {
    rajex_exec $::env(PATH) sizeup
} -result {1 {rajex: unknown command 'sizeup' (try: tclsh rajex.tcl help)}}

test command-help {help names every command} -body {
    lassign [rajex_exec $::env(PATH) help] code text
    list $code [regexp {derive} $text] [regexp {draw} $text] [regexp {signoff} $text] [regexp {SIGNOFF PASS} $text] \
        [regexp {crosscheck} $text]
} -result {0 1 1 1 1 1}

test draw-nokit {draw with an unknown kit is an error} -body {
    rajex_exec $::env(PATH) draw -kit nokit
} -result {1 {rajex: unknown kit 'nokit' (known: sg13g2, sky130)}}

test draw-bad-option {draw with an unknown option is an error} -body {
    rajex_exec $::env(PATH) draw -kit sky130 -o elsewhere
} -result {1 {rajex: draw: -o takes build or design}}

# CROSS-CHECK

# A dc bench folder with 21 points from x = -1 to 1, exact but for 3 dB at
# both ends. The range runs from the point at x = -0.9 up to the +0.5 dB
# crossing 1/6 of a step past x = 0.9: 20 log10(e^(1.8 + 1/60)) + 0.5 = 16.2794 dB
proc dc_folder {name range_text} {
    set folder [makeDirectory $name]
    set i0 40e-6
    set lines [list "i-sweep iin i0 iout supply vin"]
    for {set n -10} {$n <= 10} {incr n} {
        set x [expr {$n / 10.0}]
        set error [expr {abs($n) == 10 ? 3.0 : 0.0}]
        set iout [expr {$i0 / 8 * exp($x) * pow(10.0, $error / 20)}]
        lappend lines [format "%.8e %.8e %.8e %.8e %.8e %.8e" \
            [expr {$x * $i0}] [expr {$x * $i0}] $i0 $iout [expr {$iout + $i0}] 0.9]
    }
    set out [open [file join $folder dc.txt] w]
    puts $out [join $lines \n]
    close $out
    if {$range_text ne "-"} {
        set out [open [file join $folder dc_range.txt] w]
        puts -nonewline $out $range_text
        close $out
    }
    return $folder
}

# Runs rajex.tcl with SIGNOFF_DIR set to $folder, or unset when it is empty
proc with_signoff_dir {folder args} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set result [rajex_exec $::env(PATH) {*}$args]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return $result
}

test crosscheck-folder {crosscheck prints both figures for a folder} -body {
    with_signoff_dir "" crosscheck [dc_folder given "range_db = 16.25\n"]
} -cleanup {
    removeDirectory given
} -result {0 {range_tcl_db = 16.2794
range_diff_db = 0.0294}}

test crosscheck-env {crosscheck reads SIGNOFF_DIR when given no folder} -body {
    with_signoff_dir [dc_folder from_env "range_db = 16.5794\n"] crosscheck
} -cleanup {
    removeDirectory from_env
} -result {0 {range_tcl_db = 16.2794
range_diff_db = 0.3000}}

test crosscheck-folder-over-env {a folder given wins over SIGNOFF_DIR} -body {
    with_signoff_dir [dc_folder env_side "range_db = 10\n"] crosscheck [dc_folder arg_side "range_db = 16.2794\n"]
} -cleanup {
    removeDirectory env_side
    removeDirectory arg_side
} -result {0 {range_tcl_db = 16.2794
range_diff_db = 0.0000}}

test crosscheck-no-folder {crosscheck with no folder and no SIGNOFF_DIR is an error} -body {
    with_signoff_dir "" crosscheck
} -result {1 {rajex: crosscheck takes a folder, or SIGNOFF_DIR must be set}}

test crosscheck-two-folders {crosscheck with two folders is an error} -body {
    with_signoff_dir "" crosscheck a b
} -result {1 {rajex: crosscheck takes at most one folder}}

test crosscheck-missing {a folder without the bench's files is a one-line error} -body {
    set folder [makeDirectory empty]
    lassign [with_signoff_dir "" crosscheck $folder] code text
    list $code [llength [split $text \n]] [string match "rajex: crosscheck: *dc.txt is missing" $text]
} -cleanup {
    removeDirectory empty
} -result {1 1 1}

test crosscheck-no-range-line {a dc_range.txt without range_db is a one-line error} -body {
    lassign [with_signoff_dir "" crosscheck [dc_folder no_line "x_lo = -0.9\n"]] code text
    list $code [llength [split $text \n]] [string match "rajex: crosscheck: *has no range_db line" $text]
} -cleanup {
    removeDirectory no_line
} -result {1 1 1}

test crosscheck-no-range-file {a folder without dc_range.txt is a one-line error} -body {
    lassign [with_signoff_dir "" crosscheck [dc_folder no_file -]] code text
    list $code [llength [split $text \n]] [string match "rajex: crosscheck: *dc_range.txt is missing" $text]
} -cleanup {
    removeDirectory no_file
} -result {1 1 1}

cleanupTests
