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

# check duty steps
set points [stream_pulses [stream_steps {0.5 2 0.9 1 0.2 1}] 400e3 0.5e-9]
check::result "steps give one pulse per period" [expr {[llength $points] == 4}]
set widths {}
foreach pulse $points {
    lassign $pulse rise rise_end fall fall_end
    lappend widths [expr {($fall - $rise) / 2.5e-6}]
}
check::near "second period at the first duty" [lindex $widths 1] 0.5 1e-9
check::near "step to the higher duty" [lindex $widths 2] 0.9 1e-9
check::near "step back to the lower duty" [lindex $widths 3] 0.2 1e-9
lassign [lindex $points 3] rise rise_end fall fall_end
check::near "stepped pulse centred in its period" [expr {($rise + $fall) / 2}] 8.75e-6 1e-15
check::fails "odd step list fails" {stream_steps {0.5 2 0.9}}
check::fails "zero periods fail" {stream_steps {0.5 0}}
check::fails "duty of one fails" {stream_pulses {0.5 1.0} 400e3 0.5e-9}
check::fails "garbled duty fails" {stream_pulses {0.5 x} 400e3 0.5e-9}

# check a held pulse
set points [stream_pulses [stream_steps {0.5 6}] 400e3 0.5e-9]
set held [stream_hold $points 2 4]
check::result "held pulse replaces three" [expr {[llength $held] == 4}] "(got [llength $held])"
lassign [lindex $held 2] rise rise_end fall fall_end
check::near "held pulse rises in its first period" $rise 5.625e-6 1e-15
check::near "held pulse falls in its last period" $fall 11.875e-6 1e-15
check::near "pulse after the hold unchanged" [lindex $held 3 0] 13.125e-6 1e-15
check::fails "hold past the end fails" {stream_hold $points 4 6}
check::fails "hold of one period fails" {stream_hold $points 3 3}
check::fails "garbled hold fails" {stream_hold $points x 4}
