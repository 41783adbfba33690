lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

wake::begin pair_common_centroid
wake::pair -device pfet_01v8 -w 2 -l 1 -style common_centroid -units_a 4 -units_b 4 \
    -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b \
    -source_a tail -source_b tail -bulk vdd
wake::finish pair_common_centroid
quit -noprompt
