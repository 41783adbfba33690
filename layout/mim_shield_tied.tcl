lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a small bank whose shield is tied to its bottom plate
wake::begin mim_shield_tied
wake::mim_array -w 5 -l 5 -rows 2 -columns 2 -top ct -bottom cb -shield cb
wake::finish mim_shield_tied
quit -noprompt
