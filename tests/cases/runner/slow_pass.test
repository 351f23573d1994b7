package require tcltest
namespace import ::tcltest::*
test slow-pass {passes after a second} -body {after 1000; expr {1 + 1}} -result 2
cleanupTests
