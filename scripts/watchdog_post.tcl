#!/usr/bin/env tclsh
# Watchdog figures

source [file join [file dirname [info script]] measure.tcl]

namespace eval watchdog {
    # both legs count as low below 0.70 V above PGND
    variable leg_low 0.70
    # a mute in the duty runs is both legs low for longer than this
    variable mute_least 200e-9
}

# one named column of a table
proc watchdog::column {table name} {
    if {![dict exists $table $name]} {
        error "watchdog: the record has no column '$name'"
    }
    return [dict get $table $name]
}

# interpolated crossings of a threshold, each as {time direction}
proc watchdog::crossings {times values threshold} {
    measure::check_window watchdog::crossings $times $values [lindex $times 0] [lindex $times end]
    set marks {}
    set previous_time {}
    foreach t $times x $values {
        if {$previous_time ne ""} {
            if {$t < $previous_time} {
                error "watchdog: time runs backwards at $t"
            }
            set was_above [expr {$previous_value >= $threshold}]
            set is_above [expr {$x >= $threshold}]
            if {$was_above != $is_above && $t > $previous_time} {
                set fraction [expr {($threshold - $previous_value) / ($x - $previous_value)}]
                set at [expr {$previous_time + $fraction * ($t - $previous_time)}]
                lappend marks [list $at [expr {$is_above ? "rise" : "fall"}]]
            }
        }
        set previous_time $t
        set previous_value $x
    }
    return $marks
}

# longest stretch without an edge, as {last_edge next_edge}
proc watchdog::gap {times line threshold} {
    set marks [crossings $times $line $threshold]
    if {[llength $marks] < 2} {
        error "watchdog: the stream line crosses [llength $marks] times, fewer than 2"
    }
    set widest -1
    foreach first [lrange $marks 0 end-1] second [lrange $marks 1 end] {
        set length [expr {[lindex $second 0] - [lindex $first 0]}]
        if {$length > $widest} {
            set widest $length
            set result [list [lindex $first 0] [lindex $second 0]]
        }
    }
    return $result
}

# intervals with both legs low, each as {start end}
#
# An interval starts and ends at the sample where the state changes, so its ends are
# accurate to one time step. One that is still open at the end of the record ends there.
proc watchdog::both_low {times outa outb threshold} {
    measure::check_window watchdog::both_low $times $outa [lindex $times 0] [lindex $times end]
    if {[llength $outb] != [llength $times]} {
        error "watchdog: [llength $times] times but [llength $outb] samples of the second leg"
    }
    set intervals {}
    set start {}
    foreach t $times a $outa b $outb {
        if {![string is double -strict $b]} {
            error "watchdog: sample '$b' is not a number"
        }
        set low [expr {$a < $threshold && $b < $threshold}]
        if {$low && $start eq ""} {
            set start $t
        } elseif {!$low && $start ne ""} {
            lappend intervals [list $start $t]
            set start {}
        }
    }
    if {$start ne ""} {
        lappend intervals [list $start [lindex $times end]]
    }
    return $intervals
}

# first mute after a time: both legs low for at least a least length, or from before a limit up to it
proc watchdog::mute_start {times outa outb threshold after until least} {
    foreach interval [both_low $times $outa $outb $threshold] {
        lassign $interval start end
        if {$start < $after} {
            continue
        }
        if {$start >= $until} {
            break
        }
        if {$end - $start >= $least || $end >= $until} {
            return $start
        }
    }
    return {}
}

# first rise of either leg after a time
proc watchdog::release {times outa outb threshold after} {
    set found {}
    foreach leg [list $outa $outb] {
        foreach mark [crossings $times $leg $threshold] {
            lassign $mark at direction
            if {$direction eq "rise" && $at > $after} {
                if {$found eq "" || $at < $found} {
                    set found $at
                }
                break
            }
        }
    }
    return $found
}

# mutes in a run: enable falls or long stretches with both legs low, whichever count is larger
proc watchdog::mutes {times enable enable_threshold outa outb threshold after least} {
    set falls 0
    foreach mark [crossings $times $enable $enable_threshold] {
        if {[lindex $mark 0] > $after && [lindex $mark 1] eq "fall"} {
            incr falls
        }
    }
    set stretches 0
    foreach interval [both_low $times $outa $outb $threshold] {
        lassign $interval start end
        if {$end > $after && $end - $start >= $least} {
            incr stretches
        }
    }
    return [expr {max($falls, $stretches)}]
}

# mute and release of one stuck-line run
#
# Returns {mute_s release_s last_edge next_edge}. A run with no mute before the line
# returns gives the whole stretch as its mute time, and one with no release gives the
# rest of the run, so either fails its row rather than reading as a pass.
proc watchdog::stuck_run {table line vio} {
    variable leg_low
    variable mute_least
    set times [column $table time]
    set outa [column $table v(outa)]
    set outb [column $table v(outb)]
    lassign [gap $times [column $table v($line)] [expr {$vio / 2.0}]] last_edge next_edge

    set muted [mute_start $times $outa $outb $leg_low $last_edge $next_edge $mute_least]
    if {$muted eq ""} {
        puts "$line: no mute before the stream returned"
        set mute [expr {$next_edge - $last_edge}]
    } else {
        set mute [expr {$muted - $last_edge}]
    }

    set released [release $times $outa $outb $leg_low $next_edge]
    if {$released eq ""} {
        puts "$line: the bridge did not switch again after the stream returned"
        set released [lindex $times end]
    }
    return [list $mute [expr {$released - $next_edge}] $last_edge $next_edge]
}

