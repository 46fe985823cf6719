#!/usr/bin/env tclsh
# Real-number model runs

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {
        corner vdd temp vio
        ota1_gain ota2_gain ota3_gain ota1_gbw_hz ota2_gbw_hz ota3_gbw_hz
        int1_in_hz int1_fb_hz int2_hz int3_hz int2_zero_hz int3_zero_hz
        comparator_delay_s comparator_hysteresis_v driver_delay_s dead_time_s
        ron_p_ohm ron_n_ohm
    }
    variable words {corner}

    # Halving these steps moves no figure by more than 0.05 dB or 0.002 points (Model step check
    # note). Ripple runs take the finer step, because the load ripple below 5 kHz is only a few
    # microvolts and a 1 ns step moved it by 2%.
    variable psrr_step_s 0.25e-9
    variable tone_step_s 1e-9
    variable carrier_s 2.5e-6
    variable settle_s 250e-6
    variable band {20.0 20e3}
    variable receiver_ohm 16.0
}
source [file join $model::root scripts measure.tcl]
source [file join $model::root scripts thdn.tcl]

# read a block parameter file
proc model::read_params {path} {
    variable names
    variable words
    if {![file readable $path]} {
        error "model: cannot read the parameter file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set params [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "model: '$path' line $row is not 'name value': '$line'"
        }
        lassign $fields name value
        if {[dict exists $params $name]} {
            error "model: '$path' gives '$name' twice"
        }
        if {$name ni $words && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
            error "model: '$path' gives '$name' as '$value', not a number"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model: '$path' has no '$name'"
        }
    }
    return $params
}

# build the model in a folder, unless its build is newer than every source
proc model::build {folder} {
    variable root
    file mkdir $folder
    set binary [file join $folder obj celda_model]
    set sources [lsort [glob [file join $root model *.sv]]]
    if {[file exists $binary]} {
        set fresh 1
        foreach source $sources {
            if {[file mtime $source] > [file mtime $binary]} { set fresh 0 }
        }
        if {$fresh} { return $binary }
    }

    puts "building the model in $folder"
    set log [file join $folder build.log]
    if {[catch {exec verilator --binary --timing --timescale 1ns/1ns -O3 -Wno-fatal -Wno-lint -Wno-style \
            --top-module celda_model -Mdir [file join $folder obj] -o celda_model -CFLAGS -O2 \
            {*}$sources >& $log} message]} {
        error "model: the build failed, see $log"
    }
    if {![file executable $binary]} {
        error "model: the build wrote no model, see $log"
    }
    return $binary
}

# run the model once and return its record
proc model::run {params folder name settings} {
    variable carrier_s
    set binary [build $folder]

    # write the run settings
    set path [file join $folder $name.settings]
    set channel [open $path w]
    dict for {key value} $params {
        if {[string is double -strict $value]} { puts $channel "$key $value" }
    }
    dict for {key value} [dict merge [dict create duty 0.5 tone_hz 0 depth 0 ripple_v 0 ripple_hz 1e3] $settings] {
        puts $channel "$key $value"
    }
    close $channel

    # run it
    set record [file join $folder $name.txt]
    set log [file join $folder $name.log]
    file delete $record
    puts "running the model: $name"
    if {[catch {exec $binary +settings=$path +record=$record >& $log} message]} {
        error "model: run '$name' failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {celda_model: \d+ steps} $text]} {
        error "model: run '$name' did not reach its end, see $log"
    }

    # check the record
    set table [measure::read_table $record]
    set rows [expr {int(round([dict get $settings stop_s] / $carrier_s))}]
    foreach column {time load pvdd battery_w load_w edges int1_swing} {
        if {![dict exists $table $column]} {
            error "model: record '$record' has no column '$column'"
        }
    }
    if {[llength [dict get $table time]] != $rows} {
        error "model: record '$record' holds [llength [dict get $table time]] periods, not $rows"
    }
    return $table
}

# rows of a record from a start time, as many as a span holds
proc model::window {table column start span} {
    variable carrier_s
    set first [expr {int(round($start / $carrier_s))}]
    set count [expr {int(round($span / $carrier_s))}]
    set values [lrange [dict get $table $column] $first [expr {$first + $count - 1}]]
    if {[llength $values] != $count} {
        error "model: the record ends before $start + $span s"
    }
    return $values
}

# mean of a list
proc model::mean {values} {
    set sum 0.0
    foreach x $values { set sum [expr {$sum + $x}] }
    return [expr {$sum / [llength $values]}]
}

