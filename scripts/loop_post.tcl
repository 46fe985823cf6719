#!/usr/bin/env tclsh
# Loop margin figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loopgain.tcl]

set tones {100e3 140e3 220e3 340e3}
set start 25e-6
set stop 75e-6

# take another window when given, for the comparison with long records
if {[llength $argv] == 2} {
    lassign $argv start stop
} elseif {[llength $argv] != 0} {
    error "usage: loop_post.tcl ?start stop?"
}

# read the record
set data [measure::record loop.txt]
set time [dict get $data time]
set returned [measure::difference [dict get $data v(y1p)] [dict get $data v(y1n)]]
set injected [measure::difference [dict get $data v(x1p)] [dict get $data v(x1n)]]

# form T = -returned / injected at each tone
set points {}
foreach tone $tones {
    lassign [measure::fourier $time $returned $tone $start $stop] returned_amplitude returned_phase
    lassign [measure::fourier $time $injected $tone $start $stop] injected_amplitude injected_phase
    if {$injected_amplitude <= 0} {
        error "loop: no injected tone at $tone Hz"
    }
    set magnitude [expr {$returned_amplitude / $injected_amplitude}]
    set phase [expr {$returned_phase - $injected_phase + 180.0}]
    puts [format "loop: %6.0f kHz  |T| = %.3f  phase = %.1f deg" [expr {$tone / 1e3}] $magnitude $phase]
    lappend points [list $tone $magnitude $phase]
}

lassign [loopgain::margin $points] crossing margin
puts [format "crossover_khz = %.1f" [expr {$crossing / 1e3}]]
puts [format "pm_deg = %.2f" $margin]
