# Magic batch wrapper
# Magic exits 0 after a Tcl error and then waits on stdin, so the block's
# script is sourced inside catch and any error ends the run with exit 1.
if {[catch {source [lindex $argv end]} message]} {
    puts stderr "layout: [lindex $argv end]: $message"
    exit 1
}
exit 0