# largest lag of hold behind enable over a mute and its release
#
# Hold must rise as enable falls and fall as it rises. A run whose hold does not cross
# once each way for each enable crossing fails.
proc watchdog::hold_lag {table vio avdd} {
    set times [column $table time]
    set enable [crossings $times [column $table v(enable)] [expr {$vio / 2.0}]]
    set hold [crossings $times [column $table v(hold)] [expr {$avdd / 2.0}]]
    if {[llength $enable] == 0} {
        error "watchdog: enable never crosses in the stuck run"
    }
    if {[llength $hold] != [llength $enable]} {
        error "watchdog: hold crosses [llength $hold] times against [llength $enable] enable crossings"
    }
    set worst 0.0
    foreach e $enable h $hold {
        if {[lindex $e 1] eq [lindex $h 1]} {
            error "watchdog: hold moves with enable at [lindex $h 0], not against it"
        }
        set lag [expr {abs([lindex $h 0] - [lindex $e 0])}]
        if {$lag > $worst} {
            set worst $lag
        }
    }
    return $worst
}

# mutes of one duty run, counted after the stream's first edge
proc watchdog::duty_run {table vio} {
    variable leg_low
    variable mute_least
    set times [column $table time]
    set marks [crossings $times [column $table v(inp)] [expr {$vio / 2.0}]]
    if {[llength $marks] < 4} {
        error "watchdog: the stream crosses [llength $marks] times in the duty run"
    }
    return [mutes $times [column $table v(enable)] [expr {$vio / 2.0}] \
        [column $table v(outa)] [column $table v(outb)] $leg_low [lindex $marks 0 0] $mute_least]
}

# highest level of the four timers after a time
proc watchdog::timer_peak {table after} {
    set times [column $table time]
    set peak {}
    foreach line {inp inn} {
        foreach level {high low} {
            set values [column $table v(xwatchdog.timer_${line}_$level)]
            set highest [measure::largest -1e9 [lindex [measure::clip $times $values $after [lindex $times end]] 1]]
            if {$peak eq "" || $highest > $peak} {
                set peak $highest
            }
        }
    }
    return $peak
}

# mean supply currents of the watchdog in a window, as {vio_a avdd_a}
proc watchdog::supply {table start stop} {
    set times [column $table time]
    return [list [measure::mean $times [column $table i(vwatchdog_vio)] $start $stop] \
        [measure::mean $times [column $table i(vwatchdog_avdd)] $start $stop]]
}

proc watchdog::main {} {
    global env
    if {![info exists env(SIGNOFF_VIO)]} {
        error "SIGNOFF_VIO is not set"
    }
    set vio $env(SIGNOFF_VIO)
    if {![string is double -strict $vio] || $vio <= 0} {
        error "VIO '$vio' is not a positive number"
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to a number"
    }
    set avdd $env(SIGNOFF_VDD)
    puts "VIO $vio V, AVDD $avdd V"

    # measure the stuck-line runs
    foreach line {inp inn} {
        set table($line) [measure::record watchdog_${line}_stuck.txt]
        lassign [stuck_run $table($line) $line $vio] mute($line) release($line) last($line) next($line)
        set lag($line) [hold_lag $table($line) $vio $avdd]
        puts [format "%s stuck from %.3f us, back at %.3f us" $line \
            [expr {$last($line) * 1e6}] [expr {$next($line) * 1e6}]]
    }

    # measure the duty runs
    foreach duty {2 98} {
        set record [measure::record watchdog_duty_$duty.txt]
        set count($duty) [duty_run $record $vio]
        set first [lindex [crossings [column $record time] [column $record v(inp)] [expr {$vio / 2.0}]] 0 0]
        set peak($duty) [timer_peak $record $first]
        puts [format "duty %s%%: %d mutes, timers up to %.3f V" $duty $count($duty) $peak($duty)]
    }

    # take the supply over the normal periods and the muted stretch of the INP run
    set times [column $table(inp) time]
    set first [lindex [crossings $times [column $table(inp) v(inp)] [expr {$vio / 2.0}]] 0 0]
    lassign [supply $table(inp) $first $last(inp)] vio_run avdd_run
    lassign [supply $table(inp) [expr {$last(inp) + $mute(inp) + 1e-6}] $next(inp)] vio_muted avdd_muted

    puts [format "mute_inp_us = %.4f" [expr {$mute(inp) * 1e6}]]
    puts [format "mute_inn_us = %.4f" [expr {$mute(inn) * 1e6}]]
    puts [format "release_inp_ns = %.2f" [expr {$release(inp) * 1e9}]]
    puts [format "release_inn_ns = %.2f" [expr {$release(inn) * 1e9}]]
    puts [format "hold_lag_ns = %.2f" [expr {max($lag(inp), $lag(inn)) * 1e9}]]
    puts [format "mutes_2pct = %d" $count(2)]
    puts [format "mutes_98pct = %d" $count(98)]
    puts [format "timer_peak_v = %.4f" [expr {max($peak(2), $peak(98))}]]
    puts [format "vio_run_ua = %.3f" [expr {$vio_run * 1e6}]]
    puts [format "vio_muted_ua = %.3f" [expr {$vio_muted * 1e6}]]
    puts [format "avdd_run_na = %.3f" [expr {$avdd_run * 1e9}]]
    puts [format "avdd_muted_na = %.3f" [expr {$avdd_muted * 1e9}]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch watchdog::main message]} {
        puts stderr "watchdog: $message"
        exit 1
    }
}
