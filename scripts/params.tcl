# Block parameters for the model

source [file join [file dirname [info script]] deadtime.tcl]

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    # names of the parameter file, in the order written
    variable names {
        corner vdd temp vio
        ota1_gain ota2_gain ota3_gain ota1_gbw_hz ota2_gbw_hz ota3_gbw_hz
        int1_in_hz int1_fb_hz int2_hz int3_hz int2_zero_hz int3_zero_hz
        comparator_delay_s comparator_hysteresis_v
        driver_delay_s dead_time_s
        ron_p_ohm ron_n_ohm
    }

    # The fits read the integrators between 1 and 10 kHz, well under the OTAs'
    # bandwidth, and each OTA's bandwidth as its gain times frequency at 1 MHz, on the
    # single-pole slope. The gain is read near 300 Hz as magnitude over the cosine of
    # the phase, which undoes the first pole (4 to 13 kHz at tt). Below about 100 Hz
    # int1's OTA reads up to 1.5 times higher in this testbench, so lower frequencies
    # are not used.
    variable fit_low 1e3
    variable fit_high 10e3
    variable gbw_hz 1e6
    variable gain_hz 300.0
    variable fit_spread 0.02

    # The first carrier period of the driver testbench is left out, as in the dead-time
    # figures.
    variable driver_start 2.5e-6
    variable driver_delay_max 100e-9
}

# value of a SPICE number with its scale suffix
proc params::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> mantissa suffix]} {
        error "'$word' is not a number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$suffix ne ""} {
        error "'$word' has an unknown scale"
    }
    return [expr {double($mantissa)}]
}

# header of a deck run: every line before its .include of cells.spice
proc params::run_header {path} {
    if {![file readable $path]} {
        error "cannot read the run's deck $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set header {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+['"]?cells\.spice['"]?\s*$} $line]} {
            return [join $header \n]\n
        }
        lappend header $line
    }
    error "$path has no line '.include cells.spice', so its header is not known"
}

# last value of each .param name in a deck text
proc params::deck_params {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|'[^']*'|\S+)} $rest] {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# duty and ripple amplitude of a ripple run, from its deck unless the run sets them
proc params::ripple_settings {text overrides} {
    set settings [deck_params $text]
    set result {}
    foreach name {duty ripple} {
        set key SIGNOFF_[string toupper $name]
        if {[dict exists $overrides $key]} {
            set value [dict get $overrides $key]
        } elseif {[dict exists $settings $name]} {
            set value [dict get $settings $name]
        } else {
            error "the run sets no $name"
        }
        dict set result $name [number $value]
    }
    return $result
}

# corner settings that a header sets
proc params::corner_settings {text} {
    set settings [deck_params $text]
    set temp {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> value]} {
            set temp $value
        }
    }
    if {$temp eq ""} {
        error "the header sets no .temp"
    }
    set result [dict create temp [number $temp]]
    foreach name {vdd vio} {
        if {![dict exists $settings $name]} {
            error "the header sets no .param $name"
        }
        dict set result $name [number [dict get $settings $name]]
    }
    return $result
}

# subcircuit names that a netlist text defines
proc params::subcircuits {text} {
    set found {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend found [string tolower $name]
    }
    return $found
}

# read a file or fail
proc params::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# deck from a header, a netlist and a testbench
#
# A testbench's own .include of a cell that the netlist holds is left out, because
# ngspice keeps a subcircuit's first definition. Other includes are made absolute
# against the project, so the deck runs in any folder.
proc params::deck {header netlist testbench} {
    variable root
    set held [subcircuits [slurp $netlist]]
    set lines [split [string trimright [slurp $testbench]] \n]
    set body [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $root $path]
            }
            set defined [subcircuits [slurp $path]]
            if {[llength $defined] == 0} {
                lappend body ".include \"$path\""
                continue
            }
            set fresh {}
            foreach name $defined {
                if {$name ni $held} {
                    lappend fresh $name
                }
            }
            if {[llength $fresh] == [llength $defined]} {
                lappend body ".include \"$path\""
            } elseif {[llength $fresh] == 0} {
                lappend body "* [file tail $path] is held by the netlist"
            } else {
                error "[file tail $testbench] includes $path, which defines both cells of the netlist and others ([join $fresh {, }])"
            }
            continue
        }
        lappend body $line
    }
    return [join $body \n]\n
}

