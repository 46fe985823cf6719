#!/usr/bin/env tclsh
# Corner crossing runs

package require sha1

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set project_config signoff/celda.toml
set out_dir build/crossings
set crossing_config $out_dir/celda_crossings.toml

# crossings beyond the four locked corners
# VIO stays at 1.2 V because it is the gain reference, as in the locked corners.
set crossings {
    ss_cold_3v6 {process ss vdd 3.6 temp -20 passives wcs}
    ff_hot_3v0  {process ff vdd 3.0 temp 85 passives bcs}
    tt_wcs      {process tt vdd 3.3 temp 27 passives wcs}
    tt_bcs      {process tt vdd 3.3 temp 27 passives bcs}
}

# cases and the figures that the table lists
# A case marked beside runs next to the queue of block testbenches.
set cases {
    ota {
        bench ota figures {pm_deg cm_pm_deg gain_db gbw_mhz idd_ua}
    }
    comparator {
        bench comparator figures {hysteresis_mv offset_mv delay_ns idd_ua}
    }
    deadtime {
        bench deadtime figures {dead_min_ns dead_max_ns}
    }
    bridge {
        bench bridge figures {ron_ohm}
    }
    startup {
        bench startup figures {start_us}
    }
    trim {
        bench trim figures {span_neg_mv span_pos_mv step_max_mv step_min_mv offset_post_mv}
    }
    psrr_low_vio {
        bench psrr figures {psrr_db edges_per_period} project 1 beside 1
        corners {ff_cold} at vio=1.14 column ff_cold_vio_1v14
    }
}

# block targets of the architecture that no row holds
set targets {
    comparator.hysteresis_mv {min 94}
    comparator.delay_ns {max 15}
    comparator.idd_ua {max 80}
    ota.gain_db {min 70}
    ota.gbw_mhz {min 30}
    ota.idd_ua {max 150}
    bridge.ron_ohm {max 1.4}
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# split TOML text at its table headers
# Lines ahead of the first header come back under the name "".
proc toml_tables {text} {
    set tables {}
    set name ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[?\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\]?\s*(#.*)?$} $line -> header]} {
            lappend tables $name [join $lines \n]
            set name $header
            set lines {}
        }
        lappend lines $line
    }
    lappend tables $name [join $lines \n]
    return $tables
}

