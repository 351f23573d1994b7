package provide rajex::ngspice 0.1

namespace eval rajex::ngspice {
    namespace export run run_many table trouble

    variable failures {{*rror:*} {*could not find*} {*singular matrix*} {*Timestep too small*}} ;# text of a failed run
    variable beat 50  ;# seconds without a run ending before a batch says it still runs
}

# Runs one deck in batch mode in its own folder and returns a dict of the
# "name = number" lines it printed. Every name in $expect must appear, or the
# run counts as failed.
proc rajex::ngspice::run {folder deck {expect {}} {spiceinit ""}} {
    prepare $folder $deck $spiceinit
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} text]
    cd $here
    return [finish $folder $text $failed $expect]
}

# Runs several decks, at most $jobs at once, each in its own folder. A job is
# a dict of folder, deck and, optionally, expect and spiceinit. Returns the
# value dicts in the order of the jobs. Once a run fails no more are
# started, and the first failed run raises its error when the started ones
# have ended. $report, when given, is a command prefix called with a job's
# index as each run ends.
proc rajex::ngspice::run_many {runs {jobs 2} {report {}}} {
    variable pending
    variable outputs
    variable reporter $report
    variable stopped 0
    if {$jobs < 1} {
        error "ngspice: at least one job must run at a time"
    }
    set count [llength $runs]
    foreach job $runs {
        prepare [dict get $job folder] [dict get $job deck] \
            [expr {[dict exists $job spiceinit] ? [dict get $job spiceinit] : ""}]
    }
    array unset outputs
    set pending 0
    set next 0
    set results [lrepeat $count {}]
    set errors {}
    beat_on $report
    try {
        while {($next < $count && !$stopped) || $pending > 0} {
            while {$next < $count && $pending < $jobs && !$stopped} {
                start $next [dict get [lindex $runs $next] folder]
                incr next
                incr pending
            }
            vwait [namespace current]::pending
        }
    } finally {
        beat_off
    }
    for {set index 0} {$index < $next} {incr index} {
        set job [lindex $runs $index]
        lassign $outputs($index) text failed
        set expect [expr {[dict exists $job expect] ? [dict get $job expect] : {}}]
        if {[catch {finish [dict get $job folder] $text $failed $expect} values]} {
            lappend errors $values
        } else {
            lset results $index $values
        }
    }
    if {[llength $errors]} {
        error [lindex $errors 0]
    }
    if {$next < $count} {
        error "ngspice: [expr {$count - $next}] runs were not started, and no run failed"
    }
    return $results
}

# A report command for run_many and sessions that prints a line as each run
# ends, as "WHO: WHAT, K of N runs ended", so a long batch shows that it
# moves. An empty index means that none ended in the last $beat seconds.
proc rajex::ngspice::counter {who what count} {
    variable counted 0
    list [namespace current]::count_line $who $what $count
}

proc rajex::ngspice::count_line {who what count index} {
    variable counted
    if {$index eq ""} {
        puts "$who: $what, $counted of $count runs ended, the others still running"
    } else {
        incr counted
        puts "$who: $what, $counted of $count runs ended"
    }
    flush stdout
}

# HEARTBEAT
# While a batch with a report command waits, the command is called with an
# empty index whenever $beat seconds pass without a run ending, so that a
# batch of runs longer than a minute still prints a line each minute
proc rajex::ngspice::beat_on {report} {
    variable beat_report $report
    variable beat_last [clock seconds]
    variable beat_id ""
    if {$report ne ""} {
        set beat_id [after 1000 [namespace current]::beat_tick]
    }
}

proc rajex::ngspice::beat_tick {} {
    variable beat
    variable beat_report
    variable beat_last
    variable beat_id
    if {[clock seconds] - $beat_last >= $beat} {
        {*}$beat_report ""
        set beat_last [clock seconds]
    }
    set beat_id [after 1000 [namespace current]::beat_tick]
}

proc rajex::ngspice::beat_reset {} {
    variable beat_last [clock seconds]
}

proc rajex::ngspice::beat_off {} {
    variable beat_id
    after cancel $beat_id
}

proc rajex::ngspice::start {index folder} {
    set command [list | sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder]
    set channel [open $command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $index $channel ""]
}

