package require tcltest
namespace import tcltest::*

test runner-sample-fail {a case that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
