lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# an m3_2 bank over its met3 shield on a net of its own
wake::begin mim_m3_2
wake::mim_array -kind m3_2 -w 10 -l 10 -rows 2 -columns 2 -top ct -bottom cb -shield shield
wake::finish mim_m3_2
quit -noprompt
