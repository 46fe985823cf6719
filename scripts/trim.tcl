#!/usr/bin/env tclsh
# Trim bench

source [file join [file dirname [info script]] trim_search.tcl]

# read the run settings
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set table_file [file join $dir trim_table.txt]
file delete -force $table_file
puts "trim bench at $env(SIGNOFF_CORNER)"

# write the loop-filter DC deck
# The bench-level servo stands for the class-D loop. It drives OUTA and OUTB
# about vdd/2 until int1's differential output is zero.
set deck [open [file join $dir trim.sp] w]
puts $deck "Loop-filter DC bench for trim
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)

* Start the operating point with gmin stepping and shunt every node by 1 Tohm, because
* the plain Newton start fails on the drawn int1's extraction and each sweep then takes minutes.
.option rshunt=1e12 noopiter

* supplies and reference
Vdd avdd 0 {vdd}
Vio vio 0 {vio}
Ibias ibias 0 10u

* stream held at 50% duty average
Vstream stream 0 {vio/2}
Rstreamp stream inp 200
Rstreamn stream inn 200

* DC servo on the bridge outputs
Ea outa 0 vol='vdd/2 - 5*v(outp,outn)'
Eb outb 0 vol='vdd/2 + 5*v(outp,outn)'

* trim code bits from the swept code
Vcode code 0 0"
for {set bit 0} {$bit < 5} {incr bit} {
    set weight [expr {1 << $bit}]
    set next [expr {2 << $bit}]
    puts $deck "Bt$bit b$bit 0 v='vio*(floor((v(code)+0.5)/$weight) - 2*floor((v(code)+0.5)/$next))'"
    puts $deck "Rt$bit b$bit t$bit 1k"
}
puts $deck "
Xdut inp inn outa outb outp outn outp outn vio avdd 0 ibias t0 t1 t2 t3 t4 0 avdd celda_int1

.control
set num_threads=1
dc Vcode 0 31 1
let offset_mv = 1000*(v(outa)-v(outb))
let residual_mv = 1000*v(outp,outn)
wrdata $table_file offset_mv residual_mv
.endc
.end"
close $deck

# run the sweep
puts "sweeping 32 codes"
set log [file join $dir trim.log]
if {[catch {exec ngspice -b [file join $dir trim.sp] > $log 2>@1} message]} {
    puts stderr "trim: ngspice failed ($message), see $log"
    exit 1
}
if {![file exists $table_file]} {
    puts stderr "trim: ngspice wrote no table, see $log"
    exit 1
}

# read the table
set table {}
set handle [open $table_file]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq ""} { continue }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4} {
        puts stderr "trim: garbled line '$line' in $table_file"
        exit 1
    }
    lassign $fields code offset - residual
    if {abs($residual) > 50.0} {
        puts stderr "trim: servo lost lock at code $code ($residual mV at int1)"
        exit 1
    }
    lappend table $offset
}
close $handle

# search and report
if {[catch {trim::figures $table} figures]} {
    puts stderr "trim: $figures"
    exit 1
}
set code 0
foreach shift [trim::shifts $table] {
    puts [format "code %2d shift %+8.3f mV (%+5.1f steps nominal)" $code $shift [expr {$code - 15.5}]]
    incr code
}
puts "searched code = [dict get $figures code]"
foreach name {offset_pre_mv offset_post_mv span_neg_mv span_pos_mv step_max_mv step_min_mv} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
