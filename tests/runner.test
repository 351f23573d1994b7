package require tcltest
namespace import ::tcltest::*
file mkdir build/tests/runner
configure -tmpdir [file normalize build/tests/runner]

set cases [file normalize tests/cases/runner]

# A tree of its own with the runner, the library it reads and the made-up
# test files, so that the runner's glob finds only those
proc tree {} {
    set root [file join [temporaryDirectory] tree]
    file delete -force $root
    file mkdir [file join $root tests]
    file copy [file normalize tests/all.tcl] [file join $root tests all.tcl]
    file copy [file normalize lib] [file join $root lib]
    foreach path [glob -directory $::cases *] {
        file copy $path [file join $root tests [file tail $path]]
    }
    return $root
}

# Status and output of the runner, without the progress lines, whose order
# follows the timing
proc runner {root args} {
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$args 2>@1} output]
    set kept [lsearch -all -inline -not -regexp [split $output \n] {^tests: |^child process exited}]
    list $status [join $kept \n]
}

test runner-count {failed tests, a file without totals and a listed miss are counted, and the run fails} -body {
    set root [tree]
    lassign [runner $root -jobs 2] status output
    list $status [lindex [split $output \n] end] \
        [regexp {known miss: listed-miss-1 } $output] [regexp {FAILED: one-fails-1} $output] \
        [regexp {FAILED: tests/no_totals.test \(ended without totals\)} $output] \
        [regexp {FAILED: listed-miss-1} $output]
} -result {1 {2 passed, 3 failed} 1 1 1 0}

test runner-jobs {one file at a time and two at once print the same, in the order of the files} -body {
    set root [tree]
    lassign [runner $root -jobs 1] one first
    lassign [runner $root -jobs 2] two second
    set order [lmap name {listed_miss no_totals one_fails slow_pass} {
        string first [expr {$name eq "no_totals" ? "this file ends" : "$name.test:"}] $second
    }]
    list $one $two [expr {$first eq $second}] [expr {$order eq [lsort -integer $order]}]
} -result {1 1 1 1}

test runner-listed-only {a run whose only failure is listed passes} -body {
    set root [tree]
    runner $root -jobs 2 tests/listed_miss.test tests/slow_pass.test
} -match glob -result {0 {*1 passed, 1 failed}}

test runner-bad-jobs {a -jobs that is not a whole number of at least one is an error} -body {
    set root [tree]
    list [runner $root -jobs 0] [lindex [runner $root -jobs two] 0]
} -result {{1 {all.tcl: -jobs takes a whole number of at least 1, not '0'}} 1}

# CI STAGE LINES
# .ci/run's stage timer, taken out of the script and run on stand-in stages
proc stages {body} {
    set script [read [set channel [open .ci/run]]][close $channel]
    if {![regexp {\ntimed\(\) \{.*?\n\}\n} $script timer]} {
        error ".ci/run has no stage timer"
    }
    set path [file join [temporaryDirectory] stages.sh]
    set out [open $path w]
    puts $out "set -euo pipefail\n$timer\n$body"
    close $out
    catch {exec bash $path 2>@1} output
    file delete $path
    return $output
}

test ci-stage-lines {a stage prints its seconds, and a failed stage its exit status, which it returns} -body {
    stages {
        timed quick true
        timed slow sleep 2
        timed bad sh -c "exit 3" || echo "returned $?"
        timed gone no_such_command_here 2>/dev/null || echo "returned $?"
    }
} -match regexp -result {^ci: stage quick +0 s\nci: stage slow +[23] s\nci: stage bad +0 s, exit status 3\nreturned 3\nci: stage gone +0 s, exit status 127\nreturned 127$}

file delete -force [file join [temporaryDirectory] tree]
cleanupTests
