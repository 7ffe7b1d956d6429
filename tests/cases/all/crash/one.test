#-----------------------------------------------------------------------------
# one.test  Runner case: a file that stops before its summary
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
test one-pass {passes} -body { expr {1 + 1} } -result 2
error "stopped on purpose"
cleanupTests
