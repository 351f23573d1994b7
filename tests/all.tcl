set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require rajex::options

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

# FILES AT ONCE
# Each file runs in its own tclsh, at most $jobs at once, and its output is
# printed whole in the order of the files, so the log reads as a serial run
proc start {index file} {
    variable channels
    set channel [open [list | [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0
    set channels($index) $channel
    fileevent $channel readable [list collect $index $channel]
}

proc collect {index channel} {
    variable outputs
    variable running
    variable ended
    variable names
    append outputs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    lappend ended $index
    puts "tests: [lindex $names $index] ended, [llength $ended] of [llength $names] files"
    flush stdout
    incr running -1
}

# A line at least every minute while files run
proc heartbeat {} {
    variable ended
    variable names
    variable channels
    set busy {}
    foreach index [lsort -integer [array names channels]] {
        if {$index ni $ended} {
            lappend busy [lindex $names $index]
        }
    }
    puts "tests: [llength $ended] of [llength $names] files ended, running [join $busy {, }]"
    flush stdout
    after 60000 heartbeat
}

proc run_files {files jobs} {
    variable outputs
    variable running 0
    variable ended {}
    variable names [lmap file $files {file tail $file}]
    set next 0
    set count [llength $files]
    after 60000 heartbeat
    while {$next < $count || $running > 0} {
        while {$next < $count && $running < $jobs} {
            set outputs($next) ""
            start $next [lindex $files $next]
            incr next
            incr running
        }
        vwait running
    }
    after cancel heartbeat
    lmap index [lsearch -all $files *] {set outputs($index)}
}

set jobs ""
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-jobs"} {
        set jobs [lindex $argv [incr index]]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "all.tcl: -jobs takes a whole number of at least 1, not '$jobs'"
            exit 1
        }
    } else {
        lappend files $word
    }
}
if {$jobs eq ""} {
    set jobs [rajex::options::cores]
}
if {![llength $files]} {
    set files [lsort [glob -nocomplain tests/*.test]]
}

set misses [known_misses tests/known_misses.txt]
set passed 0
set failed 0
set missed {}
set unexpected {}

# A file that ends without tcltest's totals, or a skipped test, counts as
# failed, because a test that cannot run must never read as a pass
foreach file $files output [run_files $files $jobs] {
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
