package provide rajex::options 0.1

namespace eval rajex::options {
    namespace export parse cores core_count
}

# Flag and value pairs over a dict of defaults; a default of "" is required
proc rajex::options::parse {command argv defaults usage} {
    if {[llength $argv] % 2} {
        error "$command: options come in pairs: $usage"
    }
    set options $defaults
    foreach {flag value} $argv {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $defaults $key]} {
            error "$command: unknown option '$flag'"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "$command: -$key is missing"
        }
    }
    return $options
}

# Cores this process may run on under its affinity, as nproc counts them:
# the default of every -jobs, with one thread a ngspice run. Linux lists
# them in /proc/self/status, which needs no program on PATH.
proc rajex::options::cores {} {
    if {![catch {open /proc/self/status} in]} {
        set text [read $in]
        close $in
        if {[regexp -line {^Cpus_allowed_list:\s*(\S+)\s*$} $text -> list]} {
            return [core_count $list]
        }
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cores: neither /proc/self/status nor nproc gave a core count"
    }
    return $count
}

# Cores in a list such as 0-3,6 or 5
proc rajex::options::core_count {list} {
    set count 0
    foreach part [split $list ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> low high] && $high >= $low} {
            incr count [expr {$high - $low + 1}]
        } elseif {[regexp {^\d+$} $part]} {
            incr count
        } else {
            error "cores: unreadable core list '$list'"
        }
    }
    if {$count < 1} {
        error "cores: unreadable core list '$list'"
    }
    return $count
}
