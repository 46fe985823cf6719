#!/usr/bin/env tclsh
# Sequencer place and route

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_reports.tcl]
set design celda_seq
set period_ns 81.380
set cores 2

# fail with a message
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# read a whole file
proc slurp {path} {
    if {[catch {logic_reports::slurp $path} text]} {
        fail $text
    }
    return $text
}

# write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# choose the run folder
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set folder [file join $root build flow]
}
file delete -force $folder
file mkdir $folder
puts "flow for $design in $folder"
set platform_dir [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set slow_lib [file join $platform_dir lib sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $platform_dir lib sg13g2_stdcell_fast_1p32V_m40C.lib]

# write the constraints
# EN passes through its own synchroniser. RST_N is released without one, because on the
# first edge after release every register but the synchroniser's first stage loads its
# reset value again.
set sdc [file join $folder $design.sdc]
spill $sdc [string map [list @PERIOD@ $period_ns @DESIGN@ $design] {current_design @DESIGN@

# 12.288 MHz sequencer clock
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
set_false_path -from [get_ports {en rst_n}]
set_input_transition 0.5 [get_ports {en rst_n}]

# outputs into the analog level shifters
set_output_delay 16.276 -clock clk [get_ports {bias_en drive_en}]
set_load 0.02 [get_ports {bias_en drive_en}]
}]

# write the flow settings
set config [file join $folder config.mk]
spill $config [string map [list @DESIGN@ $design @SOURCE@ [file join $root logic $design.sv] @SDC@ $sdc \
        @SLOW@ $slow_lib @FAST@ $fast_lib] {export DESIGN_NAME = @DESIGN@
export DESIGN_NICKNAME = @DESIGN@
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = @SOURCE@
export SDC_FILE = @SDC@
export SYNTH_HDL_FRONTEND = slang

# both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.1

# small fixed die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.3

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
}]

# run the stock flow
set log [file join $folder flow.log]
puts "running the flow, log in $log"
set started [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$folder NUM_CORES=$cores finish >& $log}]} {
    fail "the flow stopped, see $log"
}
puts "flow finished in [expr {[clock seconds] - $started}] s"

set results [file join $folder results ihp-sg13g2 $design base]
set reports [file join $folder reports ihp-sg13g2 $design base]
set logs [file join $folder logs ihp-sg13g2 $design base]
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef]] {
    if {![file exists $path]} {
        fail "the flow wrote no $path"
    }
}

# count routing and antenna violations
set route_log [slurp [file join $logs 5_2_route.log]]
set drc_report [slurp [file join $reports 5_route_drc.rpt]]
if {[catch {logic_reports::route_violations $route_log $drc_report} route_violations]} {
    fail "[file join $logs 5_2_route.log]: $route_violations"
}
if {[catch {logic_reports::antenna_violations $route_log} antenna_violations]} {
    fail "[file join $logs 5_2_route.log]: $antenna_violations"
}
puts "routing violations: $route_violations, antenna violations: $antenna_violations"

# time one corner at a time
proc worst_slack {folder results sdc corner lib} {
    set script [file join $folder sta_$corner.tcl]
    spill $script [string map [list @ODB@ [file join $results 6_final.odb] @LIB@ $lib @SDC@ $sdc \
            @SPEF@ [file join $results 6_final.spef]] {read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @SPEF@
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format full_clock_expanded -digits 3
exit
}]
    set log [file join $folder sta_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $script >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set text [slurp $log]
    if {[catch {logic_reports::worst_slack $text} slack]} {
        fail "$log: $slack"
    }
    regexp -line {^setup_slack (\S+)} $text -> setup
    regexp -line {^hold_slack (\S+)} $text -> hold
    puts "$corner corner: setup slack $setup ns, hold slack $hold ns"
    return $slack
}
set slow [worst_slack $folder $results $sdc slow $slow_lib]
set fast [worst_slack $folder $results $sdc fast $fast_lib]

puts [format "slack_slow_ns = %.4f" $slow]
puts [format "slack_fast_ns = %.4f" $fast]
puts [format "violations = %d" [expr {$route_violations + $antenna_violations}]]
