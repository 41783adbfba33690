lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

set cell $env(WAKE_CELL)
set handle [open [file join [file dirname [info script]] $cell.rings]]
set sets [read $handle]
close $handle
if {[catch {wake::check_guard_rings -layout [file join build mag $cell.mag] -sets $sets} result]} {
    puts "guard rings of $cell: FAIL $result"
    exit 1
}
foreach ring $result {
    puts "guard rings of $cell: [lindex $ring 0] has its [lindex $ring 1]-tap ring on [lindex $ring 2]"
}
exit 0
