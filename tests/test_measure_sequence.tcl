# Wake-up and stream-loss measurement tests

source scripts/measure.tcl

# sample a function on an uneven grid
#
# Steps cycle through four unequal sizes, so a method that assumes a uniform grid is caught.
proc sample_function {function tstop {scale 1.0}} {
    set steps {0.013 0.021 0.008 0.017}
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= $tstop + 0.03} {
        lappend times [expr {$t * $scale}]
        lappend values [apply $function $t]
        set t [expr {$t + [lindex $steps [expr {$k % 4}]]}]
        incr k
    }
    return [list $times $values]
}

# stream of period 1 rising at 0.1 + n, and a follower that answers it
#
# The follower switches once after each stream edge from period 3 on; before that it
# switches four times in period 0, twice in period 1 and not at all in period 2.
set stream {{t} {expr {fmod($t, 1.0) >= 0.1 && fmod($t, 1.0) < 0.6 ? 1.0 : 0.0}}}
set follower {{t} {
    if {$t < 1.1} { return [expr {($t >= 0.2 && $t < 0.4) || ($t >= 0.6 && $t < 0.8) ? 1.0 : 0.0}] }
    if {$t < 2.1} { return [expr {fmod($t, 1.0) >= 0.2 && fmod($t, 1.0) < 0.7 ? 1.0 : 0.0}] }
    if {$t < 3.1} { return 0.0 }
    return [expr {fmod($t, 1.0) >= 0.2 && fmod($t, 1.0) < 0.7 ? 1.0 : 0.0}]
}}
lassign [sample_function $stream 9.0] times reference
lassign [sample_function $follower 9.0] times answers

puts "  edges in each stream period"
set periods [measure::edges_each_period $times $reference 0.5 $answers 0.5 0.0 9.0]
check::result "eight periods" [expr {[llength $periods] == 8}] "(got [llength $periods])"
check::result "counts per period" [expr {[lmap p $periods {lindex $p 1}] eq {4 2 0 2 2 2 2 2}}] "(got $periods)"
check::near "first period starts at the first rising edge" [lindex $periods 0 0] 0.1 0.022

puts "  start of tracking"
lassign [measure::tracking_start $times $reference 0.5 $answers 0.5 0.0 9.0] start before
check::near "tracking starts at the fourth period" $start 3.1 0.022
check::result "three periods before tracking" [expr {$before == 3}] "(got $before)"
lassign [measure::tracking_start $times $reference 0.5 $answers 0.5 3.5 9.0] start before
check::result "a window that starts tracked has no period before" [expr {$before == 0}] "(got $before)"
lassign [sample_function {{t} {expr {$t < 5.1 ? (fmod($t, 1.0) >= 0.2 && fmod($t, 1.0) < 0.7 ? 1.0 : 0.0) : 0.0}}} 9.0] times stopped
check::fails "a follower that stops fails" {measure::tracking_start $times $reference 0.5 $stopped 0.5 0.0 9.0}
check::fails "a window with one stream edge fails" {measure::tracking_start $times $reference 0.5 $answers 0.5 0.0 0.5}
check::fails "a garbled sample fails" {measure::edges_each_period $times [lreplace $reference 5 5 x] 0.5 $answers 0.5 0.0 9.0}

