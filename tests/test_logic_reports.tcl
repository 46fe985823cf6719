# Sequencer run reports

source scripts/logic_reports.tcl

# read a case
proc logic_case {name} {
    return [logic_reports::slurp tests/cases/$name]
}

# count routing violations from the router's last iteration and the DRC report
check::near "last router count, clean" [logic_reports::route_violations [logic_case flow_route_clean.log] ""] 0 0
check::near "last router count, dirty" [logic_reports::route_violations [logic_case flow_route_dirty.log] ""] 2 0
check::near "DRC report lists more" \
    [logic_reports::route_violations [logic_case flow_route_clean.log] [logic_case flow_drc_three.rpt]] 3 0
check::near "router counts more" \
    [logic_reports::route_violations [logic_case flow_route_dirty.log] "violation type: Short"] 2 0

# count antennas from the last check only
check::near "antennas after repair" [logic_reports::antenna_violations [logic_case flow_route_clean.log]] 0 0
check::near "antennas left, nets and pins" [logic_reports::antenna_violations [logic_case flow_route_dirty.log]] 4 0

# pick the worse slack in both orders, with its sign
check::near "setup is worse" [logic_reports::worst_slack [logic_case sta_setup_worst.log]] -1.25 1e-9
check::near "hold is worse" [logic_reports::worst_slack [logic_case sta_hold_worst.log]] 0.1081 1e-9

# read a bench figure
check::near "failures figure" [logic_reports::figure [logic_case logic_bench_run.log] failures] 3 0

# reject missing and garbled input
check::fails "missing log fails" { logic_case no_such_file.log }
check::fails "no router count fails" { logic_reports::route_violations [logic_case flow_route_garbled.log] "" }
check::fails "no antenna count fails" { logic_reports::antenna_violations [logic_case flow_route_garbled.log] }
check::fails "empty log fails" { logic_reports::route_violations "" "" }
check::fails "missing hold slack fails" { logic_reports::worst_slack [logic_case sta_no_hold.log] }
check::fails "infinite slack fails" { logic_reports::worst_slack [logic_case sta_garbled.log] }
check::fails "figure printed twice fails" { logic_reports::figure [logic_case logic_bench_twice.log] failures }
check::fails "figure not a count fails" { logic_reports::figure [logic_case logic_bench_garbled.log] failures }
check::fails "absent figure fails" { logic_reports::figure [logic_case logic_bench_run.log] reset_unknowns }
