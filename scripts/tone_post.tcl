#!/usr/bin/env tclsh
# Tone figures

source [file join [file dirname [info script]] measure.tcl]

set tone 5e3
set receiver 16.0
set start 25e-6
set stop 125e-6

# take another window when given, for the comparison with long records
if {[llength $argv] == 2} {
    lassign $argv start stop
} elseif {[llength $argv] != 0} {
    error "usage: tone_post.tcl ?start stop?"
}

# read the record
set data [measure::record tone.txt]
set time [dict get $data time]
set load [measure::difference [dict get $data v(loadp)] [dict get $data v(loadn)]]
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]

# fit the fundamentals
# The window holds half a tone period, so each fit carries its own DC term.
lassign [measure::fit $time $load $tone $start $stop] load_amplitude
lassign [measure::fit $time $stream $tone $start $stop] stream_amplitude
if {$stream_amplitude <= 0} {
    error "tone: the stream has no $tone Hz component"
}

# compute power and efficiency
set load_power [expr {[measure::mean $time [measure::product $load $load] $start $stop] / $receiver}]
set battery_current [dict get $data i(vbattery)]
set battery_power [expr {-[measure::mean $time [measure::product [dict get $data v(supply)] $battery_current] $start $stop]}]
if {$battery_power <= 0} {
    error "tone: the battery delivers no power"
}

# count bridge edges against the stream's
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set edges_per_period [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold $start $stop]

puts [format "gain_db = %.4f" [expr {20 * log10($load_amplitude / $stream_amplitude)}]]
puts [format "pout_mw = %.3f" [expr {$load_amplitude ** 2 / 2 / $receiver * 1e3}]]
puts [format "efficiency_pct = %.3f" [expr {100 * $load_power / $battery_power}]]
puts [format "edges_per_period = %.3f" $edges_per_period]

# find the largest bridge stress
set supply [dict get $data v(supply)]
set ground [lrepeat [llength $supply] 0.0]
set vgs_max 0.0
set vds_max 0.0
set overshoot 0.0
foreach leg {a b} {
    set out [dict get $data v(out$leg)]
    set pmos_gate [dict get $data v(xcore.gp$leg)]
    set nmos_gate [dict get $data v(xcore.gn$leg)]
    set vgs_max [measure::largest $vgs_max [measure::difference $supply $pmos_gate] $nmos_gate]
    set vds_max [measure::largest $vds_max [measure::difference $supply $out] $out]
    set overshoot [measure::largest $overshoot [measure::difference $out $supply] [measure::difference $ground $out]]
}
puts [format "bridge_vgs_max_v = %.3f" $vgs_max]
puts [format "bridge_vds_max_v = %.3f" $vds_max]
puts [format "bridge_overshoot_v = %.3f" $overshoot]

# print the voltage across the clamps of int2 and int3 at the tone's crest
foreach stage {2 3} {
    puts [format "int${stage}_network_v = %.4f" [measure::network_peak $data $stage $start $stop]]
}
