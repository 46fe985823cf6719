#!/usr/bin/env tclsh
# Clipping recovery figures

source [file join [file dirname [info script]] measure.tcl]

# the stream steps to 98% duty at 30 us and back to 50% at 50 us
set overload 30e-6
set back 50e-6
set period 2.5e-6

# read the record
set data [measure::record clipping.txt]
set time [dict get $data time]
set stop [lindex $time end]
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
foreach stage {1 2 3} {
    set swing($stage) [measure::difference [dict get $data v(xcore.y${stage}p)] [dict get $data v(xcore.y${stage}n)]]
}

# show that the loop clips
set edges_overload [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold [expr {$overload + 5e-6}] $back]
puts [format "edges_overload = %.3f" $edges_overload]
foreach stage {1 2 3} {
    puts [format "int${stage}_peak_v = %.3f" [measure::peak $time $swing($stage) $overload [expr {$back + 10e-6}]]]
}

# find the first period from which every later period has two bridge edges
set recovery -1
for {set start $back} {$start < $stop - 4 * $period} {set start [expr {$start + $period}]} {
    set edges [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold $start $stop]
    if {abs($edges - 2.0) < 1e-9} {
        set recovery [expr {$start - $back}]
        break
    }
}
if {$recovery < 0} {
    error "clipping: the bridge does not follow the stream again before the end of the record"
}
puts [format "recovery_us = %.2f" [expr {$recovery * 1e6}]]

# show where the loop filter ends up
set tail [expr {$stop - 10e-6}]
foreach stage {1 2 3} {
    puts [format "int${stage}_end_v = %.4f" [measure::peak $time $swing($stage) $tail $stop]]
}
set load [measure::difference [dict get $data v(loadp)] [dict get $data v(loadn)]]
puts [format "load_end_mv = %.2f" [expr {[measure::mean $time $load $tail $stop] * 1e3}]]
