# THD+N of a uniformly sampled record

namespace eval thdn {
    variable pi [expr {acos(-1.0)}]
}

# check a record and return how many whole periods of a frequency it holds
proc thdn::periods {caller values interval freq} {
    if {[llength $values] == 0} {
        error "$caller: the record is empty"
    }
    foreach x $values {
        if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
            error "$caller: sample '$x' is not a number"
        }
    }
    foreach {name number} [list interval $interval frequency $freq] {
        if {![string is double -strict $number] || $number <= 0} {
            error "$caller: $name '$number' is not a positive number"
        }
    }

    # the record must span whole periods of the frequency
    set count [expr {[llength $values] * $interval * $freq}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6 * $count} {
        error "$caller: [llength $values] samples of $interval s hold $count periods of $freq Hz, not a whole number"
    }
    return $whole
}

# squared peak amplitude of DFT bin k, by the Goertzel recurrence
proc thdn::bin_power {values k} {
    variable pi
    set count [llength $values]
    set coefficient [expr {2.0 * cos(2.0 * $pi * $k / $count)}]
    set s1 0.0
    set s2 0.0
    foreach x $values {
        set s0 [expr {$x + $coefficient * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    set power [expr {$s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2}]
    return [expr {4.0 * max($power, 0.0) / ($count * $count)}]
}

# peak amplitude of one frequency over a record of whole periods
proc thdn::amplitude {values interval freq} {
    set periods [periods thdn::amplitude $values $interval $freq]
    return [expr {sqrt([bin_power $values $periods])}]
}

# THD+N in percent over a band
#
# Takes every DFT bin inside the band except DC and the fundamental, over the fundamental.
# The record must hold whole periods of the tone, so the tone leaks into no other bin.
proc thdn::percent {values interval tone fmin fmax} {
    set periods [periods thdn::percent $values $interval $tone]
    set count [llength $values]
    if {$periods < 2} {
        error "thdn::percent: the record holds $periods period of $tone Hz, fewer than two"
    }
    if {![string is double -strict $fmin] || ![string is double -strict $fmax] || $fmin < 0 || $fmax <= $fmin} {
        error "thdn::percent: band '$fmin' to '$fmax' is not a band"
    }
    if {$tone < $fmin || $tone > $fmax} {
        error "thdn::percent: tone $tone Hz lies outside the band $fmin to $fmax Hz"
    }
    if {2.0 * $fmax * $interval >= 1.0} {
        error "thdn::percent: band edge $fmax Hz is not below half the sample rate"
    }

    # bins of the band
    set resolution [expr {1.0 / ($count * $interval)}]
    set first [expr {max(1, int(ceil($fmin / $resolution - 1e-9)))}]
    set last [expr {int(floor($fmax / $resolution + 1e-9))}]

    set rest 0.0
    set fundamental 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set power [bin_power $values $k]
        if {$k == $periods} {
            set fundamental $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$fundamental <= $rest} {
        error "thdn::percent: the record holds no tone at $tone Hz above the rest of the band"
    }
    return [expr {100.0 * sqrt($rest / $fundamental)}]
}

# THD+N of one column of a table on a uniform time column
proc thdn::table_percent {table column tone fmin fmax} {
    foreach name [list time $column] {
        if {![dict exists $table $name]} {
            error "thdn::table_percent: the table has no column '$name'"
        }
    }
    set times [dict get $table time]
    set interval [uniform_interval thdn::table_percent $times]
    return [percent [dict get $table $column] $interval $tone $fmin $fmax]
}

# the interval of a uniform time column
proc thdn::uniform_interval {caller times} {
    if {[llength $times] < 2} {
        error "$caller: fewer than two samples"
    }
    set interval [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    if {$interval <= 0} {
        error "$caller: time does not advance"
    }
    set previous {}
    foreach t $times {
        if {$previous ne "" && abs($t - $previous - $interval) > 1e-6 * $interval} {
            error "$caller: time step at $t is not $interval s"
        }
        set previous $t
    }
    return $interval
}

# THD+N of one column of a table file
proc thdn::file_percent {path column tone fmin fmax} {
    return [table_percent [measure::read_table $path] $column $tone $fmin $fmax]
}