# problems in an ngspice log
proc params::log_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command|is not a valid .* line|^undefined parameter|unable to open|too (few|many) parameters|redefinition of|failed!|^\s*\w+\s*=\s*failed\s*$|singular matrix} $line]} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

# figures 'name = number' of a log, each name of the list required
proc params::figures {text wanted} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $wanted {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "the log prints no $name"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the log prints $name = $value, not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# run one testbench and return its log
proc params::simulate {header netlist testbench folder} {
    global env
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        error "SPICE_USERINIT_DIR is not set, so ngspice would not load the kit's models: run under signoff, or set it to a folder with signoff's .spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set name [file rootname [file tail $testbench]]
    set deck_path [file join $folder $name.sp]
    set log_path [file join $folder $name.log]
    set channel [open $deck_path w]
    puts -nonewline $channel [deck $header $netlist $testbench]
    close $channel
    puts "params: running $name"
    set start [clock milliseconds]
    set code [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $deck_path $log_path} message]
    set text [slurp $log_path]
    if {$code} {
        error "ngspice failed on $name ($message), see $log_path"
    }
    set problems [log_problems $text]
    if {[llength $problems]} {
        error "ngspice reported on $name: [lindex $problems 0], see $log_path"
    }
    puts [format "params: %s done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $text
}

# mean of a list
proc params::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# rows of a table whose frequency lies in a band
proc params::band {table low high} {
    set rows {}
    set index 0
    foreach frequency [column $table frequency_hz] {
        if {$frequency >= $low * 0.999 && $frequency <= $high * 1.001} {
            lappend rows $index
        }
        incr index
    }
    if {[llength $rows] < 2} {
        error "fewer than two frequencies between $low and $high Hz"
    }
    return $rows
}

# column of a table, with or without ngspice's plot prefix
proc params::column {table name} {
    foreach key [dict keys $table] {
        if {$key eq $name || [regexp "^\\w+\\.[string tolower $name]\$" $key]} {
            return [dict get $table $key]
        }
    }
    error "the table has no column $name"
}

# one value per band row, checked for spread
proc params::steady {label values} {
    variable fit_spread
    set average [mean $values]
    if {$average == 0} {
        error "$label is zero"
    }
    foreach value $values {
        if {abs($value / $average - 1) > $fit_spread} {
            error [format "%s varies from %.4g to %.4g in the fit band" $label [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
        }
    }
    return $average
}

# resistance of a branch from its impedance in the band
proc params::resistance {table prefix} {
    variable fit_low
    variable fit_high
    set real [column $table ${prefix}_re]
    set values {}
    foreach row [band $table $fit_low $fit_high] {
        lappend values [lindex $real $row]
    }
    return [steady "$prefix resistance" $values]
}

# capacitance of a series branch from its reactance in the band
proc params::capacitance {table prefix} {
    variable fit_low
    variable fit_high
    variable pi
    set frequencies [column $table frequency_hz]
    set imaginary [column $table ${prefix}_im]
    set values {}
    foreach row [band $table $fit_low $fit_high] {
        set reactance [lindex $imaginary $row]
        if {$reactance >= 0} {
            error "$prefix is not capacitive at [lindex $frequencies $row] Hz"
        }
        lappend values [expr {-1.0 / (2 * $pi * [lindex $frequencies $row] * $reactance)}]
    }
    return [steady "$prefix capacitance" $values]
}

# frequency where a series RC branch's phase crosses -45 degrees
proc params::zero {table prefix} {
    set frequencies [column $table frequency_hz]
    set real [column $table ${prefix}_re]
    set imaginary [column $table ${prefix}_im]
    set previous {}
    foreach frequency $frequencies re $real im $imaginary {
        if {$re <= 0} {
            error "$prefix has no positive resistance at $frequency Hz"
        }
        # distance from the corner as the log of reactance over resistance
        set distance [expr {log(-$im / $re)}]
        if {$previous ne "" && [lindex $previous 1] > 0 && $distance <= 0} {
            lassign $previous last_frequency last_distance
            set fraction [expr {$last_distance / ($last_distance - $distance)}]
            return [expr {exp(log($last_frequency) + $fraction * (log($frequency) - log($last_frequency)))}]
        }
        set previous [list $frequency $distance]
    }
    error "$prefix has no zero in the swept range"
}

# magnitude of a complex column pair at a frequency, interpolated in log-log
proc params::magnitude_at {table prefix at} {
    set frequencies [column $table frequency_hz]
    set real [column $table ${prefix}_re]
    set imaginary [column $table ${prefix}_im]
    set previous {}
    foreach frequency $frequencies re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        if {$frequency >= $at * 0.999999} {
            if {$previous eq "" || $frequency <= $at * 1.000001} {
                if {$frequency > $at * 1.000001} {
                    error "$prefix starts above $at Hz"
                }
                return $magnitude
            }
            lassign $previous last_frequency last_magnitude
            set fraction [expr {log($at / $last_frequency) / log($frequency / $last_frequency)}]
            return [expr {exp(log($last_magnitude) + $fraction * (log($magnitude) - log($last_magnitude)))}]
        }
        set previous [list $frequency $magnitude]
    }
    error "$prefix ends below $at Hz"
}

# complex value of a column pair at the swept frequency nearest to another
proc params::point_at {table prefix at} {
    set best {}
    foreach frequency [column $table frequency_hz] re [column $table ${prefix}_re] im [column $table ${prefix}_im] {
        set distance [expr {abs(log($frequency / $at))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $re $im]
        }
    }
    if {$best eq "" || [lindex $best 0] > 0.06} {
        error "$prefix has no point within 6% of $at Hz"
    }
    return [lrange $best 1 2]
}

# integrator and OTA parameters from the integrator table
proc params::integrators {table} {
    variable pi
    variable gain_hz
    variable gbw_hz
    set result {}

    # OTA gain and bandwidth
    foreach k {1 2 3} {
        lassign [point_at $table ota$k $gain_hz] re im
        if {$re <= 0} {
            error "ota$k has no positive gain at $gain_hz Hz"
        }
        set gain [expr {($re * $re + $im * $im) / $re}]
        set at_gbw [magnitude_at $table ota$k $gbw_hz]
        dict set result ota${k}_gain $gain
        dict set result ota${k}_gbw_hz [expr {$at_gbw * $gbw_hz}]
    }

    # int1's two paths share C1, which each run reads
    set c1 [mean [list [capacitance $table c1s] [capacitance $table c1b]]]
    dict set result int1_in_hz [expr {1.0 / (2 * $pi * [resistance $table in1] * $c1)}]
    dict set result int1_fb_hz [expr {1.0 / (2 * $pi * [resistance $table br1] * $c1)}]

    # int2 and int3 with their zeros
    foreach k {2 3} {
        set capacitor [capacitance $table fb$k]
        dict set result int${k}_hz [expr {1.0 / (2 * $pi * [resistance $table in$k] * $capacitor)}]
        dict set result int${k}_zero_hz [zero $table fb$k]
    }
    return $result
}

# driver delay and dead time from the driver testbench's waveforms
#
# Each power-gate turn-on is paired with the partner gate's turn-off, and that turn-off
# with the last crossing of the driver's input at half its swing before it. The means
# are taken per edge kind (rise or fall, current out of or into the leg) and then over
# the four kinds.
proc params::driver {columns} {
    variable driver_start
    variable driver_delay_max
    set times [deadtime::column $columns time]
    set pvdd [deadtime::column $columns v(pvdd)]
    set kinds [dict create]
    foreach leg {a b} {
        set input [deadtime::column $columns v(in${leg}_d)]
        set middle [expr {([tcl::mathfunc::max {*}$input] + [tcl::mathfunc::min {*}$input]) / 2.0}]
        set input_edges [lsort -real [concat \
            [deadtime::crossings $times $input $middle rise] \
            [deadtime::crossings $times $input $middle fall]]]
        set current [deadtime::column $columns i(l$leg)]
        set edges [deadtime::leg $times [deadtime::column $columns v(gp$leg)] \
            [deadtime::column $columns v(gn$leg)] $pvdd $driver_start]
        foreach direction {rise fall} {
            foreach item [dict get $edges $direction] {
                lassign $item on_time dead
                set off_time [expr {$on_time - $dead}]
                set input_time {}
                foreach edge $input_edges {
                    if {$edge <= $off_time} {
                        set input_time $edge
                    }
                }
                if {$input_time eq ""} {
                    error "leg $leg: gate edge at $off_time s follows no input edge"
                }
                set delay [expr {$off_time - $input_time}]
                if {$delay > $driver_delay_max} {
                    error [format "leg %s: gate edge at %.4g s comes %.3g s after the input" $leg $off_time $delay]
                }
                set flow [expr {[deadtime::sample $times $current $on_time] >= 0 ? "out" : "in"}]
                dict lappend kinds $direction,$flow [list $delay $dead]
            }
        }
    }

    # average per kind, then over the kinds
    set delays {}
    set deads {}
    foreach kind {rise,out rise,in fall,out fall,in} {
        if {![dict exists $kinds $kind]} {
            error "no $kind edge in the driver record"
        }
        set kind_delays {}
        set kind_deads {}
        foreach pair [dict get $kinds $kind] {
            lappend kind_delays [lindex $pair 0]
            lappend kind_deads [lindex $pair 1]
        }
        lappend delays [mean $kind_delays]
        lappend deads [mean $kind_deads]
    }
    return [dict create driver_delay_s [mean $delays] dead_time_s [mean $deads]]
}

# write the parameter file
proc params::write {path values} {
    variable names
    set channel [open $path w]
    puts $channel "# CELDA block parameters at corner [dict get $values corner], from params::extract"
    foreach name $names {
        if {![dict exists $values $name]} {
            close $channel
            file delete $path
            error "parameter $name was not extracted"
        }
        set value [dict get $values $name]
        if {$name eq "corner"} {
            puts $channel "$name $value"
        } else {
            puts $channel [format "%s %.6g" $name $value]
        }
    }
    close $channel
    return $path
}

# load a parameter file back
proc params::load {path} {
    set values {}
    foreach line [split [slurp $path] \n] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "garbled line '$line' in $path"
        }
        dict set values {*}$line
    }
    return $values
}

