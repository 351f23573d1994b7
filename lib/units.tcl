package provide rajex::units 0.1

namespace eval rajex::units {
    namespace export parse
}

# SPICE-style engineering suffixes
proc rajex::units::parse {text what} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\s*$} $text -> number suffix]} {
        error "$what: '$text' is not a number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return [expr {double([format %.12g $value])}]
}
