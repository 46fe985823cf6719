# Waveform and spectrum measurements

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# read an ngspice wrdata table
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure::read_table: cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "measure::read_table: '$path' holds no data rows"
    }

    # vector names are case-insensitive in ngspice, so keys are lower case
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure::read_table: '$path' has no header line"
        }
        dict set table $name {}
    }
    if {[dict size $table] != [llength $names]} {
        error "measure::read_table: '$path' repeats a vector name"
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure::read_table: '$path' line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "measure::read_table: '$path' line $row has '$field', not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

# read a record that the deck wrote in its run folder
proc measure::record {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "measure::record: SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) $name]
    puts "reading $path"
    return [read_table $path]
}

# check a sampled signal and its window
proc measure::check_window {caller times values tstart tstop} {
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$caller: fewer than two samples"
    }
    foreach t $times x $values {
        if {![string is double -strict $t] || ![string is double -strict $x]} {
            error "$caller: sample '$t' '$x' is not a number"
        }
    }
    if {![string is double -strict $tstart] || ![string is double -strict $tstop]} {
        error "$caller: window '$tstart' to '$tstop' is not a number"
    }
    if {$tstop <= $tstart} {
        error "$caller: empty window $tstart to $tstop"
    }
    if {$tstart < [lindex $times 0] || $tstop > [lindex $times end]} {
        error "$caller: window $tstart to $tstop lies outside the data [lindex $times 0] to [lindex $times end]"
    }
}

# cut the linear interpolant to a window
#
# Returns the samples inside the window with interpolated end points. Repeated time points,
# which ngspice writes at breakpoints, are kept because they add no area.
proc measure::clip {times values tstart tstop} {
    set clipped_times {}
    set clipped_values {}
    set previous_time {}
    set previous_value {}
    foreach t $times x $values {
        if {$previous_time ne "" && $t < $previous_time} {
            error "measure: time runs backwards at $t"
        }
        if {$previous_time ne "" && $t > $previous_time} {
            foreach edge [list $tstart $tstop] {
                if {$edge > $previous_time && $edge < $t} {
                    set fraction [expr {($edge - $previous_time) / ($t - $previous_time)}]
                    lappend clipped_times $edge
                    lappend clipped_values [expr {$previous_value + $fraction * ($x - $previous_value)}]
                }
            }
        }
        if {$t >= $tstart && $t <= $tstop} {
            lappend clipped_times $t
            lappend clipped_values $x
        }
        set previous_time $t
        set previous_value $x
    }
    return [list $clipped_times $clipped_values]
}

# integrate samples by trapezoids
proc measure::integrate {times values} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            x0 [lrange $values 0 end-1] x1 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($t1 - $t0) * ($x0 + $x1)}]
    }
    return $total
}

# amplitude and phase of one frequency
#
# Returns {amplitude phase_deg} of value = amplitude * cos(2 pi freq t + phase).
proc measure::fourier {times values freq tstart tstop} {
    variable pi
    check_window measure::fourier $times $values $tstart $tstop
    if {![string is double -strict $freq] || $freq <= 0} {
        error "measure::fourier: frequency '$freq' is not positive"
    }
    lassign [clip $times $values $tstart $tstop] window_times window_values

    set omega [expr {2.0 * $pi * $freq}]
    set cosine_part {}
    set sine_part {}
    foreach t $window_times x $window_values {
        lappend cosine_part [expr {$x * cos($omega * $t)}]
        lappend sine_part [expr {$x * sin($omega * $t)}]
    }
    set span [expr {$tstop - $tstart}]
    set a [expr {2.0 / $span * [integrate $window_times $cosine_part]}]
    set b [expr {2.0 / $span * [integrate $window_times $sine_part]}]

    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2(-$b, $a) * 180.0 / $pi}]
    return [list $amplitude $phase]
}

