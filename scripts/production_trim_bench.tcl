#!/usr/bin/env tclsh
# Production trim bench

source [file join [file dirname [info script]] production_trim.tcl]

# read the run settings
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VIO} {
    if {![info exists env($name)]} {
        puts stderr "production trim: $name is not set"
        exit 1
    }
}
set mode [expr {[llength $argv] ? [lindex $argv 0] : "trim"}]
if {$mode ni {trim settle}} {
    puts stderr "production trim: unknown mode '$mode', expected trim or settle"
    exit 1
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
puts "production trim bench at $env(SIGNOFF_CORNER), mode $mode"

# read timing
# The first read waits 20 us for the loop to start, as the mismatch bench does. Every later
# read waits settle_time after the code change and then averages read_time, both whole
# carrier periods (Production trim, Read timing). Every pause falls 0.6 us after a rising
# stream edge, because a pause on the stream's breakpoint left a state from which the
# resumed transient stopped with 'Timestep too small' (Paused transient on a breakpoint note).
set phase 0.6e-6
set first_settle 20e-6
set settle_time 5e-6
set read_time 10e-6
set most_reads 8

# ngspice session
namespace eval spice {
    variable channel {}
    variable log {}
    variable marker 0
}

# start ngspice on a deck
proc spice::start {deck log_path} {
    variable channel
    variable log
    set log [open $log_path w]
    set channel [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $channel -buffering line
    send "set num_threads=1"
    send "set wr_singlescale"
    send "set wr_vecnames"
}

# send one command and collect its output
# Each command is followed by an echo of a fresh marker, and the output ends at the marker's
# own line, because ngspice also echoes the command line that holds it.
proc spice::send {command} {
    variable channel
    variable log
    variable marker
    incr marker
    set token "@@end $marker@@"
    puts $channel $command
    puts $channel "echo $token"
    set output {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {[string trim $line] eq $token} {
            flush $log
            if {[regexp -nocase -line {timestep too small|aborted|^\s*error|fatal|singular matrix} $output found]} {
                error "ngspice reported '$found' after '$command'"
            }
            return $output
        }
        append output $line \n
    }
    flush $log
    error "ngspice ended during '$command'"
}

# run the transient to a time
proc spice::run_to {stop first tstop} {
    send "delete all"
    send [format "stop when v(clock) > %.9g" $stop]
    if {$first} {
        set output [send [format "tran 2n %.9g 0 2n" $tstop]]
    } else {
        set output [send "resume"]
    }
    if {![string match "*condition met*" $output]} {
        error "the transient did not reach [format %.6g $stop] s"
    }
}

# end the session
proc spice::finish {} {
    variable channel
    variable log
    puts $channel "quit"
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    close $log
    if {[catch {close $channel} message]} {
        error "ngspice exited with '$message'"
    }
}

# set the trim pins to a code
# Only the pins that change are altered, so every pin is altered at the first call.
set pins {}
proc set_code {code} {
    global pins
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $::env(SIGNOFF_VIO) : 0}]
        if {[llength $pins] != 5 || [lindex $pins $bit] != $level} {
            spice::send "alter vcode$bit dc=$level"
        }
        lappend levels $level
    }
    set pins $levels
}

# read state
set now 0.0
set started 0
set count 0
set reads {}

