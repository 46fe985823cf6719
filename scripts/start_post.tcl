#!/usr/bin/env tclsh
# Whole-loop start figures

source [file join [file dirname [info script]] measure.tcl]

# read the record
set data [measure::record ripple.txt]
set time [dict get $data time]
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]
set stop [lindex $time end]
puts [format "reached_us = %.3f" [expr {$stop * 1e6}]]

# count bridge edges over the last two stream periods
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set start [expr {$stop - 5e-6}]
set edges_per_period [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold $start $stop]
puts [format "edges_per_period = %.3f" $edges_per_period]

# count the watchdog's mutes
set enable_threshold [expr {$env(SIGNOFF_VIO) / 2.0}]
puts "mutes = [measure::mutes $time [dict get $data v(xcore.enable)] $enable_threshold 0.0 $stop]"
