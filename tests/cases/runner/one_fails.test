package require tcltest
namespace import ::tcltest::*
# Deliberate test bug: one-fails-1 expects a wrong sum, so the runner must count it failed
test one-fails-1 {a test that fails} -body {expr {1 + 1}} -result 3
test one-fails-2 {a test that passes} -body {expr {1 + 1}} -result 2
cleanupTests
