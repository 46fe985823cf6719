# Watchdog measurement

source scripts/watchdog_post.tcl

# check interpolated crossings and their direction
set marks [watchdog::crossings {0 1 2 3} {0 1 1 0} 0.25]
check::result "two crossings found" [expr {[llength $marks] == 2}] "(got $marks)"
check::near "rise is interpolated" [lindex $marks 0 0] 0.25 1e-12
check::result "first crossing rises" [expr {[lindex $marks 0 1] eq "rise"}] "(got [lindex $marks 0 1])"
check::near "fall is interpolated" [lindex $marks 1 0] 2.75 1e-12
check::result "second crossing falls" [expr {[lindex $marks 1 1] eq "fall"}] "(got [lindex $marks 1 1])"

# find the stuck stretch and the mute of a known INP run
set table [measure::read_table tests/cases/watchdog_run/watchdog_inp_stuck.txt]
lassign [watchdog::stuck_run $table inp 1.2] mute release last next
check::near "INP last edge" [expr {$last * 1e6}] 3.0 1e-6
check::near "INP returning edge" [expr {$next * 1e6}] 9.0 1e-6
check::near "INP mute time" [expr {$mute * 1e6}] 4.001 1e-6
check::near "INP release time" [expr {$release * 1e9}] 19.424 0.001
check::near "hold lag over mute and release" [expr {[watchdog::hold_lag $table 1.2 3.3] * 1e9}] 10.0 1e-6

# find the INN run's own gap and mute
set table [measure::read_table tests/cases/watchdog_run/watchdog_inn_stuck.txt]
lassign [watchdog::stuck_run $table inn 1.2] mute release last next
check::near "INN last edge" [expr {$last * 1e6}] 3.0 1e-6
check::near "INN mute time" [expr {$mute * 1e6}] 5.001 1e-6

# give a run with no mute the whole stretch, so it fails its row
set table [measure::read_table tests/cases/watchdog_no_mute.txt]
lassign [watchdog::stuck_run $table inp 1.2] mute release
check::near "no mute reads as the whole stretch" [expr {$mute * 1e6}] 6.0 1e-6
check::fails "hold that never moves fails" { watchdog::hold_lag $table 1.2 3.3 }

# count mutes with unequal counts in both orders
set table [measure::read_table tests/cases/watchdog_dips.txt]
check::result "two enable dips over one long stretch" [expr {[watchdog::duty_run $table 1.2] == 2}] \
    "(got [watchdog::duty_run $table 1.2])"
set table [measure::read_table tests/cases/watchdog_stretches.txt]
check::result "two long stretches over one dip, short one ignored" [expr {[watchdog::duty_run $table 1.2] == 2}] \
    "(got [watchdog::duty_run $table 1.2])"
set table [measure::read_table tests/cases/watchdog_run/watchdog_duty_2.txt]
check::result "clean duty run has no mute" [expr {[watchdog::duty_run $table 1.2] == 0}] \
    "(got [watchdog::duty_run $table 1.2])"

# take the highest timer after the first edge, in both orders
set table [measure::read_table tests/cases/watchdog_run/watchdog_duty_2.txt]
check::near "timer peak after the first edge" [watchdog::timer_peak $table 0.5e-6] 0.3 1e-9
foreach {first second} {0.2 0.3 0.3 0.2} {
    set fake [dict create time {0 1 2} v(xwatchdog.timer_inp_high) [list 0 $first 0] \
        v(xwatchdog.timer_inp_low) {0 0 0} v(xwatchdog.timer_inn_high) {0 0 0} \
        v(xwatchdog.timer_inn_low) [list 0 $second 0]]
    check::near "timer peak of $first and $second" [watchdog::timer_peak $fake 0] 0.3 1e-9
}

# check hold moving with enable fails
set times {0 1 2 3}
set fake [dict create time $times v(enable) {1.2 1.2 0 0} v(hold) {3.3 3.3 0 0}]
check::fails "hold falling with enable fails" { watchdog::hold_lag $fake 1.2 3.3 }

# run the post script on a known run folder
proc watchdog_post {folder args} {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VIO) 1.2
    set env(SIGNOFF_VDD) 3.3
    foreach name $args { unset env($name) }
    set code [catch {exec tclsh scripts/watchdog_post.tcl 2>@1} output]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
    return [list $code $output]
}
lassign [watchdog_post tests/cases/watchdog_run] code output
check::result "post script runs" [expr {$code == 0}] "($output)"
foreach {name want tol} {mute_inp_us 4.001 1e-4 mute_inn_us 5.001 1e-4 release_inp_ns 19.42 0.01
        hold_lag_ns 10.0 0.01 mutes_2pct 0 0 mutes_98pct 1 0 vio_run_ua 2.0 1e-3
        vio_muted_ua 3.0 1e-3 avdd_run_na 0.1 1e-3 timer_peak_v 0.3 1e-4} {
    if {[regexp "$name = (\\S+)" $output -> got]} {
        check::near "post prints $name" $got $want $tol
    } else {
        check::result "post prints $name" 0 "(not printed)"
    }
}

# reject missing and garbled input
check::fails "missing file fails" { measure::read_table tests/cases/no_such_watchdog.txt }
check::fails "garbled file fails" { measure::read_table tests/cases/watchdog_garbled.txt }
set table [measure::read_table tests/cases/watchdog_no_enable.txt]
check::fails "missing enable column fails" { watchdog::duty_run $table 1.2 }
check::fails "line with no edges fails" { watchdog::gap {0 1 2} {0 0 0} 0.6 }
set table [measure::read_table tests/cases/watchdog_run/watchdog_inp_stuck.txt]
check::fails "record without timers fails the timer peak" { watchdog::timer_peak $table 0 }
lassign [watchdog_post tests/cases/no_such_run] code output
check::result "post fails without its records" [expr {$code != 0}] "($output)"
lassign [watchdog_post tests/cases/watchdog_run SIGNOFF_VIO] code output
check::result "post fails without VIO" [expr {$code != 0}] "($output)"
