#!/usr/bin/env tclsh
# Ripple figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] params.tcl]

# The window is one ripple period after 50 us: the load still moves by millivolts
# up to about 45 us after the start from the held operating point (Settling of the
# shortened ripple records).
set ripple_hz 10e3
set start 50e-6
set stop 150e-6

# take another ripple frequency when the run sets one
if {[info exists env(SIGNOFF_RIPPLE_HZ)]} {
    set ripple_hz $env(SIGNOFF_RIPPLE_HZ)
}

# read the mode and, for the comparison with long records, another window
set mode ripple
if {[lindex $argv 0] eq "quiet"} {
    set mode quiet
    set argv [lrange $argv 1 end]
}
if {[llength $argv] == 2} {
    lassign $argv start stop
} elseif {[llength $argv] != 0} {
    error "usage: ripple_post.tcl ?quiet? ?start stop?"
}

# read the record
set data [measure::record ripple.txt]
set time [dict get $data time]
set load [measure::difference [dict get $data v(loadp)] [dict get $data v(loadn)]]
set stream [measure::difference [dict get $data v(inp)] [dict get $data v(inn)]]

# take the ripple components
# A ripple slower than the window has no whole period in it, so its components are not
# measured. The edge count and int1's swing still are.
set periods [expr {($stop - $start) * $ripple_hz}]
set whole [expr {abs($periods - round($periods)) < 1e-6 && round($periods) >= 1}]
if {$whole} {
    lassign [measure::fourier $time $load $ripple_hz $start $stop] load_amplitude
    lassign [measure::fourier $time [dict get $data v(supply)] $ripple_hz $start $stop] pin_amplitude
} else {
    puts [format "ripple: the window holds %.3f periods of %g Hz, so no ripple component is measured" $periods $ripple_hz]
}

# check that int1 stays linear
# Int1's errors reach the loop's input unsuppressed, so its output swing and the
# 10 kHz and mean differences between its virtual grounds are printed at every corner.
set swing [measure::difference [dict get $data v(xcore.y1p)] [dict get $data v(xcore.y1n)]]
set virtual [measure::difference [dict get $data v(xcore.xint1.vgp)] [dict get $data v(xcore.xint1.vgn)]]
puts [format "int1_swing_v = %.4f" [expr {abs([measure::peak $time $swing $start $stop])}]]
if {$whole} {
    lassign [measure::fourier $time $virtual $ripple_hz $start $stop] virtual_amplitude
    puts [format "int1_vg_10k_uv = %.3f" [expr {$virtual_amplitude * 1e6}]]
}
puts [format "int1_vg_mean_mv = %.4f" [expr {[measure::mean $time $virtual $start $stop] * 1e3}]]

# print the voltage across the clamps of int2 and int3
set swing2 [measure::difference [dict get $data v(xcore.y2p)] [dict get $data v(xcore.y2n)]]
puts [format "int2_swing_v = %.4f" [expr {abs([measure::peak $time $swing2 $start $stop])}]]
foreach stage {2 3} {
    puts [format "int${stage}_network_v = %.4f" [measure::network_peak $data $stage $start $stop]]
}

# count bridge edges against the stream's
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set edges_per_period [measure::edges_per_period $time $stream 0.0 [dict get $data v(outa)] $threshold $start $stop]
puts [format "edges_per_period = %.3f" $edges_per_period]

# print rejection, or the quiet load component
if {!$whole} {
    exit 0
}
if {$mode eq "quiet"} {
    puts [format "load_10k_uv = %.3f" [expr {$load_amplitude * 1e6}]]
} else {
    if {$load_amplitude <= 0} {
        error "ripple: no 10 kHz component at the load"
    }
    set psrr_db [expr {20 * log10($pin_amplitude / $load_amplitude)}]
    puts [format "psrr_db = %.3f" $psrr_db]
}
if {$mode eq "quiet"} {
    exit 0
}

# compare with the model at this run's corner
# A deck bench gets no header file, so the block testbenches take the part of run.sp
# that signoff wrote ahead of the cells.
if {[catch {
    set dir $env(SIGNOFF_DIR)
    set folder [file join $dir params]
    file mkdir $folder
    set run_text [params::slurp [file join $dir run.sp]]
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts -nonewline $channel [params::run_header [file join $dir run.sp]]
    close $channel
    set conditions [params::ripple_settings $run_text [array get env SIGNOFF_*]]
    set params_file [params::extract $header $env(SIGNOFF_NETLIST) $folder]

    set model_script [file join [file dirname [info script]] model.tcl]
    if {![file readable $model_script]} {
        error "$model_script is missing, so the model cannot run"
    }
    source $model_script
    file mkdir [file join $dir model]
    set model_db [model::psrr $params_file [file join $dir model] $ripple_hz \
        [dict get $conditions duty] [dict get $conditions ripple]]
    if {![string is double -strict $model_db] || [regexp -nocase {nan|inf} $model_db]} {
        error "model::psrr gave '$model_db'"
    }
} message]} {
    puts stderr "ripple: no comparison with the model: $message"
    exit 1
}
puts [format "model: %.3f dB at %g Hz, duty %g, ripple %g V" $model_db $ripple_hz \
    [dict get $conditions duty] [dict get $conditions ripple]]
puts [format "psrr_gap_db = %.3f" [expr {$model_db - $psrr_db}]]
