lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# the detector's sink row, M2 and the replica's sink on one reference unit
set m2 [dict get $wake::sizes m2]
set reference [dict get $wake::sizes reference]
foreach key {w l} {
    if {[dict get $m2 $key] != [dict get $reference $key]} {
        error "mirror_row draws M2 and the reference unit in one row, but the sizing gives $key [dict get $m2 $key] and [dict get $reference $key]"
    }
}
set ratio [expr {[dict get $m2 units] / [dict get $reference units]}]
wake::begin mirror_row
wake::mirror_row -device nfet_01v8 -w [dict get $m2 w] -l [dict get $m2 l] \
    -reference [dict get $reference units] -ratios [list $ratio 1] \
    -gate sink_gate -drains {sink replica_sink} -source vss -bulk vss
wake::finish mirror_row
quit -noprompt
