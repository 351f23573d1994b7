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

# CORES

test cores-range {a range of cores counts each} -body {
    rajex::options::core_count 0-7
} -result 8

test cores-parts {ranges and single cores add up} -body {
    list [rajex::options::core_count 0-1,4-6] [rajex::options::core_count 4-6,0-1] [rajex::options::core_count 3]
} -result {5 5 1}

test cores-garbled {a list that is not cores is an error} -body {
    lmap list {0- 5-2 {} a,1 0-1,,2} {catch {rajex::options::core_count $list}}
} -result {1 1 1 1 1}

test cores-affinity {the cores of this process are those that taskset gave it} -body {
    list [exec taskset -c 0 [info nameofexecutable] << "lappend auto_path lib; package require rajex::options; puts \[rajex::options::cores\]"] \
        [expr {[rajex::options::cores] == [exec nproc]}]
} -result {1 1}

cleanupTests
