# Runs one tcltest file inside Magic batch, then quits: magic -dnull -noconsole -rcfile RC tests/run_magic.tcl FILE.
if {[catch {source [lindex $argv end]} msg]} {
    puts "run_magic.tcl: [lindex $argv end] stopped: $msg"
}
quit -noprompt