puts "  largest mean over one carrier period"
# A sine of period 1 averages zero over any whole period; the bumps do not.
set bumps {{t} {expr {sin(2.0 * acos(-1.0) * $t) + ($t >= 8.0 && $t < 12.0 ? 0.5 : 0.0) + ($t >= 20.0 && $t < 22.0 ? -0.8 : 0.0)}}}
lassign [sample_function $bumps 32.0] times values
check::near "negative bump wins" [measure::period_mean_peak $times $values 1.0 0.0 32.0] -0.8 0.02
set swapped {{t} {expr {sin(2.0 * acos(-1.0) * $t) + ($t >= 8.0 && $t < 12.0 ? -0.8 : 0.0) + ($t >= 20.0 && $t < 22.0 ? 0.5 : 0.0)}}}
lassign [sample_function $swapped 32.0] times values
check::near "negative bump wins in the other order" [measure::period_mean_peak $times $values 1.0 0.0 32.0] -0.8 0.02
lassign [sample_function {{t} {expr {sin(2.0 * acos(-1.0) * $t) + ($t >= 16.0 ? 0.3 : 0.0)}}} 32.0] times values
check::near "step of 0.3" [measure::period_mean_peak $times $values 1.0 0.0 32.0] 0.3 0.02
check::near "half a period sees the carrier" [expr {abs([measure::period_mean_peak $times $values 0.5 0.0 15.0])}] [expr {2.0 / acos(-1.0)}] 0.02
check::near "window before the step" [measure::period_mean_peak $times $values 1.0 0.0 15.9] 0.0 0.02
check::fails "a period longer than the window fails" {measure::period_mean_peak $times $values 20.0 0.0 15.0}
check::fails "a period of zero fails" {measure::period_mean_peak $times $values 0.0 0.0 15.0}
check::fails "a garbled period fails" {measure::period_mean_peak $times $values x 0.0 15.0}

puts "  settling below a threshold"
# 3 V falling with a 0.5 time constant from t = 1 reaches 0.7 V at 1 + 0.5 ln(3/0.7)
lassign [sample_function {{t} {expr {$t < 1.0 ? 3.0 : 3.0 * exp(-($t - 1.0) / 0.5)}}} 5.0] times values
check::near "exponential settles at its known time" [measure::settled_below $times $values 0.7 0.0 5.0] [expr {1.0 + 0.5 * log(3.0 / 0.7)}] 0.022
lassign [sample_function {{t} {expr {$t >= 2.0 && $t < 2.5 ? 1.0 : ($t < 1.0 ? 3.0 : 0.2)}}} 5.0] times values
check::near "a later excursion moves the time" [measure::settled_below $times $values 0.7 0.0 5.0] 2.5 0.022
check::fails "a waveform that ends above fails" {measure::settled_below $times $values 0.1 0.0 5.0}

puts "  last crossing"
lassign [sample_function $stream 4.3] times values
check::near "last stream edge" [measure::last_crossing $times $values 0.5 0.0 4.3] 4.1 0.022
check::fails "no crossing fails" {measure::last_crossing $times $values 0.5 4.15 4.3}
check::fails "a missing vector fails" {measure::last_crossing $times {} 0.5 0.0 4.3}

puts "  longest gap between edges"
set gappy {{t} {expr {($t >= 1.0 && $t < 1.5) || ($t >= 2.0 && $t < 5.0) || ($t >= 5.5 && $t < 6.0) || ($t >= 6.5 && $t < 7.7) ? 1.0 : 0.0}}}
lassign [sample_function $gappy 9.0] times values
lassign [measure::longest_gap $times $values 0.5 0.0 9.0] first last
check::near "gap starts at the held edge" $first 2.0 0.022
check::near "gap ends where the line falls" $last 5.0 0.022
lassign [measure::longest_gap $times $values 0.5 5.2 9.0] first last
check::near "later window finds the shorter gap" $first 6.5 0.022
check::fails "one crossing fails" {measure::longest_gap $times $values 0.5 7.0 9.0}

puts "  mutes of an enable"
lassign [sample_function {{t} {expr {($t >= 2.0 && $t < 3.0) || ($t >= 6.0 && $t < 6.5) ? 0.0 : 1.2}}} 9.0] times values
check::result "two mutes" [expr {[measure::mutes $times $values 0.6 0.0 9.0] == 2}]
check::result "a window that starts muted counts one" [expr {[measure::mutes $times $values 0.6 2.5 5.0] == 1}]
check::result "no mute" [expr {[measure::mutes $times $values 0.6 3.5 5.5] == 0}]
lassign [sample_function {{t} {expr {$t < 4.0 ? 1.2 : 0.0}}} 9.0] times values
check::result "a fall that stays low counts one" [expr {[measure::mutes $times $values 0.6 0.0 9.0] == 1}]
check::fails "a garbled threshold fails" {measure::mutes $times $values x 0.0 9.0}
