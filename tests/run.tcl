#!/usr/bin/env tclsh
# Run every test file

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/lib.tcl

# run each file in order
foreach path [lsort [glob -nocomplain tests/test_*.tcl]] {
    puts "[file tail $path]"
    if {[catch {source $path} message]} {
        check::result "[file tail $path] loads and runs" 0 "($message)"
    }
}

exit [expr {[check::summary] ? 1 : 0}]
