#!/usr/bin/env tclsh
# Production trim table

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/production_trim_table.tcl RUN_FOLDER TABLE"
    exit 1
}
lassign $argv folder table_path
set names {offset_pre_mv code servo_code offset_post_mv}

# find the sample folders
set folders [glob -nocomplain -type d [file join $folder spec trim_production tt_sample_*]]
if {[llength $folders] == 0} {
    puts stderr "production trim table: no sample folders under $folder"
    exit 1
}
set samples {}
foreach path $folders {
    regexp {tt_sample_(\d+)$} $path -> sample
    lappend samples [list $sample $path]
}
set samples [lsort -integer -index 0 $samples]

# read each sample's figures
set rows {}
set failed 0
foreach entry $samples {
    lassign $entry sample path
    set log [file join $path command.log]
    set figures {}
    if {[file readable $log]} {
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    set row [list $sample]
    foreach name $names {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            puts stderr "production trim table: sample $sample has no $name ($log)"
            set failed 1
            lappend row -
        } else {
            lappend row [dict get $figures $name]
        }
    }
    lappend rows $row
    puts "sample $sample: [lrange $row 1 end]"
}

# write the table
file mkdir [file dirname $table_path]
set channel [open $table_path w]
puts $channel [format "%6s %14s %5s %10s %15s" sample offset_pre_mv code servo_code offset_post_mv]
foreach row $rows {
    puts $channel [format "%6s %14s %5s %10s %15s" {*}$row]
}
close $channel
puts "wrote $table_path with [llength $rows] samples"
exit $failed
