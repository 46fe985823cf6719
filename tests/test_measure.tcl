# Measurement library tests

source scripts/measure.tcl

# sample a sum of cosines on an uneven grid
#
# Steps cycle through four unequal sizes, so a method that assumes a uniform grid is caught.
proc sample_tones {tones tstop {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set steps {0.4e-6 1.3e-6 0.7e-6 2.1e-6}
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= $tstop} {
        set x $offset
        foreach {amplitude freq phase} $tones {
            set x [expr {$x + $amplitude * cos(2.0 * $pi * $freq * $t + $phase * $pi / 180.0)}]
        }
        lappend times $t
        lappend values $x
        set t [expr {$t + [lindex $steps [expr {$k % 4}]]}]
        incr k
    }
    return [list $times $values]
}

puts "  reading tables"
set table [measure::read_table tests/cases/measure_table.txt]
check::result "table has three vectors" [expr {[dict keys $table] eq {time v(out) i(vsense)}}]
check::near "table time of row 3" [lindex [dict get $table time] 2] 2.5e-6 1e-12
check::near "table current of row 2" [lindex [dict get $table i(vsense)] 1] -2.5e-6 1e-12
check::fails "missing table fails" {measure::read_table tests/cases/no_such_table.txt}
check::fails "table without rows fails" {measure::read_table tests/cases/measure_empty.txt}
check::fails "short row fails" {measure::read_table tests/cases/measure_ragged.txt}
check::fails "garbled number fails" {measure::read_table tests/cases/measure_garbled.txt}
check::fails "nan fails" {measure::read_table tests/cases/measure_nan.txt}

puts "  fourier of one tone"
lassign [sample_tones {0.75 1000.0 30.0} 3.2e-3] times values
lassign [measure::fourier $times $values 1000.0 1e-3 3e-3] amplitude phase
check::near "sine amplitude" $amplitude 0.75 0.002
check::near "sine phase +30 deg" $phase 30.0 0.3
lassign [sample_tones {0.75 1000.0 -60.0} 3.2e-3] times values
lassign [measure::fourier $times $values 1000.0 1e-3 3e-3] amplitude phase
check::near "sine phase -60 deg" $phase -60.0 0.3

puts "  fourier of two tones"
lassign [sample_tones {1.0 1000.0 0.0 0.3 3500.0 45.0} 2.1e-3] times values
lassign [measure::fourier $times $values 1000.0 0.0 2e-3] low_amplitude
lassign [measure::fourier $times $values 3500.0 0.0 2e-3] high_amplitude high_phase
lassign [measure::fourier $times $values 2000.0 0.0 2e-3] empty_amplitude
check::near "two tones, 1 kHz" $low_amplitude 1.0 0.003
check::near "two tones, 3.5 kHz" $high_amplitude 0.3 0.003
check::near "two tones, 3.5 kHz phase" $high_phase 45.0 0.5
check::near "two tones, nothing at 2 kHz" $empty_amplitude 0.0 0.003

puts "  fit with an offset over half a period"
lassign [sample_tones {0.75 5000.0 30.0} 130e-6 0.2] times values
lassign [measure::fit $times $values 5000.0 25e-6 125e-6] amplitude phase offset
check::near "fit amplitude beside an offset" $amplitude 0.75 0.002
check::near "fit phase +30 deg" $phase 30.0 0.3
check::near "fit offset +0.2" $offset 0.2 0.002
lassign [measure::fourier $times $values 5000.0 25e-6 125e-6] projected
check::result "projection alone is biased by the offset" [expr {abs($projected - 0.75) > 0.05}] "(got $projected)"
lassign [sample_tones {0.4 5000.0 -120.0} 130e-6 -0.1] times values
lassign [measure::fit $times $values 5000.0 25e-6 125e-6] amplitude phase offset
check::near "fit amplitude, negative offset" $amplitude 0.4 0.002
check::near "fit phase -120 deg" $phase -120.0 0.3
check::near "fit offset -0.1" $offset -0.1 0.002
check::fails "fit of a garbled value fails" {measure::fit {0 1e-6 2e-6} {0 x 1} 5000.0 0 2e-6}
check::fails "fit outside the record fails" {measure::fit $times $values 5000.0 25e-6 200e-6}
check::fails "fit at zero frequency fails" {measure::fit $times $values 0 25e-6 125e-6}

puts "  distortion"
lassign [sample_tones {1.0 1000.0 0.0 0.02 2000.0 10.0 0.01 3000.0 -20.0} 2.1e-3] times values
check::near "thd of 2nd and 3rd" [measure::thd $times $values 1000.0 0.0 2e-3 10000.0] 2.2361 0.01
check::near "thd up to the 2nd only" [measure::thd $times $values 1000.0 0.0 2e-3 2500.0] 2.0 0.01
check::fails "thd without a harmonic fails" {measure::thd $times $values 1000.0 0.0 2e-3 1500.0}

