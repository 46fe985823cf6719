#!/usr/bin/env tclsh
# Model sweeps

# usage: tclsh scripts/model_sweeps.tcl thdn_power|psrr_freq|psrr_duty|tracking|step_check PARAMS FOLDER
source [file join [file dirname [file normalize [info script]]] model.tcl]

# write a table with a header
proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows { puts $channel $row }
    close $channel
    puts "wrote $path"
}

# THD+N and efficiency against output power at 1 kHz
proc sweep_thdn_power {params folder} {
    set rows {}
    foreach power_mw {1 2 5 10 20 50 100 150 200} {
        set p [model::read_params $params]
        set depth [model::depth_for $p $folder 1e3 [expr {$power_mw * 1e-3}]]
        set result [model::tone $p $folder 1e3 $depth 10e-3]
        lappend rows [format "%8.3f %9.5f %10.6f %8.3f %7.3f" [expr {1e3 * [dict get $result power_w]}] \
            $depth [dict get $result thdn_pct] [dict get $result efficiency_pct] [dict get $result edges]]
    }
    return [list "power_mw depth thdn_pct efficiency_pct edges" $rows]
}

# ripple rejection against ripple frequency at 65% duty
proc sweep_psrr_freq {params folder} {
    set rows {}
    foreach freq {100 200 500 1e3 2e3 5e3 10e3 20e3} {
        lappend rows [format "%8g %8.3f" $freq [model::psrr $params $folder $freq 0.65 0.1]]
    }
    return [list "ripple_hz psrr_db" $rows]
}

# ripple rejection against duty at 10 kHz
proc sweep_psrr_duty {params folder} {
    set rows {}
    foreach duty {0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.8 0.9} {
        lappend rows [format "%5.2f %8.3f" $duty [model::psrr $params $folder 10e3 $duty 0.1]]
    }
    return [list "duty psrr_db" $rows]
}

# bridge edges per stream period against duty at three supplies
#
# The loop tracks the stream while the bridge can deliver G VIO (2 duty - 1) at the load, so
# the top of the tracking range falls with the supply.
proc sweep_tracking {params folder} {
    set rows {}
    foreach vdd {3.0 3.3 3.6} {
        foreach duty {0.02 0.05 0.08 0.1 0.11 0.12 0.13 0.14 0.15 0.16 0.18 0.2 0.8 0.82 0.84 0.85 0.86 0.87 0.88 0.89 0.9 0.91 0.92 0.95 0.98} {
            set p [dict replace [model::read_params $params] vdd $vdd]
            set name [format "tracking_%g_%g" $vdd $duty]
            set table [model::run $p $folder $name [dict create step_s $model::tone_step_s \
                stop_s [expr {$model::settle_s + 25e-6}] duty $duty]]
            set edges [model::mean [model::window $table edges $model::settle_s 25e-6]]
            lappend rows [format "%4.2f %5.2f %7.3f" $vdd $duty $edges]
        }
    }
    return [list "vdd duty edges_per_period" $rows]
}

# every figure at the step and at half the step
proc sweep_step_check {params folder} {
    set rows {}
    foreach {figure script} {
        psrr_10k_db {model::psrr $params $folder 10e3 0.65 0.1}
        psrr_1k_db {model::psrr $params $folder 1e3 0.65 0.1}
        psrr_100_db {model::psrr $params $folder 100 0.65 0.1}
        thdn_1k_50mw_pct {model::thdn $params $folder 1e3 0.05}
        thdn_1k_150mw_pct {model::thdn $params $folder 1e3 0.15}
        pout_1k_mw {model::pout $params $folder 1e3}
    } {
        set psrr_step $model::psrr_step_s
        set tone_step $model::tone_step_s
        set value [eval $script]
        set model::psrr_step_s [expr {$psrr_step / 2.0}]
        set model::tone_step_s [expr {$tone_step / 2.0}]
        set half [eval $script]
        set model::psrr_step_s $psrr_step
        set model::tone_step_s $tone_step
        set step [expr {[string match psrr* $figure] ? $psrr_step : $tone_step}]
        lappend rows [format "%-18s %8.3g %12.6f %12.6f %10.6f" $figure $step $value $half [expr {$half - $value}]]
    }
    return [list "figure step_s at_step at_half_step change" $rows]
}

lassign $argv sweep params folder
if {[llength $argv] != 3 || [info commands sweep_$sweep] eq ""} {
    puts stderr "usage: tclsh scripts/model_sweeps.tcl thdn_power|psrr_freq|psrr_duty|tracking|step_check PARAMS FOLDER"
    exit 2
}
if {[catch {
    set runs [file join $folder runs_$sweep]
    lassign [sweep_$sweep $params $runs] header rows
    write_table [file join $folder $sweep.txt] $header $rows
} message]} {
    puts stderr "model sweep $sweep: $message"
    exit 1
}