# one tester read at a code
proc tester_read {code} {
    global now started count reads phase first_settle settle_time read_time most_reads dir threshold
    incr count
    if {$count > $most_reads} {
        error "more than $most_reads reads"
    }
    set_code $code
    set wait [expr {$started ? $settle_time : $phase + $first_settle}]
    set stop [expr {$now + $wait + $read_time}]
    set tstart [expr {$stop - $read_time}]
    spice::run_to $stop [expr {!$started}] [expr {$phase + $first_settle + $most_reads * ($settle_time + $read_time) + 5e-6}]
    set started 1
    set now $stop

    # check the bridge and average the tester's output
    set path [file join $dir read.txt]
    file delete -force $path
    spice::send "wrdata $path v(ta) v(tb) v(outa) v(outb) v(inp) v(inn)"
    set record [production::read_window $path $tstart $stop]
    set times [dict get $record time]
    set stream [measure::difference [dict get $record v(inp)] [dict get $record v(inn)]]
    set edges [measure::edges_per_period $times $stream 0.0 [dict get $record v(outa)] $threshold $tstart $stop]
    if {abs($edges - 2.0) > 0.01} {
        error "the bridge made $edges edges per stream period at code $code"
    }
    set offset [production::window_offset_mv $record v(ta) v(tb) $tstart $stop]
    set bridge [production::window_offset_mv $record v(outa) v(outb) $tstart $stop]
    puts [format "read %d at code %2d, %.2f to %.2f us: tester %+8.4f mV, bridge %+8.4f mV, %.3f edges per period" \
        $count $code [expr {$tstart * 1e6}] [expr {$stop * 1e6}] $offset $bridge $edges]
    flush stdout
    lappend reads [list $count $code $offset $bridge]
    return $offset
}

# write the whole-loop deck
set deck_path [file join $dir production_trim.sp]
set deck [open $deck_path w]
puts $deck "Whole loop in a production trim at 50% duty
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.param ripple=0 ripple_hz=10k load_dc=0
.include $root/benches/supplies.inc
.include $root/benches/board.inc
* The sparse solver in place of KLU, because a resume with KLU stopped at its first step
* on one sample, where the same pause with the sparse solver went through (Paused transient
* on a breakpoint note).
.option sparse
.include $root/benches/start.inc
.include $root/cells/celda_int2.spice
.include $root/cells/celda_int3.spice
.include $root/cells/celda_core.spice

* amplifier with its trim pins on the tester
Xcore supply 0 supply 0 vio inp inn outa outb en en c0 c1 c2 c3 c4 celda_core

* stream at 50% duty
Vstream_p stream_p 0 pulse(0 {vio} 0 0.5n 0.5n 1.2495u 2.5u)
Vstream_n stream_n 0 pulse({vio} 0 0 0.5n 0.5n 1.2495u 2.5u)

* trim code from the tester, code 16 at the start
* Each pin is driven through 10 k and 10 pF, a 100 ns edge, as from a tester's driver."
for {set bit 0} {$bit < 5} {incr bit} {
    puts $deck "Vcode$bit code$bit 0 dc [expr {$bit == 4 ? {{vio}} : 0}]"
    puts $deck "Rcode$bit code$bit c$bit 10k"
    puts $deck "Ccode$bit c$bit 0 10p"
}
puts $deck "
* tester's filter on each bridge output
Rtester_a outa ta 10k
Ctester_a ta 0 100p
Rtester_b outb tb 10k
Ctester_b tb 0 100p

* time as a voltage for the pauses
* A pause on time itself puts a breakpoint there, and a resume after the short steps around
* it stopped a run (Paused transient on a breakpoint note).
Vclock clock 0 pwl(0 0 1 1)

.save v(ta) v(tb) v(outa) v(outb) v(inp) v(inn) v(clock)
.end"
close $deck

# run the servo bench on the same part
# Ngspice draws the mismatch of each device in the order in which it expands the instances,
# and the whole loop expands celda_bias ahead of int1. The servo bench therefore gets a
# netlist with an idle celda_bias placed ahead of its int1, so that its int1 receives the
# whole loop's draw (Mismatch draw order note). Its figures are printed without '=', so
# that they are not taken as this bench's.
proc servo_code {} {
    global root dir env
    set netlist [file join $dir servo_netlist.spice]
    set channel [open $netlist w]
    puts $channel "* Cells for the servo trim bench, with the whole loop's draw order"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel "Xorder_bias avdd 0 0 order_1 order_2 order_3 order_4 order_5 celda_bias"
    close $channel
    puts "running the loop-filter DC servo trim bench"
    flush stdout
    set saved $env(SIGNOFF_NETLIST)
    set env(SIGNOFF_NETLIST) $netlist
    set failed [catch {exec tclsh [file join $root scripts trim.tcl] 2>@1} output]
    set env(SIGNOFF_NETLIST) $saved
    if {$failed} {
        error "the servo trim bench failed: $output"
    }
    if {![regexp -line {^searched code = (\d+)$} $output -> code]} {
        error "the servo trim bench printed no code"
    }
    foreach line [split $output \n] {
        if {[regexp {^(offset_pre_mv|offset_post_mv) = (\S+)$} $line -> name value]} {
            puts "servo bench $name $value"
        }
    }
    return $code
}

