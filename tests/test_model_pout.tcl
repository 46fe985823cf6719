# Model output-power search tests

source scripts/model.tcl

# stand in a tone whose power and THD+N are known functions of the depth
# Power is 300 mW times the depth squared, and THD+N rises linearly from the knee, so the
# 1% point lies where knee_thd + slope * (depth - knee) = 1.
proc stub_tone {knee knee_thd slope} {
    proc model::tone {params folder tone depth least} [string map [list KNEE $knee THD $knee_thd SLOPE $slope] {
        set thd [expr {$depth < KNEE ? THD : THD + SLOPE * ($depth - KNEE)}]
        return [dict create power_w [expr {0.3 * $depth * $depth}] thdn_pct $thd efficiency_pct 88.0 edges 2.0]
    }]
}

# the 1% point of a stubbed tone, with the depth it implies
proc known_mw {knee knee_thd slope} {
    set depth [expr {$knee + (1.0 - $knee_thd) / $slope}]
    return [expr {300.0 * $depth * $depth}]
}

puts "  output power at 1%"
stub_tone 0.7 0.01 20.0
check::near "knee at 0.7" [model::pout tests/cases/model_params_tt.txt build/tests 1e3] [known_mw 0.7 0.01 20.0] 1.0
stub_tone 0.5 0.01 20.0
check::near "knee at 0.5" [model::pout tests/cases/model_params_tt.txt build/tests 1e3] [known_mw 0.5 0.01 20.0] 1.0

puts "  distortion already at 50 mW"
stub_tone 0.1 0.01 20.0
check::near "1% point below 50 mW" [model::pout tests/cases/model_params_tt.txt build/tests 1e3] [known_mw 0.1 0.01 20.0] 0.2

puts "  no 1% point"
stub_tone 0.99 0.01 20.0
set code [catch {model::pout tests/cases/model_params_tt.txt build/tests 1e3} message options]
check::result "below 1% over the duty range fails" [expr {$code == 1 && [dict get $options -errorcode] eq {MODEL NO_ONE_PERCENT}}] "($message)"
stub_tone 0.0 2.0 0.0
set code [catch {model::pout tests/cases/model_params_tt.txt build/tests 1e3} message options]
check::result "above 1% at every depth fails" [expr {$code == 1 && [dict get $options -errorcode] eq {MODEL NO_ONE_PERCENT}}] "($message)"

puts "  THD+N where the power is not held"
proc model::tone {params folder tone depth least} {
    return [dict create power_w 0.077 thdn_pct 12.5 efficiency_pct 80.0 edges 0.5]
}
set code [catch {model::thdn tests/cases/model_params_tt.txt build/tests 1e3 0.05} message options]
check::result "power 54% off fails" [expr {$code == 1 && [dict get $options -errorcode] eq {MODEL POWER_NOT_HELD}}] "($message)"
proc model::tone {params folder tone depth least} {
    return [dict create power_w 0.0514 thdn_pct 20.4 efficiency_pct 85.0 edges 0.8]
}
check::near "power 2.8% off gives THD+N at that power" [model::thdn tests/cases/model_params_tt.txt build/tests 1e3 0.05] 20.4 1e-9

puts "  garbled tone"
proc model::tone {params folder tone depth least} {
    return [dict create power_w 0.05 thdn_pct nan efficiency_pct 88.0 edges 2.0]
}
check::fails "THD+N that is not a number fails" {model::pout tests/cases/model_params_tt.txt build/tests 1e3}
check::fails "missing parameter file fails" {model::pout tests/cases/no_such_params.txt build/tests 1e3}

# restore the model's own tone run for later files
source scripts/model.tcl
