lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a stacked bank, the middle plate between met3 and met5 on the bottom net
wake::begin mim_stacked
wake::mim_array -kind stacked -w 12 -l 12 -rows 2 -columns 2 -top ct -bottom cb
wake::finish mim_stacked
quit -noprompt
