lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a leaker held off, its gate on the bulk net and so on the ring
wake::begin device_off
wake::device -device nfet_01v8 -w 0.42 -l 2 -gate vss -drain leak -source vss -bulk vss
wake::finish device_off
quit -noprompt
