# First integrator extraction

crashbackups stop
set root [file normalize [file join [file dirname [info script]] ..]]
if {[catch {
    # work beside the netlist, where the .ext files land
    file mkdir $root/build/extracted
    cd $root/build/extracted

    # read the drawn cell flat
    drc off
    gds read $root/build/gds/celda_int1.gds
    load celda_int1
    select top cell
    expand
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
    set ports {inp inn outa outb outp outn platep platen vio avdd agnd ibias t0 t1 t2 t3 t4}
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
    set handle [open celda_int1.spice w]
    puts -nonewline $handle $text
    close $handle
    puts "celda_int1: wrote build/extracted/celda_int1.spice"
} problem]} {
    puts "celda_int1: $problem"
    exit 1
}
quit -noprompt
