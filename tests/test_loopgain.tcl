# Loop margin tests

source scripts/loopgain.tcl

# build an integrator-like loop with a known crossing
proc loop_points {crossing phase frequencies} {
    set points {}
    foreach frequency $frequencies {
        lappend points [list $frequency [expr {$crossing / $frequency}] $phase]
    }
    return $points
}

# check a known crossing and margin
lassign [loopgain::margin [loop_points 150e3 -120.0 {70e3 110e3 190e3 230e3}]] crossing margin
check::near "loop crossing at 150 kHz" $crossing 150e3 1.0
check::near "loop margin of 60 deg" $margin 60.0 1e-9

# check a phase of the other sign reads as a lag past 180 deg
lassign [loopgain::margin [loop_points 150e3 120.0 {70e3 110e3 190e3 230e3}]] crossing margin
check::near "loop margin with positive phase" $margin -60.0 1e-9

# check interpolation across the wrap at 180 deg
set wrapped {{100e3 2.0 170.0} {200e3 0.5 -170.0}}
lassign [loopgain::margin $wrapped] crossing margin
check::near "loop phase across the wrap" $margin 0.0 1e-9

# check order does not matter
lassign [loopgain::margin [lreverse [loop_points 150e3 -135.0 {70e3 110e3 190e3 230e3}]]] crossing margin
check::near "loop points in falling order" $margin 45.0 1e-9
check::near "loop crossing in falling order" $crossing 150e3 1.0

# check the first crossing is taken
set two {{50e3 2.0 -100.0} {100e3 0.5 -110.0} {150e3 2.0 -150.0} {200e3 0.5 -160.0}}
lassign [loopgain::margin $two] crossing margin
check::near "loop first crossing" $crossing 70710.678 0.01
check::near "loop first crossing margin" $margin 75.0 1e-9

# check bad input fails
check::fails "loop with no crossing" {loopgain::margin [loop_points 500e3 -120.0 {70e3 110e3}]}
check::fails "loop with one point" {loopgain::margin {{100e3 1.0 -90.0}}}
check::fails "loop with garbled point" {loopgain::margin {{100e3 x -90.0} {200e3 0.5 -90.0}}}
check::fails "loop with missing phase" {loopgain::margin {{100e3 2.0} {200e3 0.5 -90.0}}}
