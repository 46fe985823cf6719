# Production trim tests

source scripts/production_trim.tcl

# linear part with a known offset
proc linear_part {offset step code} {
    global calls
    lappend calls $code
    return [expr {$offset + $step * ($code - 15.5)}]
}

# best code of a linear part by brute force
proc best_code {offset step} {
    set best 0
    for {set k 1} {$k < 32} {incr k} {
        if {abs($offset + $step * ($k - 15.5)) < abs($offset + $step * ($best - 15.5))} {
            set best $k
        }
    }
    return $best
}

# read that fails at one code
proc failing_part {bad code} {
    if {$code == $bad} {
        error "no read at code $code"
    }
    return [expr {5.0 + 1.58 * ($code - 15.5)}]
}

# square wave and DC on uneven steps
# The high half is sampled at 50 ns and the low half at 300 ns, so a mean of the samples
# is far from the DC, and the time-weighted mean is exact because every corner is a sample.
proc square_record {dc amplitude tstop} {
    set period 2.5e-6
    set edge 20e-9
    set times {}
    set values {}
    for {set start 0.0} {$start < $tstop - 1e-12} {set start [expr {$start + $period}]} {
        set corners [list 0.0 $edge [expr {$period / 2}] [expr {$period / 2 + $edge}] $period]
        set levels [list -1 1 1 -1 -1]
        foreach t0 [lrange $corners 0 end-1] t1 [lrange $corners 1 end] \
                x0 [lrange $levels 0 end-1] x1 [lrange $levels 1 end] {
            set step [expr {$x0 > 0 && $x1 > 0 ? 50e-9 : 300e-9}]
            for {set t $t0} {$t < $t1 - 1e-15} {set t [expr {$t + $step}]} {
                set fraction [expr {($t - $t0) / ($t1 - $t0)}]
                lappend times [expr {$start + $t}]
                lappend values [expr {$dc + $amplitude * ($x0 + $fraction * ($x1 - $x0))}]
            }
        }
    }
    lappend times $tstop
    lappend values [expr {$dc - $amplitude}]
    return [list $times $values]
}

puts "  search on a linear part"
set step 1.58
foreach offset {7.0 -9.3 0.3 -0.3 23.9 -23.9} {
    set calls {}
    set result [production::trim [list linear_part $offset $step]]
    check::near "code for $offset mV" [dict get $result code] [best_code $offset $step] 0
    check::near "pre-trim read at code 16 for $offset mV" [dict get $result offset_pre_mv] [expr {$offset + 0.5 * $step}] 1e-9
    check::near "final read for $offset mV" [dict get $result offset_post_mv] \
        [expr {$offset + $step * ([dict get $result code] - 15.5)}] 1e-9
    check::result "at most eight reads for $offset mV" [expr {[llength $calls] <= 8}] "(got $calls)"
    set search_calls [lrange $calls 0 end-1]
    check::result "no code read twice before the final read for $offset mV" \
        [expr {[llength [lsort -unique $search_calls]] == [llength $search_calls]}] "(got $calls)"
}

puts "  known read sequence"
set calls {}
set result [production::trim [list linear_part 7.0 1.58]]
check::result "reads for +7 mV are 16 8 12 10 11 11" [expr {$calls eq {16 8 12 10 11 11}}] "(got $calls)"
check::near "code for +7 mV" [dict get $result code] 11 0
set calls {}
set result [production::trim [list linear_part -9.3 1.58]]
check::result "reads for -9.3 mV are 16 24 20 22 21 21" [expr {$calls eq {16 24 20 22 21 21}}] "(got $calls)"
check::near "code for -9.3 mV" [dict get $result code] 21 0

puts "  part outside the span"
set calls {}
set result [production::trim [list linear_part 40.0 1.58]]
check::near "code for +40 mV" [dict get $result code] 0 0
check::near "residual for +40 mV" [dict get $result offset_post_mv] [expr {40.0 - 15.5 * 1.58}] 1e-9
set calls {}
set result [production::trim [list linear_part -40.0 1.58]]
check::near "code for -40 mV" [dict get $result code] 31 0
check::near "residual for -40 mV" [dict get $result offset_post_mv] [expr {-40.0 + 15.5 * 1.58}] 1e-9

