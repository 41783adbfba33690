lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# the bias generator's two tracking resistors, about 500 kOhm each at the typical corner
wake::begin resistor_array
wake::resistor_array -width 0.35 -length 17 -segments 8 -taps {4 common} \
    -first ptat -last ctat -bulk vss -dummies 1
wake::finish resistor_array
quit -noprompt
