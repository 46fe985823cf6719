# First integrator layout

source [file join [file dirname [info script]] rows.tcl]

# alternate two nets over the strips of a transistor
proc alternate {first second fingers} {
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $second : $first}]
    }
    return $strips
}

# build a series chain of equal rppd segments
# Segments alternate their ends, so every inner node stays in one channel.
proc chain {from to count width length prefix} {
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        set near [expr {$k == 0 ? $from : "$prefix$k"}]
        set far [expr {$k == $count - 1 ? $to : "$prefix[expr {$k + 1}]"}]
        if {$k % 2} {
            lappend segments [rows::res $width $length $far $near]
        } else {
            lappend segments [rows::res $width $length $near $far]
        }
    }
    return $segments
}

# build one mux switch of the trim DAC
proc mux {channel gate other} {
    return [rows::mos nmos 10 0.45 [alternate $other $channel 10] [lrepeat 10 $gate] agnd]
}

# interleave two pairs of fingers in common centroid
# Each pair of fingers shares its drain strip, and one dummy finger at each end is tied
# to the source, so LVS drops it.
proc centroid {type finger length pattern drains gates source body} {
    set strips [list $source $source]
    set fingers [list $source]
    foreach side $pattern {
        lappend strips [lindex $drains $side] $source
        lappend fingers [lindex $gates $side] [lindex $gates $side]
    }
    lappend strips $source
    lappend fingers $source
    return [rows::mos $type $finger $length $strips $fingers $body]
}

