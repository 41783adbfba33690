lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a gate capacitor of two units without dummies, drain and source on the
# bulk net
wake::begin device_capacitor_bare
wake::device -device pfet_01v8 -w 5 -l 5 -units 2 -dummies 0 -gate hold -drain vdd -source vdd -bulk vdd
wake::finish device_capacitor_bare
quit -noprompt
