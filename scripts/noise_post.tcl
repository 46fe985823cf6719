#!/usr/bin/env tclsh
# Noise figures

source [file join [file dirname [info script]] measure.tcl]

# read the spectrum
set data [measure::record noise.txt]
set frequency [dict get $data frequency]
set density [dict get $data onoise_spectrum]

# weight and integrate the audio band
set noise [measure::aweighted_rms $frequency $density 20.0 20e3]
puts [format "noise: density at 1 kHz %.1f nV/rtHz" [expr {[measure::interpolate $frequency $density 1e3] * 1e9}]]
puts [format "noise_uv = %.3f" [expr {$noise * 1e6}]]