# read the value of one simple key
proc toml_value {text key} {
    if {![regexp -line "^\\s*$key\\s*=\\s*(.*)\$" $text -> value]} {
        return ""
    }
    if {[regexp {^"([^"]*)"} $value -> inner]} {
        return $inner
    }
    regsub {#.*} $value "" value
    return [string trim $value]
}

# collect the judged rows of a configuration and its includes
proc spec_rows {path} {
    set rows {}
    set text [read_text $path]
    foreach {name body} [toml_tables $text] {
        if {$name eq "" && [set include [toml_value $body include]] ne ""} {
            lappend rows {*}[spec_rows $include]
        }
        if {$name ne "spec"} {
            continue
        }

        # Rows narrowed to named corners and stretch rows do not apply at a crossing.
        if {[toml_value $body corners] ne "" || [toml_value $body stretch] eq "true"} {
            continue
        }
        lappend rows [dict create name [toml_value $body name] figure [toml_value $body figure] \
            min [toml_value $body min] max [toml_value $body max]]
    }
    return $rows
}

# write the crossing configuration
proc write_config {} {
    global project_config crossing_config crossings
    set text "# Crossings of the specification's ranges beyond the locked corners\n"
    append text "# Written by scripts/crossings.tcl from $project_config, never edited.\n"
    append text "kind = \"models\"\nkit = \"ihp-sg13g2\"\n\n"
    append text "\[models\]\nno_liberty = \"the crossing runs print block bench figures and judge no Liberty\"\n"
    foreach {name corner} $crossings {
        dict with corner {
            append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
            append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\nparams = {vio = 1.2}\n"
        }
    }

    # copy what the project simulates
    set copied 0
    foreach {name body} [toml_tables [read_text $project_config]] {
        if {$name in {spice library cell bench}} {
            append text "\n[string trim $body]\n"
            incr copied
        }
    }
    if {$copied == 0} {
        fail "no \[spice\], \[library\], \[\[cell\]\] or \[\[bench\]\] table in $project_config"
    }
    write_text $crossing_config $text
    puts "crossings: wrote $crossing_config with $copied tables of $project_config"
    if {[catch {exec signoff validate $crossing_config 2>@1} message]} {
        fail "signoff rejects $crossing_config: $message"
    }
}

# fingerprint the sources that the runs read
proc source_state {} {
    set files [lsort [concat [glob -nocomplain cells/*.spice benches/*] \
        [glob -nocomplain scripts/*.tcl signoff/*.toml layout/*]]]
    set digest ""
    foreach path $files {
        if {[file isfile $path]} {
            append digest $path [sha1::sha1 -hex -file $path]
        }
    }
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed [llength [split [string trim [exec git status --porcelain -- cells benches scripts signoff layout]] \n]]
    return "commit $commit, $changed changed or new source files, sources [string range [sha1::sha1 -hex $digest] 0 7]"
}

# start one case as a pipe
proc start_case {case} {
    global cases crossings out_dir crossing_config project_config run_id source_state started
    set settings [dict get $cases $case]
    set dir $out_dir/$case
    file delete -force $dir
    file mkdir $dir
    if {[dict exists $settings project]} {
        set config $project_config
    } else {
        set config $crossing_config
    }
    if {[dict exists $settings corners]} {
        set corners [dict get $settings corners]
    } else {
        set corners [dict keys $crossings]
    }
    set command [list signoff sim $config [dict get $settings bench] --corner [join $corners ,] \
        -j 1 --out $dir/out]
    if {[dict exists $settings at]} {
        lappend command --at [dict get $settings at]
    }
    write_text $dir/run.txt "run $run_id\ncommand [join $command]\nstate $source_state\n"
    puts "crossings: $case started: [join $command]"

    set log [open $dir/sim.log w]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering line
    set started($case) [clock milliseconds]
    fileevent $channel readable [list relay $case $channel $log]
}

# pass the output on and finish at its end
proc relay {case channel log} {
    global cases out_dir started pending queue
    while {[gets $channel line] >= 0} {
        puts "  $case: $line"
        puts $log $line
    }
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "error: $message"
        }
    }
    set seconds [expr {([clock milliseconds] - $started($case)) / 1000.0}]
    set handle [open $out_dir/$case/run.txt a]
    puts $handle "exit $status"
    puts $handle [format "seconds %.1f" $seconds]
    close $handle
    puts [format "crossings: %s finished in %.1f s, exit %s" $case $seconds $status]

    # Block benches run one at a time beside the ripple run, so at most two simulations run at once.
    incr pending -1
    if {![dict exists $cases $case beside] && [llength $queue] > 0} {
        set queue [lassign $queue next]
        start_case $next
    }
    if {$pending == 0} {
        set ::all_done 1
    }
}

# read one case's results
# Every expected figure at every corner is in the result, either as a number or as
# the reason that it is missing.
proc case_results {case} {
    global cases crossings out_dir
    set settings [dict get $cases $case]
    set bench [dict get $settings bench]
    if {[dict exists $settings corners]} {
        set corners [dict get $settings corners]
    } else {
        set corners [dict keys $crossings]
    }
    set dir $out_dir/$case
    set run ""
    set seconds ""
    if {[file readable $dir/run.txt]} {
        foreach line [split [read_text $dir/run.txt] \n] {
            regexp {^run (\S+)} $line -> run
            regexp {^seconds (\S+)} $line -> seconds
        }
    }
    set lines {}
    if {[file readable $dir/sim.log]} {
        set lines [split [read_text $dir/sim.log] \n]
    }

    set result {}
    foreach corner $corners {

        # find the run's line, whose label carries any --at setting
        set label "$bench $corner"
        if {[dict exists $settings at]} {
            append label " [dict get $settings at]"
        }
        set printed ""
        foreach line $lines {
            if {[string first "$label: " $line] == 0} {
                set printed [string trim [string range $line [string length "$label: "] end]]
            }
        }

        # find the view from the run's cells
        set view "unknown view"
        set cells [glob -nocomplain $dir/out/spec/$bench/$corner/cells.spice $dir/out/spec/$bench/${corner}_*/cells.spice]
        if {[llength $cells] > 0} {
            set view schematic
            foreach path $cells {
                if {[regexp -line {^\* celda_int1,.*extract} [read_text $path]]} {
                    set view "int1 extracted"
                }
            }
        }

        # parse name=value pairs, anything else is a failure message
        # A name printed more than once comes as its least and greatest value (low..high).
        set values {}
        set problem ""
        if {$run eq ""} {
            set problem "not run"
        } elseif {$printed eq ""} {
            set problem "no result printed"
        } else {
            foreach token [regexp -all -inline {[^\s,]+} $printed] {
                set numbers {}
                if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> name value]} {
                    set numbers [split [string map {.. |} $value] |]
                }
                if {[llength $numbers] == 0 || [llength $numbers] > 2 ||
                    [lsearch -not -regexp $numbers {^[-+0-9.eE]+$}] >= 0} {
                    set values {}
                    set problem $printed
                    break
                }
                foreach number $numbers {
                    if {![string is double -strict $number]} {
                        set values {}
                        set problem $printed
                        break
                    }
                }
                if {$problem ne ""} {
                    break
                }
                dict set values $name $numbers
            }
        }
        foreach figure [dict get $settings figures] {
            if {$problem ne ""} {
                dict set result $corner $figure [dict create problem $problem run $run view $view]
            } elseif {[dict exists $values $figure]} {
                dict set result $corner $figure [dict create value [dict get $values $figure] run $run view $view]
            } else {
                dict set result $corner $figure [dict create problem "not printed by the bench" run $run view $view]
            }
        }
    }
    return [list $result $seconds $run]
}

