# Trim search tests

source scripts/trim_search.tcl

# read a table case
proc read_case {name} {
    set handle [open tests/cases/$name]
    set table {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend table $line
    }
    close $handle
    return $table
}

# build a linear table
proc linear {offset step} {
    set table {}
    for {set k 0} {$k < 32} {incr k} {
        lappend table [expr {$offset + $step * ($k - 15.5)}]
    }
    return $table
}

# known answer from a linear table
puts "linear table with +3.1 mV offset"
set figures [trim::figures [read_case trim_linear.txt]]
check::near "pre-trim offset" [dict get $figures offset_pre_mv] 3.1 1e-3
check::near "searched code" [dict get $figures code] 14 0
check::near "post-trim offset" [dict get $figures offset_post_mv] [expr {3.1 - 1.5*1.575}] 1e-3
check::near "negative span" [dict get $figures span_neg_mv] [expr {-15.5*1.575}] 1e-3
check::near "positive span" [dict get $figures span_pos_mv] [expr {15.5*1.575}] 1e-3
check::near "largest step" [dict get $figures step_max_mv] 1.575 1e-3
check::near "smallest step" [dict get $figures step_min_mv] 1.575 1e-3

# negative offset needs a higher code
puts "linear table with -10 mV offset"
set figures [trim::figures [linear -10.0 1.575]]
check::near "code for -10 mV" [dict get $figures code] 22 0
check::near "residual for -10 mV" [dict get $figures offset_post_mv] [expr {-10.0 + 6.5*1.575}] 1e-6

# code shifts from mid-scale
set shifts [trim::shifts [linear 5.0 1.6]]
check::near "shift at code 0" [lindex $shifts 0] [expr {-15.5*1.6}] 1e-9
check::near "shift at code 31" [lindex $shifts 31] [expr {15.5*1.6}] 1e-9

# worst step in both orders
puts "one short and one long step"
set table [linear 0.0 1.575]
set early $table
lset early 5 [expr {[lindex $early 5] - 0.5}]
lset early 20 [expr {[lindex $early 20] + 0.3}]
set figures [trim::figures $early]
check::near "short step before long" [dict get $figures step_min_mv] 1.075 1e-9
check::near "long step after short" [dict get $figures step_max_mv] 2.075 1e-9
set late $table
lset late 5 [expr {[lindex $late 5] + 0.5}]
lset late 20 [expr {[lindex $late 20] - 0.3}]
set figures [trim::figures $late]
check::near "long step before short" [dict get $figures step_max_mv] 2.075 1e-9
check::near "short step after long" [dict get $figures step_min_mv] 1.075 1e-9

# non-monotonic table
puts "table with a falling step at code 16"
set bumpy [linear 0.0 1.575]
lset bumpy 16 [expr {[lindex $bumpy 15] - 0.4}]
set figures [trim::figures $bumpy]
check::result "falling step is negative" [expr {[dict get $figures step_min_mv] < 0}] "(got [dict get $figures step_min_mv])"
check::near "falling step size" [dict get $figures step_min_mv] -0.4 1e-9

# missing or garbled input
puts "bad tables"
check::fails "short table" { trim::figures [lrange [linear 0.0 1.575] 0 30] }
check::fails "empty table" { trim::figures {} }
check::fails "garbled entry" { trim::figures [lreplace [linear 0.0 1.575] 7 7 nan?] }
check::fails "measurement that is not a number" { trim::search {apply {{code} { return "error" }}} }
