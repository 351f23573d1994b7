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
    list $code [regexp {derive} $text] [regexp {draw} $text] [regexp {signoff} $text] [regexp {SIGNOFF PASS} $text]
} -result {0 1 1 1 1}

test draw-nokit {draw with an unknown kit is an error} -body {
    rajex_exec $::env(PATH) draw -kit nokit
} -result {1 {rajex: unknown kit 'nokit' (known: sg13g2, sky130)}}

test draw-bad-option {draw with an unknown option is an error} -body {
    rajex_exec $::env(PATH) draw -kit sky130 -o elsewhere
} -result {1 {rajex: draw: -o takes build or design}}

cleanupTests
