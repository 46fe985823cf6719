# Trim code search

namespace eval trim {
    variable codes 32
}

# check an offset table
proc trim::validate {table} {
    variable codes
    if {[llength $table] != $codes} {
        error "offset table has [llength $table] entries, expected $codes"
    }
    foreach value $table {
        if {![string is double -strict $value]} {
            error "offset table holds '$value', not a number"
        }
    }
    return $table
}

# mid-scale offset from codes 15 and 16
proc trim::midscale {table} {
    validate $table
    return [expr {([lindex $table 15] + [lindex $table 16]) / 2.0}]
}

# code shifts from mid-scale
proc trim::shifts {table} {
    set mid [midscale $table]
    set result {}
    foreach value $table {
        lappend result [expr {$value - $mid}]
    }
    return $result
}

# adjacent steps
proc trim::steps {table} {
    validate $table
    set result {}
    for {set k 1} {$k < [llength $table]} {incr k} {
        lappend result [expr {[lindex $table $k] - [lindex $table [expr {$k - 1}]]}]
    }
    return $result
}

# successive approximation, MSB first
# The offset rises with the code, so a trial bit is kept while the offset is
# still below zero. The neighbour above the result is then compared, because
# five sign decisions alone leave up to a whole step of error.
proc trim::search {measure} {
    variable codes
    set code 0
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code | $bit}]
        set value [{*}$measure $trial]
        if {![string is double -strict $value]} {
            error "measurement at code $trial gave '$value'"
        }
        if {$value <= 0} {
            set code $trial
        }
    }
    set best $code
    set below [{*}$measure $code]
    if {$code + 1 < $codes} {
        set above [{*}$measure [expr {$code + 1}]]
        if {![string is double -strict $above] || ![string is double -strict $below]} {
            error "measurement near code $code is not a number"
        }
        if {abs($above) < abs($below)} {
            set best [expr {$code + 1}]
        }
    }
    return $best
}

# look up a code in a table
proc trim::lookup {table code} {
    return [lindex $table $code]
}

# trim figures from an offset table in mV
proc trim::figures {table} {
    validate $table
    set mid [midscale $table]
    set code [search [list trim::lookup $table]]
    set steps [steps $table]
    set low [lindex $steps 0]
    set high [lindex $steps 0]
    foreach step $steps {
        if {$step < $low} { set low $step }
        if {$step > $high} { set high $step }
    }
    return [dict create \
        code $code \
        offset_pre_mv $mid \
        offset_post_mv [lindex $table $code] \
        span_neg_mv [expr {[lindex $table 0] - $mid}] \
        span_pos_mv [expr {[lindex $table end] - $mid}] \
        step_max_mv $high \
        step_min_mv $low]
}
