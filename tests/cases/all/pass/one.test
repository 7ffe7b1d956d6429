#-----------------------------------------------------------------------------
# one.test  Runner case: one case that passes
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
test one-pass {passes} -body { expr {1 + 1} } -result 2
cleanupTests
