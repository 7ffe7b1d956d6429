#-----------------------------------------------------------------------------
# one.test  Runner case: a file with no test case
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
cleanupTests
