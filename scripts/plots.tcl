#!/usr/bin/env tclsh
# Datasheet plots

# usage: tclsh scripts/plots.tcl SWEEPS_FOLDER OUTPUT_FOLDER
# SWEEPS_FOLDER holds tt/ and ss_hot/, each with the model sweeps' tables.
lassign $argv sweeps output
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl SWEEPS_FOLDER OUTPUT_FOLDER"
    exit 2
}

# read a sweep table into rows of numbers
proc read_sweep {path columns} {
    if {![file readable $path]} {
        error "plots: cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach column $columns {
        if {$column ni $header} {
            error "plots: '$path' has no column '$column'"
        }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "plots: '$path' has a short row '$line'"
        }
        set row {}
        foreach column $columns {
            set value [lindex $fields [lsearch -exact $header $column]]
            if {![string is double -strict $value]} {
                error "plots: '$path' has '$value' in column '$column'"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "plots: '$path' has no rows"
    }
    return $rows
}

# write a gnuplot data file
proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

# run gnuplot on a script
proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        error "plots: gnuplot failed: $message"
    }
}

set terminal "set terminal pngcairo size 640,400 font 'sans,10'\nset grid\nset key bottom right"
set work [file join $sweeps plot_data]
file mkdir $work $output

# efficiency and THD+N against output power
foreach corner {tt ss_hot} {
    write_data [file join $work power_$corner.dat] \
        [read_sweep [file join $sweeps $corner thdn_power.txt] {power_mw thdn_pct efficiency_pct}]
}
gnuplot "$terminal
set output '[file join $output plot_efficiency_thdn.png]'
set title 'Efficiency and THD+N at 1 kHz against output power (model)'
set xlabel 'output power (mW)'
set logscale x
set ylabel 'efficiency (%)'
set y2label 'THD+N (%)'
set logscale y2
set ytics nomirror
set y2tics
set yrange \[50:100\]
plot '[file join $work power_tt.dat]' using 1:3 with linespoints title 'efficiency, tt', \\
     '[file join $work power_ss_hot.dat]' using 1:3 with linespoints title 'efficiency, ss\\_hot', \\
     '[file join $work power_tt.dat]' using 1:2 axes x1y2 with linespoints dashtype 2 title 'THD+N, tt', \\
     '[file join $work power_ss_hot.dat]' using 1:2 axes x1y2 with linespoints dashtype 2 title 'THD+N, ss\\_hot'"
puts "wrote [file join $output plot_efficiency_thdn.png]"

# ripple rejection against ripple frequency and against duty
foreach {sweep column label name} {
    psrr_freq ripple_hz {ripple frequency (Hz)} plot_psrr_frequency.png
    psrr_duty duty {stream duty} plot_psrr_duty.png
} {
    foreach corner {tt ss_hot} {
        write_data [file join $work ${sweep}_$corner.dat] [read_sweep [file join $sweeps $corner $sweep.txt] [list $column psrr_db]]
    }
    set scale [expr {$sweep eq "psrr_freq" ? "set logscale x" : "unset logscale x"}]
    set title [expr {$sweep eq "psrr_freq" ? "PSRR at 65% duty against ripple frequency (model)" : "PSRR at 10 kHz against stream duty (model)"}]
    gnuplot "$terminal
set output '[file join $output $name]'
set title '$title'
set xlabel '$label'
$scale
set ylabel 'PSRR (dB)'
set arrow from graph 0, first 55 to graph 1, first 55 nohead dashtype 3
plot '[file join $work ${sweep}_tt.dat]' using 1:2 with linespoints title 'tt', \\
     '[file join $work ${sweep}_ss_hot.dat]' using 1:2 with linespoints title 'ss\\_hot'"
    puts "wrote [file join $output $name]"
}