# judge one figure against the rows and targets
# A figure is one value, or the least and greatest of several.
proc verdict {key values} {
    global rows targets
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set misses {}
    foreach row $rows {
        if {[dict get $row figure] ne $key} {
            continue
        }
        set low [dict get $row min]
        set high [dict get $row max]
        if {($low ne "" && $least < $low) || ($high ne "" && $greatest > $high)} {
            lappend misses "FAILS [dict get $row name]"
        }
    }
    if {[dict exists $targets $key]} {
        set target [dict get $targets $key]
        if {([dict exists $target min] && $least < [dict get $target min]) ||
            ([dict exists $target max] && $greatest > [dict get $target max])} {
            lappend misses "misses the block target"
        }
    }
    return [join $misses ", "]
}

# describe the limits of one figure
proc limit_text {key} {
    global rows targets
    set parts {}
    set ranges {}
    foreach row $rows {
        if {[dict get $row figure] ne $key} {
            continue
        }
        set low [dict get $row min]
        set high [dict get $row max]
        if {$low ne "" && $high ne ""} {
            set range "$low to $high"
        } elseif {$low ne ""} {
            set range "at least $low"
        } else {
            set range "at most $high"
        }
        dict lappend ranges $range [dict get $row name]
    }
    foreach {range names} $ranges {
        lappend parts "$range ([join $names ", "])"
    }
    if {[dict exists $targets $key]} {
        set target [dict get $targets $key]
        if {[dict exists $target min]} {
            lappend parts "at least [dict get $target min] (target)"
        } else {
            lappend parts "at most [dict get $target max] (target)"
        }
    }
    if {[llength $parts] == 0} {
        return "none"
    }
    return [join $parts ", "]
}