puts "  mean and rms"
lassign [sample_tones {1.0 1000.0 0.0} 2.1e-3 0.5] times values
check::near "mean of offset sine" [measure::mean $times $values 0.0 2e-3] 0.5 0.001
check::near "rms of offset sine" [measure::rms $times $values 0.0 2e-3] [expr {sqrt(0.75)}] 0.001
check::near "mean is time-weighted" [measure::mean {0 1 1 3} {0 0 2 2} 0 3] [expr {4.0 / 3.0}] 1e-9
check::near "rms of a coarse triangle" [measure::rms {0 1 2 3 4} {0 1 0 1 0} 0 4] [expr {1.0 / sqrt(3.0)}] 1e-9
check::near "mean of a cut window" [measure::mean {0 2} {0 2} 0.5 1.5] 1.0 1e-9

puts "  peak magnitude"
check::near "peak of a sine with its sign" [measure::peak {0 1 2 3 4} {0 0.3 -0.8 0.5 0} 0 4] -0.8 1e-12
check::near "peak positive before negative" [measure::peak {0 1 2 3} {0.9 -0.4 0.2 0} 0 3] 0.9 1e-12
check::near "peak negative before positive" [measure::peak {0 1 2 3} {-0.4 0.9 0.2 0} 0 3] 0.9 1e-12
check::near "peak at an interpolated window end" [measure::peak {0 2} {0 2} 0 1.5] 1.5 1e-12
check::near "peak ignores samples outside the window" [measure::peak {0 1 2 3} {5 0.1 0.2 -7} 1 2] 0.2 1e-12
check::fails "peak of an empty window fails" {measure::peak {0 1 2} {0 1 2} 1 1}
check::fails "peak of a garbled sample fails" {measure::peak {0 1 2} {0 x 2} 0 2}
check::fails "peak of missing values fails" {measure::peak {0 1 2} {} 0 2}

puts "  integrator network peak"
# build a record of int2's outputs and virtual grounds
proc network_record {times out_p out_n ground_p ground_n} {
    return [dict create time $times v(xcore.y2p) $out_p v(xcore.y2n) $out_n \
        v(xcore.xint2.vgp) $ground_p v(xcore.xint2.vgn) $ground_n]
}
set network_times {0 1 2 3}
check::near "network peak on the p side" [measure::network_peak [network_record $network_times \
    {1.2 1.9 1.3 1.2} {1.2 0.8 1.1 1.2} {1.0 1.0 1.0 1.0} {1.2 1.2 1.2 1.2}] 2 0 3] 0.7 1e-12
check::near "network peak on the n side" [measure::network_peak [network_record $network_times \
    {1.2 0.8 1.1 1.2} {1.2 1.9 1.3 1.2} {1.2 1.2 1.2 1.2} {1.0 1.0 1.0 1.0}] 2 0 3] 0.7 1e-12
check::near "network peak below the virtual ground" [measure::network_peak [network_record $network_times \
    {1.2 1.9 1.3 1.2} {1.2 0.3 1.1 1.2} {1.2 1.2 1.2 1.2} {1.2 1.2 1.2 1.2}] 2 0 3] 0.9 1e-12
check::fails "network peak of unequal lengths fails" {measure::network_peak [network_record {0 1 2} \
    {1 2 1} {1 0 1} {1 1} {1 1 1}] 2 0 2}
check::fails "network peak of a garbled sample fails" {measure::network_peak [network_record {0 1 2} \
    {1 x 1} {1 0 1} {1 1 1} {1 1 1}] 2 0 2}
check::fails "network peak of a missing stage fails" {measure::network_peak [network_record {0 1 2} \
    {1 2 1} {1 0 1} {1 1 1} {1 1 1}] 3 0 2}

puts "  crossings"
lassign [sample_tones {1.0 1000.0 0.0} 2.1e-3] times values
check::result "four crossings of zero" [expr {[measure::crossings $times $values 0.0 0.0 2e-3] == 4}]
check::result "four crossings of 0.5" [expr {[measure::crossings $times $values 0.5 0.0 2e-3] == 4}]
check::result "no crossing above the peak" [expr {[measure::crossings $times $values 1.5 0.0 2e-3] == 0}]
check::result "two crossings in one period" [expr {[measure::crossings $times $values 0.0 0.0 1e-3] == 2}]

puts "  edges per period"
# a 0/1 square wave sampled every 10 ns that toggles at the given times, in us
proc square {edges tstop} {
    set times {}
    set values {}
    set level 0.0
    set pending [lsort -real $edges]
    for {set k 0} {$k <= round($tstop / 0.01)} {incr k} {
        set t [expr {$k * 0.01}]
        while {[llength $pending] > 0 && [lindex $pending 0] <= $t} {
            set level [expr {1.0 - $level}]
            set pending [lrange $pending 1 end]
        }
        lappend times [expr {$t * 1e-6}]
        lappend values $level
    }
    return [list $times $values]
}
set reference_edges {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}
set delayed {}
foreach e $reference_edges {
    lappend delayed [expr {$e + 0.3}]
}
lassign [square $reference_edges 11.0] times reference
lassign [square $delayed 11.0] - follower
check::near "a delayed follower gives 2 edges per period" \
    [measure::edges_per_period $times $reference 0.5 $follower 0.5 0.85e-6 10.15e-6] 2.0 1e-9
