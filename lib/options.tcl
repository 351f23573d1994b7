package provide rajex::options 0.1

namespace eval rajex::options {
    namespace export parse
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