# amplitude, phase and offset of one frequency by least squares
#
# Fits value = offset + amplitude * cos(2 pi freq t + phase) over the window with
# trapezoid weights. Unlike the projection above, an offset does not leak into the
# amplitude when the window holds no whole number of periods (half a tone period).
proc measure::fit {times values freq tstart tstop} {
    variable pi
    check_window measure::fit $times $values $tstart $tstop
    if {![string is double -strict $freq] || $freq <= 0} {
        error "measure::fit: frequency '$freq' is not positive"
    }
    lassign [clip $times $values $tstart $tstop] window_times window_values

    # form the weighted normal equations
    set omega [expr {2.0 * $pi * $freq}]
    set basis {}
    foreach t $window_times {
        lappend basis [list 1.0 [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
    }
    set matrix {}
    set rhs {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set products {}
            foreach b $basis {
                lappend products [expr {[lindex $b $i] * [lindex $b $j]}]
            }
            lappend row [integrate $window_times $products]
        }
        lappend matrix $row
        set products {}
        foreach b $basis x $window_values {
            lappend products [expr {[lindex $b $i] * $x}]
        }
        lappend rhs [integrate $window_times $products]
    }

    # solve by Gaussian elimination with partial pivoting
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $matrix $r $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-30} {
            error "measure::fit: the window is too short to separate offset and tone"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set r [expr {$col + 1}]} {$r < 3} {incr r} {
            set factor [expr {[lindex $matrix $r $col] / [lindex $matrix $col $col]}]
            for {set c $col} {$c < 3} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $col $c]}]
            }
            lset rhs $r [expr {[lindex $rhs $r] - $factor * [lindex $rhs $col]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set r 2} {$r >= 0} {incr r -1} {
        set sum [lindex $rhs $r]
        for {set c [expr {$r + 1}]} {$c < 3} {incr c} {
            set sum [expr {$sum - [lindex $matrix $r $c] * [lindex $solution $c]}]
        }
        lset solution $r [expr {$sum / [lindex $matrix $r $r]}]
    }
    lassign $solution offset a b

    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2(-$b, $a) * 180.0 / $pi}]
    return [list $amplitude $phase $offset]
}

