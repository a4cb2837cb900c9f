package require tcltest
namespace import tcltest::*

# set after tcltest has loaded, as the benches' library does
set ::env(OMP_NUM_THREADS) 1

test runner-sample-pass {a case that passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
