# Production trim

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

namespace eval production {
    variable period 2.5e-6
    variable start_code 16
}

# number of whole periods in a window
proc production::whole_periods {tstart tstop period} {
    foreach value [list $tstart $tstop $period] {
        if {![string is double -strict $value]} {
            error "production: window '$tstart' to '$tstop' with period '$period' is not numeric"
        }
    }
    if {$period <= 0 || $tstop <= $tstart} {
        error "production: empty window $tstart to $tstop or period $period"
    }
    set count [expr {($tstop - $tstart) / $period}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6} {
        error "production: window $tstart to $tstop holds [format %.4f $count] periods of $period, not a whole number"
    }
    return $whole
}

# time-weighted mean over whole periods
proc production::period_mean {times values tstart tstop {period ""}} {
    if {$period eq ""} {
        set period $production::period
    }
    whole_periods $tstart $tstop $period
    return [measure::mean $times $values $tstart $tstop]
}

# read the rows of an ngspice wrdata table that cover a window
# Every row is checked, but only the rows in the window and one on each side are kept,
# because a whole-loop record holds 10^5 rows by the last read.
proc production::read_window {path tstart tstop} {
    if {![file readable $path]} {
        error "production: cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "production: '$path' holds no data rows"
    }

    # take the vector names
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "production: '$path' has no header line starting with time"
    }
    set width [llength $names]
    foreach name $names {
        dict set record $name {}
    }

    # check and keep the rows
    set previous {}
    set before {}
    set last_time -inf
    set after 0
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "production: '$path' line $row has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "production: '$path' line $row has '$field', not a number"
            }
        }
        set t [lindex $fields 0]
        if {$t < $last_time} {
            error "production: '$path' line $row runs backwards in time"
        }
        set last_time $t
        if {$after} { continue }
        if {$t < $tstart} {
            set before $fields
            continue
        }
        if {$before ne ""} {
            foreach name $names field $before { dict lappend record $name $field }
            set before {}
        }
        foreach name $names field $fields { dict lappend record $name $field }
        if {$t > $tstop} { set after 1 }
    }

    # check the cover
    set times [dict get $record time]
    if {[llength $times] < 2 || [lindex $times 0] > $tstart || [lindex $times end] < $tstop} {
        error "production: '$path' does not cover the window $tstart to $tstop"
    }
    return $record
}

# differential mean of a read window in mV
proc production::window_offset_mv {record positive negative tstart tstop} {
    foreach name [list $positive $negative] {
        if {![dict exists $record $name]} {
            error "production: the record has no vector $name"
        }
    }
    set difference [measure::difference [dict get $record $positive] [dict get $record $negative]]
    return [expr {1e3 * [period_mean [dict get $record time] $difference $tstart $tstop]}]
}

# read with earlier results reused
proc production::remembered {read code} {
    variable known
    if {![dict exists $known $code]} {
        set value [{*}$read $code]
        if {![string is double -strict $value]} {
            error "production: read at code $code gave '$value'"
        }
        dict set known $code $value
    }
    return [dict get $known $code]
}

# binary search of the code
# A code already read, such as the start read at code 16, is not read again.
proc production::search {read {earlier {}}} {
    variable known
    set known $earlier
    set code [trim::search [list production::remembered $read]]
    set reads $known
    set known {}
    return [list $code $reads]
}

# trim one part
proc production::trim {read} {
    variable start_code
    set before [{*}$read $start_code]
    if {![string is double -strict $before]} {
        error "production: start read gave '$before'"
    }
    lassign [search $read [dict create $start_code $before]] code reads
    set after [{*}$read $code]
    if {![string is double -strict $after]} {
        error "production: final read at code $code gave '$after'"
    }
    return [dict create offset_pre_mv $before code $code offset_post_mv $after reads $reads]
}
