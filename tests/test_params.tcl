# Block parameter extraction

source scripts/params.tcl

# read the figures of a known log
set text [params::slurp tests/cases/params_comparator.log]
set figures [params::figures $text {delay_ns hysteresis_mv}]
check::near "delay read from the log" [dict get $figures delay_ns] 14.922 1e-9
check::near "hysteresis read from the log" [dict get $figures hysteresis_mv] 113.3198 1e-9
check::fails "a missing figure fails" {params::figures $text {delay_ns idd_ua}}
set garbled [params::slurp tests/cases/params_comparator_garbled.log]
check::fails "a garbled figure fails" {params::figures $garbled {delay_ns hysteresis_mv}}

# find problems in logs
check::result "a clean log has no problem" [expr {[llength [params::log_problems $text]] == 0}]
set problems [params::log_problems [params::slurp tests/cases/params_problems.log]]
check::result "error, failed measure and time step each found" [expr {[llength $problems] == 3}] "(got $problems)"

# cut the header from a run's deck
set header [params::run_header tests/cases/params_run.sp]
set lines [split [string trimright $header \n] \n]
check::result "header keeps the seven lines before the cells" [expr {[llength $lines] == 7}] "(got [llength $lines])"
check::result "header starts with the run's first line" [expr {[lindex $lines 0] eq "* run at tt, 3.3 V, 27 C"}]
check::result "header ends with the last .param before the cells" [expr {[lindex $lines end] eq ".param vio=1.2"}]
check::result "header leaves out the deck" [expr {![string match *ripple* $header] && ![string match *cells.spice* $header]}]
check::fails "a deck without the cells line fails" {params::run_header tests/cases/params_run_no_cells.sp}
check::fails "a missing deck fails" {params::run_header tests/cases/nothing_here.sp}

# read the corner from the header
set settings [params::corner_settings $header]
check::near "header vdd" [dict get $settings vdd] 3.3 1e-12
check::near "header vio" [dict get $settings vio] 1.2 1e-12
check::near "header temperature" [dict get $settings temp] 27 1e-12
check::fails "a header without .temp fails" {params::corner_settings ".param vdd=3.3\n.param vio=1.2"}

# read the ripple conditions, with and without the run's own
set run_text [params::slurp tests/cases/params_run.sp]
set conditions [params::ripple_settings $run_text {}]
check::near "deck duty" [dict get $conditions duty] 0.65 1e-12
check::near "deck ripple" [dict get $conditions ripple] 0.1 1e-12
set conditions [params::ripple_settings $run_text {SIGNOFF_DUTY 0.5 SIGNOFF_RIPPLE 50m}]
check::near "run's duty wins" [dict get $conditions duty] 0.5 1e-12
check::near "run's ripple wins" [dict get $conditions ripple] 0.05 1e-12
check::fails "a run without duty fails" {params::ripple_settings ".param ripple=0.1" {}}

# scale SPICE numbers
foreach {word want} {10k 1e4 1meg 1e6 2.5u 2.5e-6 50m 0.05 1.2 1.2 -3e2 -300 15p 15e-12} {
    check::near "number $word" [params::number $word] $want [expr {abs($want) * 1e-12}]
}
check::fails "a garbled number fails" {params::number 1.2.3}
check::fails "an unknown scale fails" {params::number 3x}

# build an integrator table with known parts
# Each OTA has one pole, the input resistors are pure and each feedback branch is a
# series RC. The swept frequencies are those of the AC runs.
proc integrator_table {parts} {
    set pi [expr {acos(-1.0)}]
    set table {}
    for {set index 0} {$index <= 140} {incr index} {
        set frequency [expr {10.0 * 10 ** ($index / 20.0)}]
        set omega [expr {2 * $pi * $frequency}]
        dict lappend table frequency_hz $frequency
        foreach k {1 2 3} {
            set gain [dict get $parts ota${k}_gain]
            set pole [expr {[dict get $parts ota${k}_gbw_hz] / $gain}]
            set ratio [expr {$frequency / $pole}]
            set denominator [expr {1 + $ratio * $ratio}]
            dict lappend table ac1.ota${k}_re [expr {$gain / $denominator}]
            dict lappend table ac1.ota${k}_im [expr {-$gain * $ratio / $denominator}]
        }
        foreach prefix {in1 br1 in2 in3} name {r_in1 r_fb1 r_in2 r_in3} {
            dict lappend table ${prefix}_re [dict get $parts $name]
            dict lappend table ${prefix}_im 0.0
        }
        foreach prefix {c1s c1b} {
            dict lappend table ${prefix}_re 0.0
            dict lappend table ${prefix}_im [expr {-1.0 / ($omega * [dict get $parts c1])}]
        }
        foreach k {2 3} {
            dict lappend table fb${k}_re [dict get $parts r_zero$k]
            dict lappend table fb${k}_im [expr {-1.0 / ($omega * [dict get $parts c$k])}]
        }
    }
    return $table
}

