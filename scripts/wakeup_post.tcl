#!/usr/bin/env tclsh
# Wake-up figures

source [file join [file dirname [info script]] measure.tcl]

# read the record
set data [measure::record wakeup.txt]
set time [dict get $data time]
set stop [lindex $time end]
set vio $env(SIGNOFF_VIO)
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]
set load [measure::difference [dict get $data v(loadp)] [dict get $data v(loadn)]]
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

# find the bias enable and the drivers' release
set bias_on [lindex [measure::rising_times wakeup_post $time [dict get $data v(xcelda.bias_en)] [expr {$vio / 2.0}] 0.0 $stop] 0]
set release [lindex [measure::rising_times wakeup_post $time [dict get $data v(xcelda.drive_en)] [expr {$vio / 2.0}] 0.0 $stop] 0]
if {$bias_on eq "" || $release eq ""} {
    puts stderr "error: the sequencer raised bias_en at '$bias_on' and drive_en at '$release'"
    exit 1
}
puts [format "bias_on_us = %.3f" [expr {$bias_on * 1e6}]]
puts [format "release_us = %.3f" [expr {$release * 1e6}]]

# time from the release until two edges per stream period hold
lassign [measure::tracking_start $time $stream 0.0 [dict get $data v(outa)] $threshold $release $stop] tracking periods
puts [format "track_us = %.3f" [expr {($tracking - $release) * 1e6}]]
puts "track_periods = $periods"

# count bridge edges over the last two stream periods
set edges_per_period [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold [expr {$stop - 5e-6}] $stop]
puts [format "edges_per_period = %.3f" $edges_per_period]

# load before the release, and its largest swing after it, averaged over each carrier period
set before [measure::mean $time $load [expr {$release - 2.5e-6}] $release]
set peak [measure::period_mean_peak $time $load 2.5e-6 $release $stop]
puts [format "load_release_mv = %.2f" [expr {abs($before) * 1e3}]]
puts [format "load_peak_mv = %.2f" [expr {abs($peak) * 1e3}]]

# swing that the release adds to the load, beyond where it stood
puts [format "click_mv = %.2f" [expr {max(0.0, abs($peak) - abs($before)) * 1e3}]]
