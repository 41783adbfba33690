lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# the envelope filter CF, 4.5 pF from env to vss over its own shield
wake::begin mim_array
wake::mim_array -w 11.7 -l 11.7 -rows 4 -columns 4 -top env -bottom vss -shield shield
wake::finish mim_array
quit -noprompt