proc rajex::ngspice::collect {index channel {text ""}} {
    variable pending
    variable outputs
    variable buffer
    variable reporter
    variable stopped
    append buffer($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set outputs($index) [list $buffer($index) $failed]
    if {[failed $buffer($index) $failed]} {
        set stopped 1
    }
    unset buffer($index)
    incr pending -1
    if {[info exists reporter] && $reporter ne ""} {
        {*}$reporter $index
        beat_reset
    }
}

proc rajex::ngspice::prepare {folder deck spiceinit} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $deck
    close $out

    # One thread a run
    set init "set num_threads=1\n"
    if {$spiceinit ne ""} {
        set in [open $spiceinit]
        set init "[read $in]\n$init"
        close $in
    }
    set out [open [file join $folder .spiceinit] w]
    puts -nonewline $out $init
    close $out
}

proc rajex::ngspice::finish {folder text failed expect} {
    set out [open [file join $folder ngspice.log] w]
    puts -nonewline $out $text
    close $out
    if {[failed $text $failed]} {
        error "ngspice failed in $folder: [first_error $text]"
    }
    set values [parse $text]
    foreach name $expect {
        if {![dict exists $values $name]} {
            error "ngspice run in $folder printed no value for '$name'"
        }
    }
    return $values
}

# A run failed when it exited non-zero before its simulation ran, or when
# its text shows trouble
proc rajex::ngspice::failed {text status} {
    expr {($status && ![string match "*Simulation executed*" $text]) || [trouble $text]}
}

# Whether a run's text shows a failure, by the patterns every run shares and
# any more that the caller gives
proc rajex::ngspice::trouble {text {more {}}} {
    variable failures
    foreach pattern [concat $failures $more] {
        if {[string match -nocase $pattern $text]} {
            return 1
        }
    }
    return 0
}

# The first line that names a failure. ngspice heads a parse error with
# "Error on line N or its substitute:" and gives the cause on the next line,
# so such a head takes that line with it.
proc rajex::ngspice::first_error {text} {
    set lines [split $text \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp -nocase {error|could not|singular|too small} $line]} {
            set line [string trim $line]
            if {[string index $line end] eq ":" && [string trim $next] ne ""} {
                append line " [string trim $next]"
            }
            return $line
        }
    }
    return "exit status non-zero"
}

# "name = number" lines; a name printed twice keeps its last value
proc rajex::ngspice::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.()\[\]-]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name number]} {
            dict set values $name $number
        }
    }
    return $values
}

# Columns of a file that wrdata wrote with wr_vecnames and wr_singlescale set;
# returns a dict of column name -> list of numbers
proc rajex::ngspice::table {path {expect {}}} {
    if {![file readable $path]} {
        error "ngspice table $path is missing"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] < 2} {
        error "ngspice table $path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "ngspice table $path: row $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "ngspice table $path: row $row holds '$field', not a number"
            }
            dict lappend columns $name $field
        }
    }
    foreach name $expect {
        if {![dict exists $columns $name]} {
            error "ngspice table $path has no column '$name'"
        }
    }
    return $columns
}

# SESSIONS
# One ngspice process in pipe mode, kept open while many candidates are sent
# to it. Each job is a block of control lines, closed by an echo of a marker;
# the text up to the marker is the job's output. Jobs go out in the order
# given, so a session's results never depend on timing.

