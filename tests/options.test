package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib]
package require rajex::options

set defaults {kit "" o build}

test options-given {given values replace the defaults} -body {
    rajex::options::parse draw {-kit sky130 -o design} $defaults "-kit K"
} -result {kit sky130 o design}

test options-default {a value not given keeps its default} -body {
    rajex::options::parse draw {-kit sky130} $defaults "-kit K"
} -result {kit sky130 o build}

test options-required {a required option left out is an error} -body {
    rajex::options::parse draw {-o build} $defaults "-kit K"
} -returnCodes error -result {draw: -kit is missing}

test options-odd {a flag without a value is an error} -body {
    rajex::options::parse draw {-kit sky130 -o} $defaults "-kit K"
} -returnCodes error -result {draw: options come in pairs: -kit K}

test options-unknown {an unknown flag is an error} -body {
    rajex::options::parse draw {-kit sky130 -fast 1} $defaults "-kit K"
} -returnCodes error -result {draw: unknown option '-fast'}

test options-no-dash {a word without a dash is an error} -body {
    rajex::options::parse draw {kit sky130} $defaults "-kit K"
} -returnCodes error -result {draw: unknown option 'kit'}

cleanupTests