# total harmonic distortion in percent
proc measure::thd {times values f0 tstart tstop fmax} {
    if {![string is double -strict $fmax] || ![string is double -strict $f0] || $f0 <= 0} {
        error "measure::thd: fundamental '$f0' or limit '$fmax' is not a positive number"
    }
    set count [expr {int(floor($fmax / $f0 * (1.0 + 1e-12)))}]
    if {$count < 2} {
        error "measure::thd: no harmonic of $f0 lies below $fmax"
    }

    set fundamental [lindex [fourier $times $values $f0 $tstart $tstop] 0]
    if {$fundamental <= 0} {
        error "measure::thd: the fundamental is zero"
    }
    set power 0.0
    for {set k 2} {$k <= $count} {incr k} {
        set amplitude [lindex [fourier $times $values [expr {$k * $f0}] $tstart $tstop] 0]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# time-weighted mean
proc measure::mean {times values tstart tstop} {
    check_window measure::mean $times $values $tstart $tstop
    lassign [clip $times $values $tstart $tstop] window_times window_values
    return [expr {[integrate $window_times $window_values] / ($tstop - $tstart)}]
}

# time-weighted rms
#
# Squares the linear interpolant exactly on each segment, so a coarse triangle wave is right.
proc measure::rms {times values tstart tstop} {
    check_window measure::rms $times $values $tstart $tstop
    lassign [clip $times $values $tstart $tstop] window_times window_values
    set total 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            x0 [lrange $window_values 0 end-1] x1 [lrange $window_values 1 end] {
        set total [expr {$total + ($t1 - $t0) / 3.0 * ($x0 * $x0 + $x0 * $x1 + $x1 * $x1)}]
    }
    return [expr {sqrt($total / ($tstop - $tstart))}]
}

# largest magnitude inside a window, with its sign
#
# Returns the value of the sample, or interpolated window end, that lies farthest from zero.
proc measure::peak {times values tstart tstop} {
    check_window measure::peak $times $values $tstart $tstop
    lassign [clip $times $values $tstart $tstop] window_times window_values
    set result 0.0
    foreach x $window_values {
        if {abs($x) > abs($result)} {
            set result $x
        }
    }
    return $result
}

# largest voltage across either network of a differential integrator
# Each network spans one output and the opposite virtual ground. The record holds the core's
# outputs v(xcore.yNp), v(xcore.yNn) and virtual grounds v(xcore.xintN.vgp), v(xcore.xintN.vgn).
proc measure::network_peak {data stage tstart tstop} {
    set times [dict get $data time]
    set out_p [dict get $data v(xcore.y${stage}p)]
    set out_n [dict get $data v(xcore.y${stage}n)]
    set across_p [peak $times [difference $out_p [dict get $data v(xcore.xint${stage}.vgn)]] $tstart $tstop]
    set across_n [peak $times [difference $out_n [dict get $data v(xcore.xint${stage}.vgp)]] $tstart $tstop]
    return [expr {max(abs($across_p), abs($across_n))}]
}

# count threshold crossings in both directions
proc measure::crossings {times values threshold tstart tstop} {
    return [llength [crossing_times measure::crossings $times $values $threshold $tstart $tstop]]
}

# times of the samples at which a waveform has crossed a threshold inside a window
#
# The direction is both, rise or fall.
proc measure::crossing_times {caller times values threshold tstart tstop {direction both}} {
    check_window $caller $times $values $tstart $tstop
    if {![string is double -strict $threshold]} {
        error "$caller: threshold '$threshold' is not a number"
    }
    lassign [clip $times $values $tstart $tstop] window_times window_values
    set marks {}
    set state {}
    foreach t $window_times x $window_values {
        set above [expr {$x >= $threshold}]
        if {$state ne "" && $above != $state && ($direction eq "both" || ($direction eq "rise") == $above)} {
            lappend marks $t
        }
        set state $above
    }
    return $marks
}

# edges of a follower per period of its reference
#
# Counts the follower's crossings between the reference's first and last crossing
# inside the window, and returns twice their number over the number of reference
# intervals. A follower that answers every reference edge once, after it and before
# the next, gives exactly 2, wherever the window's ends fall: a plain count in a fixed
# window can gain or lose one crossing at either end when the follower's delay or the
# reference's duty differs between the two ends.
proc measure::edges_per_period {times reference reference_threshold follower follower_threshold tstart tstop} {
    set marks [crossing_times measure::edges_per_period $times $reference $reference_threshold $tstart $tstop]
    set answers [crossing_times measure::edges_per_period $times $follower $follower_threshold $tstart $tstop]
    if {[llength $marks] < 3} {
        error "measure::edges_per_period: the reference crosses [llength $marks] times in the window, fewer than 3"
    }
    set first [lindex $marks 0]
    set last [lindex $marks end]

    # the follower's crossings after the first reference crossing, up to the last
    set count 0
    foreach t $answers {
        if {$t > $first && $t <= $last} {
            incr count
        }
    }
    return [expr {2.0 * $count / ([llength $marks] - 1)}]
}

# IEC 61672 A-weighting as a linear gain
proc measure::aweight {freq} {
    if {![string is double -strict $freq] || $freq < 0} {
        error "measure::aweight: frequency '$freq' is not a number >= 0"
    }
    return [expr {[aweight_raw $freq] / [aweight_raw 1000.0]}]
}

# unnormalized A-weighting response
proc measure::aweight_raw {freq} {
    set f2 [expr {double($freq) * $freq}]
    set numerator [expr {12194.0 ** 2 * $f2 * $f2}]
    set denominator [expr {($f2 + 20.6 ** 2) * sqrt(($f2 + 107.7 ** 2) * ($f2 + 737.9 ** 2)) * ($f2 + 12194.0 ** 2)}]
    return [expr {$numerator / $denominator}]
}

# A-weighted rms of a noise density
#
# Interpolates the weighted power density linearly to the band edges, then integrates by trapezoids.
proc measure::aweighted_rms {freqs density fmin fmax} {
    check_window measure::aweighted_rms $freqs $density $fmin $fmax
    set power {}
    foreach f $freqs d $density {
        if {$d < 0} {
            error "measure::aweighted_rms: negative density $d at $f Hz"
        }
        set weighted [expr {[aweight $f] * $d}]
        lappend power [expr {$weighted * $weighted}]
    }
    lassign [clip $freqs $power $fmin $fmax] band_freqs band_power
    return [expr {sqrt([integrate $band_freqs $band_power])}]
}

# sample-by-sample difference of two signals
proc measure::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure::difference: [llength $first] samples against [llength $second]"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# sample-by-sample product of two signals
proc measure::product {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure::product: [llength $first] samples against [llength $second]"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# largest value of a start value and any number of signals
proc measure::largest {start args} {
    set result $start
    foreach values $args {
        if {[llength $values] == 0} {
            error "measure::largest: empty signal"
        }
        foreach x $values {
            if {$x > $result} {
                set result $x
            }
        }
    }
    return $result
}

# linear interpolation of a table at one abscissa
proc measure::interpolate {abscissae values at} {
    check_window measure::interpolate $abscissae $values $at [lindex $abscissae end]
    foreach x0 [lrange $abscissae 0 end-1] x1 [lrange $abscissae 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$at >= $x0 && $at <= $x1 && $x1 > $x0} {
            return [expr {$y0 + ($at - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return [lindex $values end]
}

# times at which a waveform rises through a threshold inside a window
proc measure::rising_times {caller times values threshold tstart tstop} {
    return [crossing_times $caller $times $values $threshold $tstart $tstop rise]
}

# follower edges in each period of a reference
#
# A period runs from one rising crossing of the reference to the next. Returns a list of
# {start count} pairs, count being the follower's crossings in both directions after the
# period's start, up to and including its end.
proc measure::edges_each_period {times reference reference_threshold follower follower_threshold tstart tstop} {
    set marks [rising_times measure::edges_each_period $times $reference $reference_threshold $tstart $tstop]
    set answers [crossing_times measure::edges_each_period $times $follower $follower_threshold $tstart $tstop]
    if {[llength $marks] < 2} {
        error "measure::edges_each_period: the reference rises [llength $marks] times in the window, fewer than 2"
    }
    set result {}
    foreach first [lrange $marks 0 end-1] last [lrange $marks 1 end] {
        set count 0
        foreach t $answers {
            if {$t > $first && $t <= $last} {
                incr count
            }
        }
        lappend result [list $first $count]
    }
    return $result
}

# start of the tracking that holds to the end of a window
#
# Returns {time periods}: the start of the first reference period from which every period
# up to the window's end has exactly two follower edges, and how many periods of the window
# came before it. A window whose last period does not have two edges fails.
proc measure::tracking_start {times reference reference_threshold follower follower_threshold tstart tstop} {
    set periods [edges_each_period $times $reference $reference_threshold $follower $follower_threshold $tstart $tstop]
    if {[lindex $periods end 1] != 2} {
        error "measure::tracking_start: the last period has [lindex $periods end 1] follower edges, not 2"
    }
    set index [llength $periods]
    while {$index > 0 && [lindex $periods [expr {$index - 1}] 1] == 2} {
        incr index -1
    }
    return [list [lindex $periods $index 0] $index]
}

# largest mean over a sliding window of one period
#
# Returns the signed mean, over [t, t + period] inside the window, that lies farthest from
# zero, with t at every sample. The running integral makes it one pass.
proc measure::period_mean_peak {times values period tstart tstop} {
    check_window measure::period_mean_peak $times $values $tstart $tstop
    if {![string is double -strict $period] || $period <= 0 || $period > $tstop - $tstart} {
        error "measure::period_mean_peak: period '$period' does not fit the window $tstart to $tstop"
    }
    lassign [clip $times $values $tstart $tstop] window_times window_values

    # running integral by trapezoids
    set integral [list 0.0]
    set total 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            x0 [lrange $window_values 0 end-1] x1 [lrange $window_values 1 end] {
        set total [expr {$total + 0.5 * ($t1 - $t0) * ($x0 + $x1)}]
        lappend integral $total
    }

    # slide the window end along the samples
    set result 0.0
    set count [llength $window_times]
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        set start [lindex $window_times $i]
        set end [expr {$start + $period}]
        if {$end > $tstop * (1 + 1e-12)} {
            break
        }
        while {$j < $count - 1 && [lindex $window_times [expr {$j + 1}]] < $end} {
            incr j
        }
        set tj [lindex $window_times $j]
        set xj [lindex $window_values $j]
        if {$j < $count - 1} {
            set tk [lindex $window_times [expr {$j + 1}]]
            set xk [lindex $window_values [expr {$j + 1}]]
            set xend [expr {$tk > $tj ? $xj + ($end - $tj) / ($tk - $tj) * ($xk - $xj) : $xk}]
        } else {
            set xend $xj
        }
        set area [expr {[lindex $integral $j] + 0.5 * ($end - $tj) * ($xj + $xend) - [lindex $integral $i]}]
        set mean [expr {$area / $period}]
        if {abs($mean) > abs($result)} {
            set result $mean
        }
    }
    return $result
}

# last crossing of a threshold, in either direction, inside a window
proc measure::last_crossing {times values threshold tstart tstop} {
    set marks [crossing_times measure::last_crossing $times $values $threshold $tstart $tstop]
    if {[llength $marks] == 0} {
        error "measure::last_crossing: no crossing of $threshold in the window $tstart to $tstop"
    }
    return [lindex $marks end]
}

# time from which a waveform stays below a threshold to the window's end
proc measure::settled_below {times values threshold tstart tstop} {
    check_window measure::settled_below $times $values $tstart $tstop
    lassign [clip $times $values $tstart $tstop] window_times window_values
    if {[lindex $window_values end] >= $threshold} {
        error "measure::settled_below: the waveform ends at [lindex $window_values end], not below $threshold"
    }
    set result [lindex $window_times 0]
    foreach t $window_times x $window_values {
        if {$x >= $threshold} {
            set result {}
        } elseif {$result eq ""} {
            set result $t
        }
    }
    return $result
}

# longest interval between two crossings of a threshold inside a window
#
# Returns {start end}, the crossings that bound it. Fewer than two crossings fail.
proc measure::longest_gap {times values threshold tstart tstop} {
    set marks [crossing_times measure::longest_gap $times $values $threshold $tstart $tstop]
    if {[llength $marks] < 2} {
        error "measure::longest_gap: [llength $marks] crossings of $threshold in the window, fewer than 2"
    }
    set result {}
    set longest -1.0
    foreach first [lrange $marks 0 end-1] last [lrange $marks 1 end] {
        if {$last - $first > $longest} {
            set longest [expr {$last - $first}]
            set result [list $first $last]
        }
    }
    return $result
}

# mutes of an active-high enable inside a window
#
# Counts a window that starts with the enable low, and every fall through the threshold.
proc measure::mutes {times enable threshold tstart tstop} {
    set falls [crossing_times measure::mutes $times $enable $threshold $tstart $tstop fall]
    lassign [clip $times $enable $tstart $tstop] window_times window_values
    return [expr {[llength $falls] + ([lindex $window_values 0] < $threshold)}]
}
