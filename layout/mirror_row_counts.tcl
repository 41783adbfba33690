lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a bank of outputs by unit count, with no reference of its own
wake::begin mirror_row_counts
wake::mirror_row -device pfet_01v8 -w 2 -l 1 -reference 0 -counts {2 3 1} \
    -gate bias -drains {out_a out_b out_c} -source vdd -bulk vdd
wake::finish mirror_row_counts
quit -noprompt
