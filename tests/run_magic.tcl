#-----------------------------------------------------------------------------
# run_magic.tcl  Runs one tcltest file inside Magic batch
#-----------------------------------------------------------------------------

if {[catch {source [lindex $argv end]} msg]} {
    puts "run_magic.tcl: [lindex $argv end] stopped: $msg"
}
quit -noprompt
