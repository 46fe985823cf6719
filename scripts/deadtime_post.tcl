#!/usr/bin/env tclsh
# Dead time figures

source [file join [file dirname [info script]] deadtime.tcl]

# skip the first carrier period
set start 2.5e-6

# read the waveforms
if {[catch {
    set columns [measure::record deadtime_gates.txt]
    set times [deadtime::column $columns time]
    set pvdd [deadtime::column $columns v(pvdd)]

    # measure each leg
    set edge_lists {}
    foreach leg {a b} {
        set gp [deadtime::column $columns v(gp$leg)]
        set gn [deadtime::column $columns v(gn$leg)]
        set current [deadtime::column $columns i(l$leg)]
        set edges [deadtime::leg $times $gp $gn $pvdd $start]
        foreach kind {rise fall} {
            set list [dict get $edges $kind]
            set outward 0
            set inward 0
            foreach item $list {
                if {[deadtime::sample $times $current [lindex $item 0]] >= 0} {
                    incr outward
                } else {
                    incr inward
                }
            }
            lassign [deadtime::extremes [list $list]] low high
            puts [format "leg %s %s: %d edges (%d current out, %d in), %.3f to %.3f ns" \
                $leg $kind [llength $list] $outward $inward [expr {$low * 1e9}] [expr {$high * 1e9}]]
            if {$outward == 0 || $inward == 0} {
                error "leg $leg $kind edges do not see both current directions"
            }
            lappend edge_lists $list
        }
    }
    lassign [deadtime::extremes $edge_lists] low high
} message]} {
    puts stderr "deadtime: $message"
    exit 1
}

# print the figures
puts [format "dead_min_ns = %.4f" [expr {$low * 1e9}]]
puts [format "dead_max_ns = %.4f" [expr {$high * 1e9}]]
