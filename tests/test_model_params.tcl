# Model parameter file and run span tests

source scripts/model.tcl

puts "  parameter files"
set params [model::read_params tests/cases/model_params_tt.txt]
check::result "corner is a word" [expr {[dict get $params corner] eq "tt"}]
check::near "dead time read" [dict get $params dead_time_s] 2.4e-9 1e-15
check::near "int3 time constant read" [dict get $params int3_hz] 21952 1e-9
check::fails "missing name fails" {model::read_params tests/cases/model_params_missing.txt}
check::fails "number with a unit fails" {model::read_params tests/cases/model_params_garbled.txt}
check::fails "name given twice fails" {model::read_params tests/cases/model_params_twice.txt}
check::fails "missing file fails" {model::read_params tests/cases/no_such_params.txt}

puts "  record spans"
check::near "10 kHz in one period" [model::whole_span 10e3 100e-6] 100e-6 1e-12
check::near "20 kHz in two periods" [model::whole_span 20e3 100e-6] 100e-6 1e-12
check::near "3 kHz in three periods" [model::whole_span 3e3 100e-6] 1e-3 1e-12
check::fails "ripple beyond the sweep fails" {model::psrr tests/cases/model_params_tt.txt build/tests 300e3 0.65 0.1}
check::fails "duty of one fails" {model::psrr tests/cases/model_params_tt.txt build/tests 10e3 1.0 0.1}
check::fails "depth of one fails" {model::tone $params build/tests 1e3 1.0 1e-3}

# stand in a script for the built model, newer than the sources, so no build runs
proc fake_model {folder body} {
    file mkdir [file join $folder obj]
    set path [file join $folder obj celda_model]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    file mtime $path [expr {[clock seconds] + 3600}]
}

puts "  failed runs"
set settings {step_s 1e-9 stop_s 5e-6}
fake_model build/tests/model_exit {echo "celda_model: setting missing" >&2; exit 1}
check::fails "model that exits with an error fails" {model::run $params build/tests/model_exit exit $settings}
fake_model build/tests/model_silent {exit 0}
check::fails "model that writes no record fails" {model::run $params build/tests/model_silent silent $settings}
fake_model build/tests/model_garbled {
record=$(echo "$2" | sed 's/^+record=//')
printf 'time load pvdd battery_w load_w edges int1_swing\n1.25e-6 1 3.3 0.1 0.1 2 0.5\n3.75e-6 1 3.3 x 0.1 2 0.5\n' > "$record"
echo "celda_model: 5000 steps of 1e-09 s"}
check::fails "model that writes a garbled record fails" {model::run $params build/tests/model_garbled garbled $settings}
fake_model build/tests/model_short {
record=$(echo "$2" | sed 's/^+record=//')
printf 'time load pvdd battery_w load_w edges int1_swing\n1.25e-6 1 3.3 0.1 0.1 2 0.5\n' > "$record"
echo "celda_model: 5000 steps of 1e-09 s"}
check::fails "model that stops early fails" {model::run $params build/tests/model_short short $settings}
fake_model build/tests/model_good {
record=$(echo "$2" | sed 's/^+record=//')
printf 'time load pvdd battery_w load_w edges int1_swing\n1.25e-6 1 3.3 0.1 0.1 2 0.5\n3.75e-6 1 3.3 0.1 0.1 2 0.5\n' > "$record"
echo "celda_model: 5000 steps of 1e-09 s"}
check::near "model record read" [llength [dict get [model::run $params build/tests/model_good good $settings] load]] 2 0