# run every block testbench at the header's corner and write folder/params.txt
proc params::extract {header netlist folder} {
    global env
    variable root
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set folder [file normalize $folder]
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set, so the corner has no name"
    }
    set values [dict create corner $env(SIGNOFF_CORNER)]
    set values [dict merge $values [corner_settings [slurp $header]]]
    puts "params: corner [dict get $values corner], vdd [dict get $values vdd] V, [dict get $values temp] C"
    set benches [file join $root benches]

    # integrators and OTAs
    simulate $header $netlist [file join $benches param_integrators.sp] $folder
    set values [dict merge $values [integrators [measure::read_table [file join $folder param_integrators.txt]]]]

    # comparator
    set log [simulate $header $netlist [file join $benches param_comparator.sp] $folder]
    set comparator [figures $log {delay_ns hysteresis_mv}]
    dict set values comparator_delay_s [expr {[dict get $comparator delay_ns] * 1e-9}]
    dict set values comparator_hysteresis_v [expr {[dict get $comparator hysteresis_mv] * 1e-3}]

    # gate drivers
    simulate $header $netlist [file join $benches param_driver.sp] $folder
    set values [dict merge $values [driver [measure::read_table [file join $folder param_driver.txt]]]]

    # bridge leg
    set log [simulate $header $netlist [file join $benches param_bridge.sp] $folder]
    set values [dict merge $values [figures $log {ron_p_ohm ron_n_ohm}]]

    return [write [file join $folder params.txt] $values]
}
