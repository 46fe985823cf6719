#!/usr/bin/env tclsh
# Mismatch figures

source [file join [file dirname [info script]] measure.tcl]

# The window holds eight carrier periods after 20 us. On the 65 us records of the CI run on
# commit 1e11635 it gave each sample's offset within 0.032 mV of the window 25 to 65 us
# (Whole-loop cost note).
set start 20e-6
set stop 40e-6

# read the record
set data [measure::record mismatch.txt]
set time [dict get $data time]
set bridge [measure::difference [dict get $data v(outa)] [dict get $data v(outb)]]
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]

# count bridge edges against the stream's
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set edges_per_period [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold $start $stop]
puts [format "edges_per_period = %.3f" $edges_per_period]

# take the DC at the bridge over whole carrier periods
puts [format "offset_mv = %.3f" [expr {1e3 * [measure::mean $time $bridge $start $stop]}]]
