package require tcltest
namespace import ::tcltest::*
# Deliberate test bug: listed-miss-1 fails and is named in the known misses
test listed-miss-1 {a failing test that is listed} -body {expr {2 * 2}} -result 5
cleanupTests