if {[catch {
    puts "celda_int1: generating devices"
    rows::start celda_int1

    # trim string
    set string {}
    set nodes {agnd}
    for {set k 1} {$k <= 15} {incr k} {
        lappend nodes tap$k
    }
    lappend nodes mid
    for {set k 16} {$k <= 31} {incr k} {
        lappend nodes tap$k
    }
    for {set k 0} {$k < 32} {incr k} {
        set length [expr {$k == 15 || $k == 16 ? 9.88 : 20}]
        set near [lindex $nodes $k]
        set far [lindex $nodes [expr {$k + 1}]]
        if {$k % 2} {
            lappend string [rows::res 27.2 $length $far $near]
        } else {
            lappend string [rows::res 27.2 $length $near $far]
        }
    }

    # fold the string into four rows with a dummy at each row end
    # Every other row runs right to left, so each turn of the string stays at one side.
    set dummy [rows::res 27.2 20 agnd agnd]
    for {set fold 0} {$fold < 4} {incr fold} {
        set units [lrange $string [expr {8 * $fold}] [expr {8 * $fold + 7}]]
        if {$fold % 2} {
            set units [lreverse $units]
        }
        rows::row 1.0 [list $dummy {*}$units $dummy]
    }

    # first mux level
    set level0 {}
    for {set j 0} {$j < 16} {incr j} {
        set even [expr {$j == 0 ? "agnd" : "tap[expr {2 * $j}]"}]
        lappend level0 [mux s0_$j t0b $even] [mux s0_$j t0 tap[expr {2 * $j + 1}]]
    }

    # upper mux levels and the reference path
    set upper {}
    foreach {level count} {1 8 2 4 3 2} {
        set below [expr {$level - 1}]
        for {set j 0} {$j < $count} {incr j} {
            lappend upper [mux s${level}_$j t${level}b s${below}_[expr {2 * $j}]]
            lappend upper [mux s${level}_$j t$level s${below}_[expr {2 * $j + 1}]]
        }
    }
    lappend upper [mux sel t4b s3_0] [mux sel t4 s3_1]
    set previous mid
    foreach next {r0 r1 r2 r3 ref} {
        lappend upper [mux $next vio $previous]
        set previous $next
    }

    # spread the switches over three rows
    set switches [concat $level0 $upper]
    rows::row 1.0 [lrange $switches 0 21]
    rows::row 1.0 [lrange $switches 22 43]
    rows::row 1.0 [lrange $switches 44 end]

    # code inverters, CMFB diodes and the OTA's NMOS
    set nmos {}
    for {set k 0} {$k < 5} {incr k} {
        lappend nmos [rows::mos nmos 1 0.45 [list agnd t${k}b] [list t$k] agnd]
    }
    lappend nmos [rows::mos nmos 4 2 {agnd cmc agnd} {cmc cmc} agnd]
    lappend nmos [rows::mos nmos 5 1 [alternate agnd outp 6] [lrepeat 6 x1n] agnd]
    lappend nmos [centroid nmos 3 2 {0 1 1 0} {x1n x1p} {cmc cmc} agnd agnd]
    lappend nmos [rows::mos nmos 5 1 [alternate agnd outn 6] [lrepeat 6 x1p] agnd]
    lappend nmos [rows::mos nmos 4 2 {agnd dref agnd} {dref dref} agnd]
    rows::row 1.0 $nmos 7 7

    # OTA PMOS with the input pair in the middle
    set pmos {}
    for {set k 0} {$k < 5} {incr k} {
        lappend pmos [rows::mos pmos 2 0.45 [list vio t${k}b] [list t$k] vio]
    }
    lappend pmos [rows::mos pmos 10 2 [alternate avdd tcm 4] [lrepeat 4 ibias] avdd]
    lappend pmos [rows::mos pmos 10 2 {avdd ibias avdd} {ibias ibias} avdd]
    lappend pmos [rows::mos pmos 10 1 {tcm cmc tcm} {vcs vcs} tcm]
    lappend pmos [rows::mos pmos 10 2 [alternate avdd outp 16] [lrepeat 16 ibias] avdd]
    lappend pmos [centroid pmos 7.5 1 {0 1 1 0 1 0 0 1} {x1n x1p} {vgp vgn} tail tail]
    lappend pmos [rows::mos pmos 10 2 [alternate avdd outn 16] [lrepeat 16 ibias] avdd]
    lappend pmos [rows::mos pmos 10 1 {tcm dref tcm} {vio vio} tcm]
    lappend pmos [rows::mos pmos 10 2 [alternate avdd tail 6] [lrepeat 6 ibias] avdd]
    rows::row 2.0 $pmos 9 9

    # resistors, each side the mirror of the other
    # A unit is two segments side by side, so the picks below count units.
    set ina [chain inp vgn 4 4 176.5 in]
    set fba [chain outb vgn 12 4 176.5 fa]
    set inb [chain inn vgp 4 4 176.5 ip]
    set fbb [chain outa vgp 12 4 176.5 fb]
    set dummy [rows::res 4 176.5 agnd agnd]
    set network [list $dummy]
    foreach pick {0 1 i0 2 3 i1 4 5} {
        set unit [string trimleft $pick i]
        set segments [expr {[string match i* $pick] ? $ina : $fba}]
        lappend network {*}[lrange $segments [expr {2 * $unit}] [expr {2 * $unit + 1}]]
    }
    foreach pick {5 4 i1 3 2 i0 1 0} {
        set unit [string trimleft $pick i]
        set segments [expr {[string match i* $pick] ? $inb : $fbb}]
        lappend network {*}[lreverse [lrange $segments [expr {2 * $unit}] [expr {2 * $unit + 1}]]]
    }
    lappend network $dummy
    set tall [chain vio tap31 4 5 86.5 rt]
    set first [expr {[llength $tall] + 41}]
    lappend tall [rows::res 1 30 ccp outp]
    lappend tall {*}[chain outp vcs 8 1 95 sp]
    lappend tall {*}[chain sel vgn 32 1 103.59 ia]
    lappend tall {*}$network
    lappend tall {*}[lreverse [chain ref vgp 32 1 103.59 ib]]
    lappend tall {*}[lreverse [chain outn vcs 8 1 95 sn]]
    lappend tall [rows::res 1 30 ccn outn]
    rows::row 1.0 $tall $first [expr {$first + 33}]

    # integrating capacitors in common centroid, with the Miller and sense capacitors
    # Each side's 18 pF is sixteen 27.37 um units in four rows, because the generator draws
    # no cmim wider than 30 um. Sixteen units match the schematic's area within 0.02%.
    set unit 27.37
    set capa [rows::cap $unit vgn platep]
    set capb [rows::cap $unit vgp platen]
    set outer [list $capa $capb $capb $capa $capa $capb $capb $capa]
    set inner [list $capb $capa $capa $capb $capb $capa $capa $capb]
    rows::row 2.0 [list [rows::cap 20 x1n ccp] {*}$outer [rows::cap 20 x1p ccn]]
    rows::row 2.0 [list [rows::cap 12 outp vcs] {*}$inner [rows::cap 12 outn vcs]]
    rows::row 2.0 $outer
    rows::row 2.0 $inner

    # hold switches in a row of their own above the capacitors, one side the mirror of the other
    # Their drains meet the plates in the channel below. Placed beside the OTA, the two plate
    # nets ran up the resistor row as neighbouring risers and cost int1 about 5 deg of margin.
    set nmos_a [rows::mos nmos 5 0.6 [alternate vgn platep 4] [lrepeat 4 hold] agnd]
    set pmos_a [rows::mos pmos 5 0.5 [alternate vgn platep 2] [lrepeat 2 holdb] avdd]
    set nmos_b [rows::mos nmos 5 0.6 [alternate vgp platen 4] [lrepeat 4 hold] agnd]
    set pmos_b [rows::mos pmos 5 0.5 [alternate vgp platen 2] [lrepeat 2 holdb] avdd]
    rows::row 2.0 [list $nmos_a $pmos_a $pmos_b $nmos_b]

    # run AVDD up to the switch row at the right edge
    # At its free place its riser ran beside vgn's from the PMOS row to the switch row, and
    # 38 fF from AVDD to that one virtual ground cut int1's supply rejection to 79 dB.
    rows::lane avdd 170

    puts "celda_int1: wiring"
    set height [rows::finish]

    # label the ports
    foreach port {inp inn outa outb outp outn platep platen vio avdd agnd ibias t0 t1 t2 t3 t4 hold holdb} {
        rows::label $port
    }

    # label the virtual grounds
    # They stay inner nets, but the label keeps their names in every extraction, so
    # benches can probe xint1.vgp and xint1.vgn.
    foreach net {vgp vgn} {
        rows::label $net
    }

    # write the GDS
    select top cell
    puts "celda_int1: [box values] um"
    file mkdir build/gds
    gds write build/gds/celda_int1.gds
    puts "celda_int1: wrote build/gds/celda_int1.gds"
} problem]} {
    puts "celda_int1: $problem"
    puts $::errorInfo
    exit 1
}
quit -noprompt
