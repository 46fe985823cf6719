# Loop gain from injected tones

namespace eval loopgain {}

# return the phase margin at the unity-gain crossing
# Each point is {frequency magnitude phase_deg} of the loop gain T, sorted here by frequency.
proc loopgain::margin {points} {
    if {[llength $points] < 2} {
        error "loopgain: need at least two points"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "loopgain: point '$point' is not {frequency magnitude phase}"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "loopgain: '$value' is not a number"
            }
        }
        if {[lindex $point 0] <= 0 || [lindex $point 1] <= 0} {
            error "loopgain: frequency and magnitude must be positive in '$point'"
        }
    }
    set points [lsort -real -index 0 $points]

    # find the first fall through unity
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f1 m1 p1
        lassign [lindex $points $i] f2 m2 p2
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            set crossing [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set step [expr {fmod($p2 - $p1 + 540.0, 360.0) - 180.0}]
            set phase [expr {$p1 + $share * $step}]

            # read the phase as a lag in (-360, 0]
            set lag [expr {fmod($phase, 360.0)}]
            if {$lag > 0} {
                set lag [expr {$lag - 360.0}]
            }
            return [list $crossing [expr {180.0 + $lag}]]
        }
    }
    error "loopgain: no unity-gain crossing between [lindex $points 0 0] and [lindex $points end 0] Hz"
}
