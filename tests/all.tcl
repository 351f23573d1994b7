set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Named misses are reported but do not fail the run
proc known_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set in [open $path]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set name [lindex $line 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
    close $in
    return $misses
}

set misses [known_misses tests/known_misses.txt]
set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $argv]} {
    set files $argv
}
set passed 0
set failed 0
set missed {}
set unexpected {}

# A file that ends without tcltest's totals, or a skipped test, counts as
# failed, because a test that cannot run must never read as a pass
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        incr failed
        lappend unexpected "$file (ended without totals)"
        continue
    }
    incr passed $good
    if {$skipped > 0} {
        incr failed $skipped
        lappend unexpected "$file ($skipped skipped)"
    }
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        incr failed
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            lappend unexpected $name
        }
    }
    if {$bad != [regexp -all {==== \S+ FAILED} $output]} {
        lappend unexpected "$file (failure count unreadable)"
    }
}

foreach name $missed {
    puts "known miss: $name ([dict get $misses $name])"
}
foreach name $unexpected {
    puts "FAILED: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
