# THD+N tests

source scripts/measure.tcl
source scripts/thdn.tcl

# sample a sum of sines uniformly
proc sample_sines {tones count interval {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {($n + 0.5) * $interval}]
        set x $offset
        foreach {amplitude freq phase} $tones {
            set x [expr {$x + $amplitude * sin(2.0 * $pi * $freq * $t + $phase)}]
        }
        lappend values $x
    }
    return $values
}

# ten periods of 1 kHz at 400 kHz
set interval 2.5e-6
set count 4000

puts "  harmonics"
set values [sample_sines {1.0 1e3 0.0 0.001 2e3 0.4} $count $interval 0.3]
check::near "0.1% second harmonic" [thdn::percent $values $interval 1e3 20 20e3] 0.1 1e-6
set values [sample_sines {0.8 1e3 0.2 0.008 3e3 1.1} $count $interval -0.1]
check::near "1% third harmonic" [thdn::percent $values $interval 1e3 20 20e3] 1.0 1e-5

puts "  noise floor"
# forty components from 1.1 to 16.7 kHz on bins of their own, 0.01 each in amplitude
set tones {1.0 1e3 0.0 0.001 2e3 0.0}
for {set k 0} {$k < 40} {incr k} {
    lappend tones 0.01 [expr {1.1e3 + $k * 4e2}] [expr {0.37 * $k}]
}
set values [sample_sines $tones $count $interval]
set want [expr {100.0 * hypot(0.001, 0.01 * sqrt(40.0))}]
check::near "harmonic and floor add in power" [thdn::percent $values $interval 1e3 20 20e3] $want 1e-5

puts "  band limits"
set values [sample_sines {1.0 1e3 0.0 0.001 2e3 0.0 0.01 25e3 0.0} $count $interval]
check::near "harmonic above 20 kHz does not count" [thdn::percent $values $interval 1e3 20 20e3] 0.1 1e-6
set values [sample_sines {1.0 1e3 0.0 0.001 2e3 0.0 0.01 10 0.0} 40000 $interval]
check::near "component below 20 Hz does not count" [thdn::percent $values $interval 1e3 20 20e3] 0.1 1e-6
check::near "narrow band drops the harmonic" [thdn::percent $values $interval 1e3 500 1.5e3] 0.0 1e-6

puts "  amplitude"
set values [sample_sines {0.75 1e4 0.5 0.2 3e4 0.0} 400 $interval 1.0]
check::near "amplitude of one tone" [thdn::amplitude $values $interval 1e4] 0.75 1e-9
check::near "amplitude of the other tone" [thdn::amplitude $values $interval 3e4] 0.2 1e-9

puts "  bad records"
set values [sample_sines {1.0 1e3 0.0 0.001 2e3 0.0} $count $interval]
check::fails "tone not in whole periods fails" {thdn::percent $values $interval 1.1e3 20 20e3}
check::fails "tone without energy fails" {thdn::percent $values $interval 2.5e3 20 20e3}
check::fails "one period fails" {thdn::percent [lrange $values 0 399] $interval 1e3 20 20e3}
check::fails "empty record fails" {thdn::percent {} $interval 1e3 20 20e3}
check::fails "garbled sample fails" {thdn::percent [lreplace $values 7 7 1.0e-3x] $interval 1e3 20 20e3}
check::fails "nan sample fails" {thdn::percent [lreplace $values 7 7 nan] $interval 1e3 20 20e3}
check::fails "band above half the rate fails" {thdn::percent $values $interval 1e3 20 250e3}
check::fails "tone outside the band fails" {thdn::percent $values $interval 1e3 2e3 20e3}

puts "  record files"
file mkdir build/tests
set channel [open build/tests/thdn_tone.txt w]
puts $channel "time load"
foreach x [sample_sines {1.0 1e3 0.0 0.01 3e3 0.0} 200 20e-6] n [lsearch -all [lrepeat 200 x] x] {
    puts $channel "[expr {($n + 0.5) * 20e-6}] $x"
}
close $channel
check::near "table file at 50 kHz" [thdn::file_percent build/tests/thdn_tone.txt load 1e3 20 20e3] 1.0 1e-5
check::fails "missing column fails" {thdn::file_percent build/tests/thdn_tone.txt pvdd 1e3 20 20e3}
check::fails "missing file fails" {thdn::file_percent tests/cases/no_such_record.txt load 1e3 20 20e3}
check::fails "garbled file fails" {thdn::file_percent tests/cases/thdn_garbled.txt load 1e3 20 20e3}
check::fails "uneven time fails" {thdn::file_percent tests/cases/thdn_uneven.txt load 1e3 20 20e3}
