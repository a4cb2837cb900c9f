package require tcltest
namespace import tcltest::*

# globals with the names that a runner would use for its own loop and counts
set file other.test
set files {}
set passed 100
set failed {a b c}
set skipped 7
set here /nowhere

test runner-sample-clobber {a case after the globals are set} -body {
    expr {1 + 1}
} -result 2

cleanupTests
