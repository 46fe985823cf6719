#!/usr/bin/env tclsh
# Sequencer run reports

namespace eval logic_reports {}

# read a whole file
proc logic_reports::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the count that a run prints exactly once as 'name = N'
proc logic_reports::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "$name is printed [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is '$value', not a count"
    }
    return $value
}

# routing violations: the router's last count, or the DRC report's entries where it lists more
proc logic_reports::route_violations {route_log drc_report} {
    set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
    if {[llength $counts] == 0} {
        error "no violation count in the detailed router's log"
    }
    set listed [regexp -all {violation type:} $drc_report]
    return [expr {max([lindex $counts end], $listed)}]
}

# antenna violations of the last check, nets and pins
proc logic_reports::antenna_violations {route_log} {
    set nets [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $route_log]
    set pins [regexp -all -inline {ANT-0001\] Found (\d+) pin violations} $route_log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "no antenna count in the detailed router's log"
    }
    return [expr {[lindex $nets end] + [lindex $pins end]}]
}

# worst of the setup and hold slack that one timing run prints
proc logic_reports::worst_slack {text} {
    foreach kind {setup hold} {
        set values [regexp -all -inline -line "^${kind}_slack (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "$kind slack is printed [expr {[llength $values] / 2}] times, not once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$kind slack is '$value', not a number"
        }
        set slack($kind) $value
    }
    return [expr {min($slack(setup), $slack(hold))}]
}