set parts {
    ota1_gain 3000 ota2_gain 7000 ota3_gain 11000
    ota1_gbw_hz 40e6 ota2_gbw_hz 45e6 ota3_gbw_hz 30e6
    r_in1 45.83e3 r_fb1 137.5e3 c1 15e-12
    r_in2 38.67e3 r_in3 145e3 c2 50e-12 c3 40e-12 r_zero2 58e3 r_zero3 29e3
}
set pi [expr {acos(-1.0)}]
set want [dict create \
    int1_in_hz [expr {1 / (2 * $pi * 45.83e3 * 15e-12)}] \
    int1_fb_hz [expr {1 / (2 * $pi * 137.5e3 * 15e-12)}] \
    int2_hz [expr {1 / (2 * $pi * 38.67e3 * 50e-12)}] \
    int3_hz [expr {1 / (2 * $pi * 145e3 * 40e-12)}] \
    int2_zero_hz [expr {1 / (2 * $pi * 58e3 * 50e-12)}] \
    int3_zero_hz [expr {1 / (2 * $pi * 29e3 * 40e-12)}]]
foreach k {1 2 3} {
    dict set want ota${k}_gain [dict get $parts ota${k}_gain]
    dict set want ota${k}_gbw_hz [dict get $parts ota${k}_gbw_hz]
}

# recover every part within 1%
set got [params::integrators [integrator_table $parts]]
dict for {name value} $want {
    check::near "known $name" [expr {[dict get $got $name] / $value}] 1.0 0.01
}

# catch a factor of 2 in each direction
foreach {part name} {c2 int2_hz r_zero3 int3_zero_hz r_fb1 int1_fb_hz} {
    foreach factor {2.0 0.5} {
        set changed [dict replace $parts $part [expr {[dict get $parts $part] * $factor}]]
        set got [params::integrators [integrator_table $changed]]
        check::near "$part times $factor moves $name" [expr {[dict get $got $name] * $factor / [dict get $want $name]}] 1.0 0.01
    }
}

# refuse a table that does not fit
set table [integrator_table $parts]
set resistances [dict get $table in2_re]
set index 0
foreach frequency [dict get $table frequency_hz] {
    if {$frequency > 3e3 && $frequency < 11e3} {
        lset resistances $index 50e3
    }
    incr index
}
check::fails "a resistance that moves in the band fails" {params::integrators [dict replace $table in2_re $resistances]}
check::fails "a missing column fails" {params::integrators [dict remove $table fb3_im]}
set far [dict replace $parts r_zero2 10.0]
check::fails "a zero above the sweep fails" {params::integrators [integrator_table $far]}

