# Stream stimulus tests

source scripts/stream.tcl

# check duty at the tone's crest and trough
set points [stream_edges 100e3 0.5 4 400e3 0.5e-9]
set periods {}
foreach pulse $points {
    lassign $pulse rise rise_end fall fall_end
    lappend periods [expr {($fall - $rise) / 2.5e-6}]
}
check::near "stream duty at the crest" [lindex $periods 0] [expr {0.5 + 0.25 * sin(acos(-1) / 4)}] 1e-9
check::near "stream duty at the trough" [lindex $periods 2] [expr {0.5 - 0.25 * sin(acos(-1) / 4)}] 1e-9

# check pulses are centred and edges are 0.5 ns
lassign [lindex $points 1] rise rise_end fall fall_end
check::near "stream pulse centred" [expr {($rise + $fall) / 2}] 3.75e-6 1e-15
check::near "stream edge length" [expr {$rise_end - $rise}] 0.5e-9 1e-15

# check the complement starts high
set text [stream_source Vn node_n $points 1]
check::result "stream complement starts at vio" [string match "Vn node_n 0 PWL(0 {vio}*" $text]