proc rajex::ngspice::session_open {folder deck {spiceinit ""}} {
    variable sessions
    variable session_count
    if {![info exists session_count]} {
        set session_count 0
    }
    prepare $folder $deck $spiceinit
    set id session[incr session_count]
    set command [list | sh -c {cd "$1" && exec ngspice -p deck.sp 2>&1} sh $folder]
    if {[catch {open $command r+} channel]} {
        error "ngspice failed to start in $folder: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    set sessions($id) [dict create channel $channel folder $folder text "" log "" jobs {} \
        results {} state idle marker "" count 0]
    fileevent $channel readable [list [namespace current]::session_read $id]
    return $id
}

# Queues jobs; each is a list of control lines
proc rajex::ngspice::session_queue {id jobs} {
    variable sessions
    dict lappend sessions($id) jobs {*}$jobs
}

proc rajex::ngspice::session_next {id} {
    variable sessions
    set jobs [dict get $sessions($id) jobs]
    if {[llength $jobs] == 0} {
        dict set sessions($id) state done
        return
    }
    set job [lindex $jobs 0]
    dict set sessions($id) jobs [lrange $jobs 1 end]
    set count [dict get $sessions($id) count]
    set marker "rajex_job_end_$count"
    dict set sessions($id) marker $marker
    dict set sessions($id) state busy
    dict set sessions($id) text ""
    set channel [dict get $sessions($id) channel]
    if {[catch {
        foreach line $job {
            puts $channel $line
        }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        dict set sessions($id) state failed
        dict set sessions($id) failure "ngspice in [dict get $sessions($id) folder] stopped: $message"
    }
}

proc rajex::ngspice::session_read {id} {
    variable sessions
    variable session_events
    set channel [dict get $sessions($id) channel]
    if {[catch {gets $channel line} length]} {
        set length -1
    }
    if {$length < 0} {
        if {[eof $channel]} {
            fileevent $channel readable {}
            if {[dict get $sessions($id) state] ne "done"} {
                dict set sessions($id) state failed
                dict set sessions($id) failure "ngspice in [dict get $sessions($id) folder] ended before its jobs did:\
                    [first_error [dict get $sessions($id) text]]"
            }
            incr session_events
        }
        return
    }
    dict append sessions($id) log $line\n
    if {[dict get $sessions($id) state] ne "busy"} {
        return
    }
    if {[string trim $line] eq [dict get $sessions($id) marker]} {
        dict lappend sessions($id) results [dict get $sessions($id) text]
        dict incr sessions($id) count
        session_next $id
        incr session_events
        return
    }
    dict append sessions($id) text $line\n
}

# Runs sessions, at most $lanes at once. Each spec is a dict of folder, deck
# and jobs (a list of control-line lists). Returns, in the order of the
# specs, the list of job outputs of each. Every session runs to its end even
# when another fails; then the first failure is raised. $report, when given,
# is a command prefix called with a spec's index as its session ends.
proc rajex::ngspice::sessions {specs {lanes 2} {spiceinit ""} {report {}}} {
    variable sessions
    variable session_events
    if {$lanes < 1} {
        error "ngspice: at least one session must run at a time"
    }
    set session_events 0
    beat_on $report
    set count [llength $specs]
    set next 0
    set running {}
    set outputs [lrepeat $count {}]
    set failures {}
    try {
        while {$next < $count || [llength $running]} {
            while {$next < $count && [llength $running] < $lanes} {
                set spec [lindex $specs $next]
                if {[catch {session_open [dict get $spec folder] [dict get $spec deck] $spiceinit} id]} {
                    lappend failures [list $next $id]
                } else {
                    session_queue $id [dict get $spec jobs]
                    session_next $id
                    lappend running [list $next $id]
                }
                incr next
            }
            set still {}
            foreach entry $running {
                lassign $entry index id
                if {[dict get $sessions($id) state] eq "busy"} {
                    lappend still $entry
                    continue
                }
                set result [session_close $id]
                lset outputs $index [dict get $result results]
                if {[dict exists $result failure]} {
                    lappend failures [list $index [dict get $result failure]]
                }
                if {$report ne ""} {
                    {*}$report $index
                    beat_reset
                }
            }
            set running $still
            if {[llength $running] && !($next < $count && [llength $running] < $lanes)} {
                vwait [namespace current]::session_events
            }
        }
    } finally {
        beat_off
    }
    # The failure of the first session in the given order, whatever the timing
    if {[llength $failures]} {
        error [lindex [lsort -integer -index 0 $failures] 0 1]
    }
    return $outputs
}

proc rajex::ngspice::session_close {id} {
    variable sessions
    set channel [dict get $sessions($id) channel]
    fileevent $channel readable {}
    catch {
        fconfigure $channel -blocking 1
        puts $channel quit
        flush $channel
        dict append sessions($id) log [read $channel]
    }
    catch {close $channel}
    set out [open [file join [dict get $sessions($id) folder] ngspice.log] w]
    puts -nonewline $out [dict get $sessions($id) log]
    close $out
    set result [dict create results [dict get $sessions($id) results]]
    if {[dict get $sessions($id) state] eq "failed"} {
        # ngspice's own error line, where its log has one, says more than
        # the broken pipe that the session saw
        set reason [first_error [dict get $sessions($id) log]]
        if {$reason eq "exit status non-zero"} {
            set reason [dict get $sessions($id) failure]
        } else {
            set reason "ngspice in [dict get $sessions($id) folder] failed: $reason"
        }
        dict set result failure $reason
    }
    unset sessions($id)
    return $result
}
