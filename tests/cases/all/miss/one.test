#-----------------------------------------------------------------------------
# one.test  Runner case: a failing case that is listed
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
test one-pass {passes} -body { expr {1 + 1} } -result 2
test one-fail {fails} -body { expr {1 + 1} } -result 3
cleanupTests
