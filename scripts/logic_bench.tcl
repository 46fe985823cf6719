#!/usr/bin/env tclsh
# Sequencer bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts logic_reports.tcl]

# The start-up bench's slowest corner (ss_hot) took 1.63 us, so the model's bias takes that long.
set bias_start_s 1.63e-6
set seed 20261224
set params_file [file join $root tests cases model_params_tt.txt]

# fail with a message
proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# read a whole file
proc slurp {path} {
    if {[catch {logic_reports::slurp $path} text]} {
        fail $text
    }
    return $text
}

# read one figure that a run must print exactly once
proc figure {text name log} {
    if {[catch {logic_reports::figure $text $name} value]} {
        fail "$value, see $log"
    }
    return $value
}

# choose the run folder
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize [file join $env(SIGNOFF_DIR) logic]]
} else {
    set folder [file join $root build logic]
}
file delete -force $folder
file mkdir $folder
puts "logic bench in $folder"
set design [file join $root logic celda_seq.sv]

# write the model settings
if {[catch {model::read_params $params_file} params]} {
    fail $params
}
set settings [file join $folder settings.txt]
set channel [open $settings w]
dict for {key value} $params {
    if {[string is double -strict $value]} { puts $channel "$key $value" }
}
puts $channel "bias_start_s $bias_start_s"
puts $channel "seed $seed"
close $channel

# build the testbench around the model
# The model's own top is left out, so the testbench is the only top.
set sources [list $design [file join $root logic celda_seq_tb.sv]]
foreach source [lsort [glob [file join $root model *.sv]]] {
    if {[file tail $source] ne "celda_model.sv"} { lappend sources $source }
}
set log [file join $folder build.log]
puts "building the testbench"
if {[catch {exec verilator --binary --timing --timescale 1ns/1ps -O3 -Wno-fatal -Wno-lint -Wno-style \
        --build-jobs 1 --top-module celda_seq_tb -Mdir [file join $folder obj] -o celda_seq_tb -CFLAGS -O2 \
        {*}$sources >& $log}]} {
    fail "the testbench build failed, see $log"
}

# run it
set log [file join $folder bench.log]
puts "running the testbench"
if {[catch {exec [file join $folder obj celda_seq_tb] +settings=$settings >& $log}]} {
    fail "the testbench stopped, see $log"
}
set text [slurp $log]
foreach line [split $text "\n"] {
    if {[regexp {^(test|power|FAIL|celda_seq_tb)} $line]} { puts "  $line" }
}
if {![regexp {celda_seq_tb: \d+ releases} $text]} {
    fail "the testbench did not reach its end, see $log"
}
set failures [figure $text failures $log]

# run the reset test in Icarus
set log [file join $folder reset.log]
set image [file join $folder reset.vvp]
puts "running the reset test"
if {[catch {exec iverilog -g2012 -o $image [file join $root logic celda_seq_reset_tb.sv] $design >& $log}]} {
    fail "the reset test did not compile, see $log"
}
if {[catch {exec vvp -n $image >>& $log}]} {
    fail "the reset test stopped, see $log"
}
set text [slurp $log]
foreach line [split $text "\n"] {
    if {[regexp {^(reset test|UNKNOWN)} $line]} { puts "  $line" }
}
if {![regexp {reset test: (\d+) samples} $text -> samples] || $samples == 0} {
    fail "the reset test did not reach its end, see $log"
}
set unknowns [figure $text reset_unknowns $log]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