# write the table and the values
proc write_table {} {
    global cases crossings out_dir
    set columns [dict keys $crossings]
    foreach {case settings} $cases {
        if {[dict exists $settings column]} {
            lappend columns [dict get $settings column]
        }
    }
    set csv "case,bench,corner,figure,value,view,run,verdict\n"
    set rst ".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Figure\n     - Limit\n"
    foreach column $columns {
        append rst "     - ``$column``\n"
    }
    set bad 0
    set timing {}
    foreach {case settings} $cases {
        lassign [case_results $case] result seconds run
        lappend timing $case $seconds $run
        set bench [dict get $settings bench]
        foreach figure [dict get $settings figures] {
            set key $bench.$figure
            append rst "   * - ``$bench``\n     - ``$figure``\n     - [limit_text $key]\n"
            foreach column $columns {
                set corner $column
                if {[dict exists $settings column]} {
                    if {$column ne [dict get $settings column]} {
                        append rst "     - not run\n"
                        continue
                    }
                    set corner [lindex [dict get $settings corners] 0]
                } elseif {$column ni [dict keys $crossings]} {
                    append rst "     - not run\n"
                    continue
                }
                set item [dict get $result $corner $figure]
                set run [dict get $item run]
                set view [dict get $item view]
                if {[dict exists $item problem]} {
                    set problem [dict get $item problem]
                    regsub {^ngspice: (doAnalyses: TRAN: +)?} $problem "" problem
                    regsub {(, tran simulation\(s\) aborted)?( and [0-9]+ more)?; see \S+$} $problem "" problem
                    if {$problem eq "not run"} {
                        append rst "     - not run\n"
                    } else {
                        append rst "     - FAILED: [string map {` '} $problem] ($view, run $run)\n"
                    }
                    append csv [join [list $case $bench $column $figure "" $view $run \"[string map {\" '} $problem]\"] ,]\n
                    incr bad
                    continue
                }
                set value [dict get $item value]
                set judged [verdict $key $value]
                set shown [join [lmap number $value {format %.4g $number}] " to "]
                set cell "$shown $view, run $run"
                if {$judged ne ""} {
                    append cell ", $judged"
                    if {[string match "*FAILS*" $judged]} {
                        incr bad
                    }
                }
                append rst "     - $cell\n"
                append csv [join [list $case $bench $column $figure [join $value ..] $view $run \"$judged\"] ,]\n
            }
        }
    }
    write_text $out_dir/table.rst $rst
    write_text $out_dir/values.csv $csv
    puts "\ncrossings: wrote $out_dir/table.rst and $out_dir/values.csv"
    puts $rst
    foreach {case seconds run} $timing {
        if {$seconds ne ""} {
            puts [format "crossings: %-13s run %s took %s s" $case $run $seconds]
        }
    }
    return $bad
}

# choose the cases
set chosen {}
set table_only 0
foreach argument $argv {
    if {$argument eq "--table-only"} {
        set table_only 1
    } elseif {[dict exists $cases $argument]} {
        lappend chosen $argument
    } else {
        fail "unknown case '$argument', expected --table-only or some of: [dict keys $cases]"
    }
}
if {[llength $chosen] == 0 && !$table_only} {
    set chosen [dict keys $cases]
}
set rows [spec_rows $project_config]
file mkdir $out_dir

# run the chosen cases
if {[llength $chosen] > 0} {
    write_config
    set run_id [clock format [clock seconds] -format %Y%m%d-%H%M -gmt 1]
    set source_state [source_state]
    puts "crossings: run $run_id on $source_state"
    set pending [llength $chosen]
    set queue {}
    foreach case $chosen {
        if {[dict exists $cases $case beside]} {
            start_case $case
        } else {
            lappend queue $case
        }
    }
    if {[llength $queue] > 0} {
        set queue [lassign $queue first]
        start_case $first
    }
    vwait all_done
}

# tabulate everything on disk
set bad [write_table]
if {$bad > 0} {
    puts "crossings: $bad figures failed a row or have no result"
    exit 1
}
puts "crossings: every figure was printed and meets its rows"
