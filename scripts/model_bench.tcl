#!/usr/bin/env tclsh
# Model bench

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
source [file join $scripts params.tcl]

# read the run settings
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
puts "model bench at $env(SIGNOFF_CORNER)"

# extract the block parameters at this corner
if {[catch {params::extract $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $folder params]} params_file]} {
    puts stderr "model bench: $params_file"
    exit 1
}
puts "parameters in $params_file"
dict for {name value} [params::load $params_file] {
    puts "param $name $value"
}

# check for the model
set model_script [file join $scripts model.tcl]
if {![file readable $model_script]} {
    puts stderr "model bench: $model_script is missing, so the model cannot run"
    exit 1
}

# run one measurement, or return nothing where it raises the given error code
# Any other error is raised again.
proc figure_or_none {code label args} {
    if {[catch {{*}$args} value options]} {
        if {[dict get $options -errorcode] ne $code} {
            return -options $options $value
        }
        puts "$label: $value"
        return {}
    }
    return $value
}

# run the model
# THD+N at 1 kHz and 50 mW, output power at 1% THD, and rejection of a 1 kHz ripple of
# 200 mV peak to peak at 65% duty.
if {[catch {
    source $model_script
    foreach part {thdn pout psrr} {
        file mkdir [file join $folder $part]
    }
    # A loop that does not hold a 50 mW tone, for example one that oscillates, has no THD+N
    # at 50 mW, and where there is no 1% point there is no pout_mw. The bench says so and
    # prints no figure, so a row that reads it fails for want of it. Only the slow-hot row
    # at 3.0 V reads pout_mw: at 3.6 V the bridge does not clip within the stream's 2 to
    # 98% duty, so THD+N stays below 1%, and a loop that oscillates stays above 1%.
    set thdn [figure_or_none {MODEL POWER_NOT_HELD} "no THD+N at 50 mW" \
        model::thdn $params_file [file join $folder thdn] 1e3 50e-3]
    set pout [figure_or_none {MODEL NO_ONE_PERCENT} "no 1% point" \
        model::pout $params_file [file join $folder pout] 1e3]
    set psrr [model::psrr $params_file [file join $folder psrr] 1e3 0.65 0.1]
} message]} {
    puts stderr "model bench: the model failed: $message"
    exit 1
}
foreach {name value} [list thdn_pct $thdn pout_mw $pout psrr_1k_db $psrr] {
    if {$name in {thdn_pct pout_mw} && $value eq ""} {
        continue
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        puts stderr "model bench: $name came back as '$value'"
        exit 1
    }
    puts [format "%s = %.4f" $name $value]
}
