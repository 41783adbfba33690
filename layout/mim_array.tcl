lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# sixteen m3_1 units from env to vss over their own shield
# The test bank keeps its own size, apart from CF's, so that the mim bench
# and the figures of doc/primitives.rst stay those of this bank.
wake::begin mim_array
wake::mim_array -w 11.7 -l 11.7 -rows 4 -columns 4 -top env -bottom vss -shield shield
wake::finish mim_array
quit -noprompt
