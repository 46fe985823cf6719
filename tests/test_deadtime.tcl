# Dead time measurement

source scripts/deadtime.tcl

# load a case and measure leg a
proc deadtime_case {name} {
    set columns [measure::read_table tests/cases/$name]
    set times [deadtime::column $columns time]
    return [deadtime::leg $times [deadtime::column $columns v(gpa)] \
        [deadtime::column $columns v(gna)] [deadtime::column $columns v(pvdd)]]
}

# check the known answer per edge kind
set edges [deadtime_case deadtime_known.txt]
foreach kind {rise fall} want {2.0 3.0} {
    set list [dict get $edges $kind]
    check::result "known case has two $kind edges" [expr {[llength $list] == 2}] "(got [llength $list])"
    foreach item $list {
        check::near "known $kind dead time" [expr {[lindex $item 1] * 1e9}] $want 0.01
    }
}

# check an overlap reads negative
set edges [deadtime_case deadtime_overlap.txt]
set first [lindex [dict get $edges rise] 0]
check::near "overlap reads negative" [expr {[lindex $first 1] * 1e9}] -0.5 0.01
lassign [deadtime::extremes [list [dict get $edges rise] [dict get $edges fall]]] low high
check::near "overlap is the minimum" [expr {$low * 1e9}] -0.5 0.01
check::near "overlap case maximum" [expr {$high * 1e9}] 3.0 0.01

# pick extremes with unequal values in both orders
set edges [deadtime_case deadtime_order.txt]
lassign [deadtime::extremes [list [dict get $edges rise] [dict get $edges fall]]] low high
check::near "ordered case minimum" [expr {$low * 1e9}] 1.5 0.01
check::near "ordered case maximum" [expr {$high * 1e9}] 2.5 0.01
foreach order {{1.5e-9 2.5e-9} {2.5e-9 1.5e-9}} {
    set list {}
    foreach value $order { lappend list [list 0 $value] }
    lassign [deadtime::extremes [list $list]] low high
    check::near "minimum of $order" $low 1.5e-9 1e-12
    check::near "maximum of $order" $high 2.5e-9 1e-12
}

# reject missing and garbled input
check::fails "missing file fails" { deadtime_case no_such_file.txt }
check::fails "garbled file fails" { deadtime_case deadtime_garbled.txt }
check::fails "missing supply column fails" { deadtime_case deadtime_no_supply.txt }
check::fails "no edges fails" { deadtime::extremes {{} {}} }
set saved [array get env SIGNOFF_DIR]
set env(SIGNOFF_DIR) tests/cases/no_such_run
check::fails "post script fails without its input" { exec tclsh scripts/deadtime_post.tcl }
if {[llength $saved]} { array set env $saved } else { unset env(SIGNOFF_DIR) }

# check a long overlap reads as a large negative dead time
set paired [deadtime::pair {1.3e-6} {1.0e-6}]
check::near "deadtime long overlap" [lindex $paired 0 1] -0.3e-6 1e-12
check::fails "deadtime with no partner turn-off" {deadtime::pair {} {1.0e-6}}