check::result "a plain count in the same window is one short" \
    [expr {[measure::crossings $times $follower 0.5 0.85e-6 10.15e-6] == 9}]
lassign [square [concat $delayed {5.55 5.65}] 11.0] - glitched
check::near "an extra pulse raises the count" \
    [measure::edges_per_period $times $reference 0.5 $glitched 0.5 0.85e-6 10.15e-6] [expr {2.0 * 11 / 9}] 1e-9
lassign [square [lsearch -all -inline -not -regexp $delayed {^(4|5)\.3$}] 11.0] - missing
check::near "a missed pulse lowers the count" \
    [measure::edges_per_period $times $reference 0.5 $missing 0.5 0.85e-6 10.15e-6] [expr {2.0 * 7 / 9}] 1e-9
check::fails "a reference with two crossings fails" \
    {measure::edges_per_period $times $reference 0.5 $follower 0.5 0.85e-6 2.5e-6}
check::fails "a garbled threshold fails" \
    {measure::edges_per_period $times $reference 0.5 $follower x 0.85e-6 10.15e-6}
check::fails "a short follower fails" \
    {measure::edges_per_period $times $reference 0.5 [lrange $follower 1 end] 0.5 0.85e-6 10.15e-6}

puts "  A-weighting"
foreach {freq want_db} {100.0 -19.1 1000.0 0.0 10000.0 -2.5} {
    set got_db [expr {20.0 * log10([measure::aweight $freq])}]
    set tolerance [expr {$freq == 1000.0 ? 0.01 : 0.1}]
    check::near "A-weighting at $freq Hz" $got_db $want_db $tolerance
}

# white noise has an A-weighted noise bandwidth of about 12.5 kHz from 20 Hz to 20 kHz
puts "  weighted noise"
set freqs {}
set density {}
for {set k 0} {$k <= 200} {incr k} {
    lappend freqs [expr {10.0 * 10.0 ** ($k / 50.0)}]
    lappend density 100e-9
}
check::near "A-weighted white noise" [measure::aweighted_rms $freqs $density 20.0 20000.0] \
    [expr {100e-9 * sqrt(12500.0)}] 0.1e-6
check::fails "noise band outside the data fails" {measure::aweighted_rms $freqs $density 5.0 20000.0}
check::fails "garbled density fails" {measure::aweighted_rms {10 100 1000} {1e-9 x 1e-9} 20.0 500.0}

puts "  bad windows"
lassign [sample_tones {1.0 1000.0 0.0} 2.1e-3] times values
check::fails "window past the data fails" {measure::fourier $times $values 1000.0 1e-3 3e-3}
check::fails "window before the data fails" {measure::mean $times $values -1e-3 1e-3}
check::fails "empty window fails" {measure::rms $times $values 1e-3 1e-3}
check::fails "unequal lengths fail" {measure::crossings {0 1 2} {0 1} 0.5 0 2}
check::fails "garbled sample fails" {measure::fourier {0 1e-3 2e-3} {0 abc 0} 1000.0 0 2e-3}
check::fails "backward time fails" {measure::mean {0 2e-3 1e-3 3e-3} {0 1 1 0} 0 3e-3}

# check the list helpers
check::near "measure difference sign" [lindex [measure::difference {3.0 1.0} {1.0 4.0}] 1] -3.0 1e-12
check::near "measure product" [lindex [measure::product {3.0 -2.0} {2.0 4.0}] 1] -8.0 1e-12
check::near "measure largest in first signal" [measure::largest 0.0 {5.0 1.0} {2.0 3.0}] 5.0 1e-12
check::near "measure largest in second signal" [measure::largest 0.0 {2.0 3.0} {5.0 1.0}] 5.0 1e-12
check::near "measure largest keeps the start" [measure::largest 9.0 {2.0 3.0}] 9.0 1e-12
check::near "measure interpolate" [measure::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 3.0] 10.0 1e-12
check::fails "measure difference of unequal lengths" {measure::difference {1.0 2.0} {1.0}}
check::fails "measure largest of an empty signal" {measure::largest 0.0 {}}
check::fails "measure interpolate outside the table" {measure::interpolate {1.0 2.0} {1.0 2.0} 5.0}

# check vector names are read in lower case
set mixed [file join [pwd] tests cases measure_mixed_case.txt]
set table [measure::read_table $mixed]
check::result "measure table keys in lower case" [dict exists $table i(vbattery)]

# check a record is read from the run folder and fails without one
set saved_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
set env(SIGNOFF_DIR) [file join [pwd] tests cases]
check::result "measure record from the run folder" [dict exists [measure::record measure_mixed_case.txt] i(vbattery)]
unset env(SIGNOFF_DIR)
check::fails "measure record without a run folder" {measure::record measure_table.txt}
if {$saved_dir ne ""} {
    set env(SIGNOFF_DIR) $saved_dir
}
