package require tcltest
namespace import tcltest::*

test runner-sample-before-error {a case ahead of the error} -body {
    expr {1 + 1}
} -result 2

error "deliberate error while sourcing"

cleanupTests
