lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# the envelope filter CF from env to vss over its own shield
set cf [dict get $wake::sizes cf]
wake::begin mim_array
wake::mim_array -w [dict get $cf w] -l [dict get $cf l] -rows [dict get $cf rows] \
    -columns [dict get $cf columns] -top env -bottom vss -shield shield
wake::finish mim_array
quit -noprompt
