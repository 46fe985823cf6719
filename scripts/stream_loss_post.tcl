#!/usr/bin/env tclsh
# Stream-loss figures

source [file join [file dirname [info script]] measure.tcl]

# name the stuck line
set line [lindex $argv 0]
if {$line ni {inp inn}} {
    puts stderr "usage: stream_loss_post.tcl inp|inn"
    exit 2
}

# read the record
set data [measure::record stream_loss.txt]
set time [dict get $data time]
set stop [lindex $time end]
set vio $env(SIGNOFF_VIO)
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]
set load [measure::difference [dict get $data v(loadp)] [dict get $data v(loadn)]]
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

# find the stuck line's last edge and its return
lassign [measure::longest_gap $time [dict get $data v($line)] [expr {$vio / 2.0}] 0.0 $stop] last_edge return_edge
puts [format "stuck_us = %.3f" [expr {($return_edge - $last_edge) * 1e6}]]

# time from the last edge until both legs stay low, 0.70 V above PGND
set low_a [measure::settled_below $time [dict get $data v(outa)] 0.7 $last_edge $return_edge]
set low_b [measure::settled_below $time [dict get $data v(outb)] 0.7 $last_edge $return_edge]
puts [format "mute_us = %.3f" [expr {(max($low_a, $low_b) - $last_edge) * 1e6}]]

# periods from the stream's return until two edges per period hold
lassign [measure::tracking_start $time $stream 0.0 [dict get $data v(outa)] $threshold $return_edge $stop] tracking periods
puts "resume_periods = $periods"
puts [format "resume_us = %.3f" [expr {($tracking - $return_edge) * 1e6}]]

# load before the release, and its largest swing after it, averaged over each carrier period
set before [measure::mean $time $load [expr {$return_edge - 2.5e-6}] $return_edge]
set peak [measure::period_mean_peak $time $load 2.5e-6 $return_edge $stop]
puts [format "load_release_mv = %.2f" [expr {abs($before) * 1e3}]]
puts [format "load_peak_mv = %.2f" [expr {abs($peak) * 1e3}]]

# swing that the release adds to the load, beyond where it stood
puts [format "click_mv = %.2f" [expr {max(0.0, abs($peak) - abs($before)) * 1e3}]]