# the shortest span of whole periods that is also whole carrier periods
proc model::whole_span {freq least} {
    variable carrier_s
    for {set periods 1} {$periods <= 1000} {incr periods} {
        set span [expr {$periods / double($freq)}]
        set carriers [expr {$span / $carrier_s}]
        if {abs($carriers - round($carriers)) < 1e-6 && $span >= $least} {
            return $span
        }
    }
    error "model: no whole number of carrier periods holds whole periods of $freq Hz"
}

# check a number argument
proc model::number {caller name value low high} {
    if {![string is double -strict $value] || $value <= $low || $value >= $high} {
        error "$caller: $name '$value' is not a number between $low and $high"
    }
}

# ripple rejection in dB at one ripple frequency
proc model::psrr {params_file folder freq duty ripple} {
    variable settle_s
    variable psrr_step_s
    number model::psrr frequency $freq 0 200e3
    number model::psrr duty $duty 0 1
    number model::psrr ripple $ripple 0 1
    set params [read_params $params_file]

    # whole ripple periods after the loop settles
    set span [whole_span $freq 100e-6]
    set name [format "psrr_%g_%g_%g_%g" $freq $duty $ripple $psrr_step_s]
    set table [run $params $folder $name [dict create step_s $psrr_step_s \
        stop_s [expr {$settle_s + $span}] duty $duty ripple_v $ripple ripple_hz $freq]]

    set pin [thdn::amplitude [window $table pvdd $settle_s $span] $model::carrier_s $freq]
    set load [thdn::amplitude [window $table load $settle_s $span] $model::carrier_s $freq]
    set edges [mean [window $table edges $settle_s $span]]
    puts [format "  pin ripple %.4g V, load ripple %.4g V, %.3f edges per period" $pin $load $edges]
    if {$load <= 0.0} {
        error "model::psrr: no load ripple at $freq Hz"
    }
    return [expr {20.0 * log10($pin / $load)}]
}

# one tone run: fundamental power, THD+N, efficiency and edges over whole tone periods
proc model::tone {params folder tone depth least} {
    variable settle_s
    variable tone_step_s
    variable carrier_s
    variable band
    variable receiver_ohm
    number model::tone depth $depth 0 0.97
    set span [whole_span $tone $least]
    set name [format "tone_%g_%.6f_%g_%g" $tone $depth $span $tone_step_s]
    set table [run $params $folder $name [dict create step_s $tone_step_s \
        stop_s [expr {$settle_s + $span}] tone_hz $tone depth $depth]]

    set load [window $table load $settle_s $span]
    set amplitude [thdn::amplitude $load $carrier_s $tone]
    set result [dict create \
        power_w [expr {$amplitude * $amplitude / (2.0 * $receiver_ohm)}] \
        thdn_pct [thdn::percent $load $carrier_s $tone {*}$band] \
        efficiency_pct [expr {100.0 * [mean [window $table load_w $settle_s $span]] \
            / [mean [window $table battery_w $settle_s $span]]}] \
        edges [mean [window $table edges $settle_s $span]] \
        int1_swing_v [tcl::mathfunc::max {*}[window $table int1_swing $settle_s $span]]]
    puts [format "  depth %.5f: %.3f mW, THD+N %.5f%%, efficiency %.2f%%, %.3f edges per period" \
        $depth [expr {1e3 * [dict get $result power_w]}] [dict get $result thdn_pct] \
        [dict get $result efficiency_pct] [dict get $result edges]]
    return $result
}

# modulation depth that gives a fundamental power at the load
proc model::depth_for {params folder tone power_w} {
    variable receiver_ohm

    # start from the loop's gain to the load, G through the filter's divider
    set gain [expr {[dict get $params int1_in_hz] / [dict get $params int1_fb_hz] * 16.0 / (16.0 + 2.0 * 0.566)}]
    set depth [expr {sqrt(2.0 * $receiver_ohm * $power_w) / ($gain * [dict get $params vio])}]

    # scale the depth on short records
    for {set trial 0} {$trial < 4} {incr trial} {
        set power [dict get [tone $params $folder $tone $depth 2e-3] power_w]
        if {abs($power / $power_w - 1.0) < 0.003} {
            return $depth
        }
        set depth [expr {$depth * sqrt($power_w / $power)}]
    }
    return $depth
}