# settling record
# Steps the code from 16 to 24 and back, and prints the mean of every carrier period, so the
# settling of the loop and of the tester's filter can be read off (Production trim, Settling).
# For each step it also prints the error of a read at the bench's own timing against the
# mean of the segment's last 20 us.
proc settle_record {} {
    global dir phase threshold settle_time read_time
    set previous {}
    set period $production::period
    set plan [list 16 [expr {$phase + 40e-6}] 24 [expr {$phase + 80e-6}] 16 [expr {$phase + 120e-6}]]
    set now $phase
    set first 1
    foreach {code stop} $plan {
        set_code $code
        spice::run_to $stop $first 125e-6
        set path [file join $dir read.txt]
        file delete -force $path
        spice::send "wrdata $path v(ta) v(tb) v(outa) v(outb) v(inp) v(inn)"
        set record [production::read_window $path $now $stop]
        set times [dict get $record time]
        set stream [measure::difference [dict get $record v(inp)] [dict get $record v(inn)]]
        set edges [measure::edges_per_period $times $stream 0.0 [dict get $record v(outa)] $threshold $now $stop]
        puts [format "code %2d from %.1f us, %.3f edges per period" $code [expr {$now * 1e6}] $edges]
        for {set t $now} {$t + $period <= $stop + 1e-12} {set t [expr {$t + $period}]} {
            set end [expr {$t + $period}]
            set tester [production::window_offset_mv $record v(ta) v(tb) $t $end]
            set bridge [production::window_offset_mv $record v(outa) v(outb) $t $end]
            puts [format "settle %6.2f us code %2d tester %+9.4f mV bridge %+9.4f mV" [expr {$end * 1e6}] $code $tester $bridge]
        }
        flush stdout

        # read error at the bench's timing
        set settled [production::window_offset_mv $record v(ta) v(tb) [expr {$stop - 20e-6}] $stop]
        if {$previous ne ""} {
            set begin [expr {$now + $settle_time}]
            set read [production::window_offset_mv $record v(ta) v(tb) $begin [expr {$begin + $read_time}]]
            set direction [expr {$code > $previous ? "up" : "down"}]
            puts [format "step_%s_mv = %.4f" $direction [expr {$settled - $previous_settled}]]
            puts [format "read_error_%s_mv = %.4f" $direction [expr {$read - $settled}]]
        }
        set previous $code
        set previous_settled $settled

        set now $stop
        set first 0
        if {abs($edges - 2.0) > 0.01} {
            error "the bridge made $edges edges per stream period at code $code"
        }
    }
}

# run the mode
if {[catch {
    if {$mode eq "settle"} {
        spice::start $deck_path [file join $dir production_trim.log]
        settle_record
        spice::finish
    } else {
        set servo [servo_code]
        spice::start $deck_path [file join $dir production_trim.log]
        set result [production::trim tester_read]
        spice::finish
        puts "searched code = [dict get $result code] after $count reads"
        puts [format "offset_pre_mv = %.4f" [dict get $result offset_pre_mv]]
        puts "code = [dict get $result code]"
        puts [format "offset_post_mv = %.4f" [dict get $result offset_post_mv]]
        puts "servo_code = $servo"
    }
} message]} {
    puts stderr "production trim: $message"
    exit 1
}