puts "  failing reads"
check::fails "start read that fails" { production::trim [list failing_part 16] }
check::fails "bit decision that fails" { production::trim [list failing_part 12] }
check::fails "neighbour read that fails" { production::trim [list failing_part 13] }
check::fails "read that is not a number" { production::trim {apply {{code} { return "no reading" }}} }
check::fails "read that is not a number after the start" {
    production::trim {apply {{code} { expr {$code == 16 ? 5.0 : "nan?"} }}}
}
check::fails "search with a read that fails" { production::search [list failing_part 8] }

puts "  mean over whole carrier periods"
lassign [square_record 3.7e-3 1.0 25e-6] times values
set sample_mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
check::result "sample mean is far from the DC" [expr {abs($sample_mean - 3.7e-3) > 0.1}] "(got $sample_mean)"
check::near "mean over four periods" [production::period_mean $times $values 2.5e-6 12.5e-6] 3.7e-3 1e-9
check::near "mean over four periods from mid-period" [production::period_mean $times $values 3.1e-6 13.1e-6] 3.7e-3 1e-9
lassign [square_record -2.2e-3 1.0 25e-6] times values
check::near "negative DC" [production::period_mean $times $values 5e-6 20e-6] -2.2e-3 1e-9
check::fails "window of 3.5 periods" { production::period_mean $times $values 2.5e-6 11.25e-6 }
check::fails "window of half a period" { production::period_mean $times $values 2.5e-6 3.75e-6 }
check::fails "empty window" { production::period_mean $times $values 5e-6 5e-6 }
check::fails "window beyond the record" { production::period_mean $times $values 20e-6 30e-6 }

puts "  differential offset of a record"
lassign [square_record 3.7e-3 1.0 25e-6] times values
set zeros [lrepeat [llength $times] 0.0]
set record [dict create time $times v(ta) $values v(tb) $zeros]
check::near "offset in mV" [production::window_offset_mv $record v(ta) v(tb) 5e-6 15e-6] 3.7 1e-6
check::near "offset in mV, pins swapped" [production::window_offset_mv $record v(tb) v(ta) 5e-6 15e-6] -3.7 1e-6
check::fails "missing vector" { production::window_offset_mv $record v(ta) v(tc) 5e-6 15e-6 }

puts "  records read from files"
set record [production::read_window tests/cases/production_record.txt 2.6e-6 4.9e-6]
check::result "rows around the window are kept" [expr {[dict get $record time] eq {2.5e-6 3.1e-6 3.4e-6 4.2e-6 5.0e-6}}] \
    "(got [dict get $record time])"
set record [production::read_window tests/cases/production_record.txt 2.5e-6 5.0e-6]
check::near "one period from a file" [production::window_offset_mv $record v(ta) v(tb) 2.5e-6 5.0e-6] 19.4 1e-9
set record [production::read_window tests/cases/production_record.txt 0.0 5.0e-6]
check::near "two periods from a file" [production::window_offset_mv $record v(ta) v(tb) 0.0 5.0e-6] 19.6 1e-9
check::fails "window beyond the file" { production::read_window tests/cases/production_record.txt 1e-6 6.5e-6 }
check::fails "garbled number" { production::read_window tests/cases/production_garbled.txt 0.0 5e-6 }
check::fails "short row" { production::read_window tests/cases/production_ragged.txt 0.0 5e-6 }
check::fails "time running backwards" { production::read_window tests/cases/production_backwards.txt 0.0 5e-6 }
check::fails "header only" { production::read_window tests/cases/production_empty.txt 0.0 5e-6 }
check::fails "missing file" { production::read_window tests/cases/no_such_record.txt 0.0 5e-6 }