# THD+N in percent at an output power
proc model::thdn {params_file folder tone_hz power_w} {
    number model::thdn tone $tone_hz 20 20e3
    number model::thdn power $power_w 0 1
    set params [read_params $params_file]
    set depth [depth_for $params $folder $tone_hz $power_w]

    # a record of at least ten tone periods resolves 0.01%
    set result [tone $params $folder $tone_hz $depth [expr {max(10.0 / $tone_hz, 10e-3)}]]
    # A loop that does not follow the stream, for example one that oscillates, moves the
    # power from record to record, so the depth search cannot hold it within 1%. Within 10%
    # the figure is still THD+N near the asked power, and the power reached is printed.
    set power [dict get $result power_w]
    if {abs($power / $power_w - 1.0) > 0.1} {
        return -code error -errorcode {MODEL POWER_NOT_HELD} [format \
            "model::thdn: the tone reached %.3f mW, not %.3f mW within 10%%, with THD+N %.4f%%" \
            [expr {1e3 * $power}] [expr {1e3 * $power_w}] [dict get $result thdn_pct]]
    }
    if {abs($power / $power_w - 1.0) > 0.01} {
        puts [format "model::thdn: THD+N is taken at %.3f mW, since the depth search did not hold %.3f mW within 1%%" \
            [expr {1e3 * $power}] [expr {1e3 * $power_w}]]
    }
    return [dict get $result thdn_pct]
}

# one tone run whose power and THD+N must be finite numbers
proc model::checked_tone {params folder tone depth least} {
    set result [tone $params $folder $tone $depth $least]
    foreach name {power_w thdn_pct} {
        set value [dict get $result $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model::pout: $name is '$value' at depth $depth"
        }
    }
    return $result
}

# output power in mW at 1% THD+N
proc model::pout {params_file folder tone_hz} {
    number model::pout tone $tone_hz 20 20e3
    set params [read_params $params_file]
    set least [expr {max(4.0 / $tone_hz, 4e-3)}]

    # bracket 1% between 50 mW and the deepest modulation
    set low 0.376
    set high 0.96
    set low_result [checked_tone $params $folder $tone_hz $low $least]
    set high_result [checked_tone $params $folder $tone_hz $high $least]
    # a loop that distorts already near 50 mW is bracketed from a depth of 0.02 instead
    if {[dict get $low_result thdn_pct] >= 1.0} {
        set high $low
        set high_result $low_result
        set low 0.02
        set low_result [checked_tone $params $folder $tone_hz $low $least]
        if {[dict get $low_result thdn_pct] >= 1.0} {
            return -code error -errorcode {MODEL NO_ONE_PERCENT} [format \
                "model::pout: THD+N is above 1%% at every depth tried: %.4f%% at depth %g and %.4f%% at depth %g" \
                [dict get $low_result thdn_pct] $low [dict get $high_result thdn_pct] $high]
        }
    }
    if {[dict get $high_result thdn_pct] < 1.0 && $high == 0.96} {
        return -code error -errorcode {MODEL NO_ONE_PERCENT} [format \
            "model::pout: THD+N stays below 1%% over the stream's duty range: %.4f%% at %.1f mW at depth %g" \
            [dict get $high_result thdn_pct] [expr {1e3 * [dict get $high_result power_w]}] $high]
    }

    # bisect the depth
    for {set step 0} {$step < 11} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set result [checked_tone $params $folder $tone_hz $middle $least]
        if {[dict get $result thdn_pct] < 1.0} {
            set low $middle
            set low_result $result
        } else {
            set high $middle
            set high_result $result
        }
    }

    # interpolate the power at 1% between the bracket's ends
    set thd_low [dict get $low_result thdn_pct]
    set thd_high [dict get $high_result thdn_pct]
    set power_low [dict get $low_result power_w]
    set power_high [dict get $high_result power_w]
    set power [expr {$power_low + (1.0 - $thd_low) / ($thd_high - $thd_low) * ($power_high - $power_low)}]
    return [expr {1e3 * $power}]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set usage "usage: tclsh scripts/model.tcl psrr PARAMS FOLDER FREQ DUTY RIPPLE | thdn PARAMS FOLDER TONE_HZ POWER_W | pout PARAMS FOLDER TONE_HZ"
    lassign $argv figure params folder
    set arguments [lrange $argv 3 end]
    set counts {psrr 3 thdn 2 pout 1}
    if {![dict exists $counts $figure] || [llength $arguments] != [dict get $counts $figure]} {
        puts stderr $usage
        exit 2
    }
    if {[catch {model::$figure $params $folder {*}$arguments} value]} {
        puts stderr $value
        exit 1
    }
    set label [dict get {psrr psrr_db thdn thdn_pct pout pout_mw} $figure]
    puts [format "%s = %.6g" $label $value]
}