# build a driver record with known edges
# Leg A switches; leg B is held. Each gate ramps through its threshold at a set time,
# and every waveform is sampled at every corner of every ramp, so interpolation is exact.
proc driver_record {edges} {
    set vdd 3.3
    set start 0.0
    set stop 20e-6
    set input [list $start 0.0]
    set gn [list $start $vdd]
    set gp [list $start $vdd]
    set current [list $start 0.1]
    foreach edge $edges {
        lassign $edge kind at delay dead flow
        set off [expr {$at + $delay}]
        set on [expr {$off + $dead}]
        if {$kind eq "rise"} {
            # input rises, NMOS gate falls, then PMOS gate falls
            lappend input [expr {$at - 0.5e-9}] 0.0 [expr {$at + 0.5e-9}] $vdd
            set begin [expr {$off - (($vdd - 0.70) / $vdd) * 1e-9}]
            lappend gn $begin $vdd [expr {$begin + 1e-9}] 0.0
            set begin [expr {$on - (0.65 / $vdd) * 1e-9}]
            lappend gp $begin $vdd [expr {$begin + 1e-9}] 0.0
        } else {
            lappend input [expr {$at - 0.5e-9}] $vdd [expr {$at + 0.5e-9}] 0.0
            set begin [expr {$off - (($vdd - 0.65) / $vdd) * 1e-9}]
            lappend gp $begin 0.0 [expr {$begin + 1e-9}] $vdd
            set begin [expr {$on - (0.70 / $vdd) * 1e-9}]
            lappend gn $begin 0.0 [expr {$begin + 1e-9}] $vdd
        }
        set level [expr {$flow eq "out" ? 0.1 : -0.1}]
        lappend current [expr {$at - 100e-9}] $level [expr {$at + 100e-9}] $level
    }
    lappend input $stop [lindex $input end]
    lappend gn $stop [lindex $gn end]
    lappend gp $stop [lindex $gp end]
    lappend current $stop [lindex $current end]

    # sample every waveform at every breakpoint
    set times {}
    foreach wave [list $input $gn $gp $current] {
        foreach {time -} $wave {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set columns [dict create time $times]
    foreach name {v(ina_d) v(gna) v(gpa) i(la)} wave [list $input $gn $gp $current] {
        set abscissae {}
        set values {}
        foreach {time value} $wave {
            lappend abscissae $time
            lappend values $value
        }
        set samples {}
        foreach time $times {
            lappend samples [deadtime::sample $abscissae $values $time]
        }
        dict set columns $name $samples
    }
    set count [llength $times]
    foreach {name value} {v(inb_d) 0.0 v(gnb) 3.3 v(gpb) 3.3 v(pvdd) 3.3 i(lb) 0.0} {
        dict set columns $name [lrepeat $count $value]
    }
    return $columns
}

# two edges of one kind, one of each other, so weighting by edge count shows
set edges {
    {rise 3e-6 2.0e-9 2.0e-9 out}
    {fall 4e-6 1.0e-9 3.0e-9 out}
    {rise 5e-6 2.0e-9 2.0e-9 out}
    {fall 6e-6 1.5e-9 2.5e-9 in}
    {rise 7e-6 2.5e-9 4.0e-9 in}
}
set timing [params::driver [driver_record $edges]]
set kind_delays {2.0e-9 1.0e-9 1.5e-9 2.5e-9}
set kind_deads {2.0e-9 3.0e-9 2.5e-9 4.0e-9}
check::near "driver delay, mean over kinds" [dict get $timing driver_delay_s] [params::mean $kind_delays] 1e-13
check::near "dead time, mean over kinds" [dict get $timing dead_time_s] [params::mean $kind_deads] 1e-13

# check the same edges in the other order of kinds
set reversed {
    {rise 3e-6 2.5e-9 4.0e-9 in}
    {fall 4e-6 1.5e-9 2.5e-9 in}
    {rise 5e-6 2.0e-9 2.0e-9 out}
    {fall 6e-6 1.0e-9 3.0e-9 out}
    {rise 7e-6 2.0e-9 2.0e-9 out}
}
set timing [params::driver [driver_record $reversed]]
check::near "reversed driver delay" [dict get $timing driver_delay_s] [params::mean $kind_delays] 1e-13
check::near "reversed dead time" [dict get $timing dead_time_s] [params::mean $kind_deads] 1e-13

# refuse a record without every kind, or with a column missing
set one_way {
    {rise 3e-6 2.0e-9 2.0e-9 out}
    {fall 4e-6 1.0e-9 3.0e-9 out}
}
check::fails "a record without inward edges fails" {params::driver [driver_record $one_way]}
check::fails "a record without the inputs fails" {params::driver [dict remove [driver_record $edges] v(ina_d)]}

# write and read back a parameter file
set folder [file join [pwd] build test_params]
file mkdir $folder
set values [dict create corner tt]
foreach name [lrange $params::names 1 end] {
    dict set values $name 1.5
}
set path [params::write [file join $folder params.txt] $values]
set back [params::load $path]
check::result "parameter file holds every name" [expr {[join [dict keys $back]] eq [join $params::names]}]
check::fails "a missing parameter fails" {params::write [file join $folder partial.txt] [dict remove $values dead_time_s]}
check::result "no partial file is left" [expr {![file exists [file join $folder partial.txt]]}]

# build a deck that leaves out the cells of the netlist
set deck [params::deck /tmp/header.spice [file normalize tests/cases/params_netlist.spice] tests/cases/params_testbench.sp]
set lines [split [string trimright $deck \n] \n]
check::result "deck keeps the testbench's title first" [expr {[lindex $lines 0] eq "Deck builder case"}]
check::result "deck includes the header before the netlist" \
    [expr {[lindex $lines 1] eq ".include \"/tmp/header.spice\"" && [string match *params_netlist.spice* [lindex $lines 2]]}]
check::result "deck drops the include of a held cell" [expr {![regexp -line {^\.include .*celda_ota\.spice} $deck]}]
check::result "deck keeps other includes, made absolute" \
    [expr {[string first ".include \"$params::root/cells/celda_int2.spice\"" $deck] >= 0}]
check::fails "a missing include fails" {params::deck /tmp/header.spice tests/cases/params_netlist.spice tests/cases/params_testbench_missing.sp}
