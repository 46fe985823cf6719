# Dead time from gate waveforms

source [file join [file dirname [info script]] measure.tcl]

namespace eval deadtime {
    variable nmos_threshold 0.70
    variable pmos_threshold 0.65
}

# fetch one column or fail
proc deadtime::column {columns name} {
    set name [string tolower $name]
    if {![dict exists $columns $name]} {
        error "column $name is missing"
    }
    return [dict get $columns $name]
}

# interpolated crossing times of a level
proc deadtime::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below_before [expr {$previous_value < $level}]
        set below_now [expr {$value < $level}]
        if {$direction eq "rise" && $below_before && !$below_now
                || $direction eq "fall" && !$below_before && $below_now} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# pair each turn-on with the nearest turn-off of the partner gate
#
# A partner that turns off long after the turn-on gives a large negative time, so gates that
# overlap for a whole state still fail the minimum instead of stopping the measurement.
proc deadtime::pair {off_times on_times} {
    set result {}
    foreach on_time $on_times {
        set best {}
        foreach off_time $off_times {
            set gap [expr {$on_time - $off_time}]
            if {$best eq "" || abs($gap) < abs($best)} {
                set best $gap
            }
        }
        if {$best eq ""} {
            error "gate turn-on at $on_time s has no partner turn-off"
        }
        lappend result [list $on_time $best]
    }
    return $result
}

# dead times of one leg, keyed by edge kind
proc deadtime::leg {times gp gn pvdd {start 0}} {
    variable nmos_threshold
    variable pmos_threshold

    # gate drive measured from the rail it switches against
    set pmos_drive {}
    foreach gate $gp supply $pvdd {
        lappend pmos_drive [expr {$supply - $gate}]
    }

    # find threshold crossings
    set nmos_off [crossings $times $gn $nmos_threshold fall]
    set nmos_on [crossings $times $gn $nmos_threshold rise]
    set pmos_off [crossings $times $pmos_drive $pmos_threshold fall]
    set pmos_on [crossings $times $pmos_drive $pmos_threshold rise]

    # pair edges after start-up
    set edges [dict create rise {} fall {}]
    foreach {kind off_times on_times} [list rise $nmos_off $pmos_on fall $pmos_off $nmos_on] {
        set late {}
        foreach on_time $on_times {
            if {$on_time >= $start} {
                lappend late $on_time
            }
        }
        dict set edges $kind [pair $off_times $late]
    }
    return $edges
}

# smallest and largest dead time over several edge lists
proc deadtime::extremes {edge_lists} {
    set all {}
    foreach edges $edge_lists {
        foreach item $edges {
            lappend all [lindex $item 1]
        }
    }
    if {[llength $all] == 0} {
        error "no edges to judge"
    }
    set sorted [lsort -real $all]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# value of a waveform at a time
proc deadtime::sample {times values when} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $when} {
            if {$time == $previous_time} {
                return $value
            }
            set fraction [expr {($when - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}
