# First integrator extraction

crashbackups stop
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout read_int1.tcl]
if {[catch {
    # read the drawn cell flat, beside the netlist, where the .ext files land
    read_int1 $root extracted
    flatten -dotoplabels celda_int1_flat
    load celda_int1_flat
    select top cell
    expand

    # extract capacitance only, one device per transistor
    # Parallel fingers are merged into one device with M, which every whole-loop run
    # would otherwise evaluate finger by finger. Couplings under 1 fF are left out, which
    # drops two thirds of the capacitors and less than 3% of the capacitance.
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 1
    ext2spice merge aggressive
    ext2spice -o celda_int1_flat.spice

    # name the subcircuit and its ports in the schematic's order
    set ports {inp inn outa outb outp outn platep platen vio avdd agnd ibias t0 t1 t2 t3 t4 hold holdb}
    set handle [open celda_int1_flat.spice]
    set text [read $handle]
    close $handle
    foreach port $ports {
        if {![regexp "\\s$port\\s" $text]} {
            error "port $port is not in the extraction"
        }
    }
    if {[regsub {\.subckt celda_int1_flat[^\n]*} $text ".subckt celda_int1 $ports" text] != 1} {
        error "no subcircuit line in the extraction"
    }
    regsub {\.ends[^\n]*} $text ".ends celda_int1" text

    # put the elements in a fixed order
    # Magic lists devices and couplings in an order, and with terminal orientations, that
    # change from run to run. ngspice numbers the nodes by their first appearance, and the
    # whole-loop runs are sensitive to that order, so every run must see the same netlist.
    set head {}
    set body {}
    set tail {}
    foreach line [split $text \n] {
        if {[regexp {^[CX]\d+ } $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[string index $line 0] eq "C"} {
                lassign $fields plus minus value
                if {[string compare $plus $minus] > 0} {
                    lassign [list $minus $plus] plus minus
                }
                lappend body [list C "$plus $minus $value"]
            } else {
                set model [lsearch -regexp $fields {^(sg13_hv_[np]mos|rppd|cap_cmim)$}]
                if {$model < 0} {
                    error "unknown device in '$line'"
                }
                set nodes [lrange $fields 0 [expr {$model - 1}]]
                set rest [lrange $fields $model end]
                if {[string match sg13_hv_* [lindex $rest 0]] && [string compare [lindex $nodes 0] [lindex $nodes 2]] > 0} {
                    # swap drain and source with their areas and perimeters
                    set nodes [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
                    set rest [string map {ad= as= as= ad= pd= ps= ps= pd=} $rest]
                } elseif {[lindex $rest 0] eq "rppd" && [string compare [lindex $nodes 0] [lindex $nodes 1]] > 0} {
                    set nodes [lreplace $nodes 0 1 [lindex $nodes 1] [lindex $nodes 0]]
                }
                lappend body [list X "$nodes $rest"]
            }
        } elseif {[llength $body] == 0} {
            lappend head $line
        } else {
            lappend tail $line
        }
    }
    set index 0
    set lines $head
    foreach element [lsort -index 1 [lsort -index 0 $body]] {
        lassign $element kind fields
        lappend lines "$kind$index $fields"
        incr index
    }
    set handle [open celda_int1.spice w]
    puts $handle [join [concat $lines $tail] \n]
    close $handle
    puts "celda_int1: wrote build/extracted/celda_int1.spice"
} problem]} {
    puts "celda_int1: $problem"
    exit 1
}
quit -noprompt
