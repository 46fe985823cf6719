# Row placement and channel wiring

# Devices sit in rows that are centred on x = 0. Every terminal gets a Metal2 stub
# straight up or down into the channel next to its row, where each net owns a
# Metal3 track. A net with tracks in more than one channel gets a Metal4 riser.
namespace eval rows {
    variable pitch 0.6
    variable rows {}
    variable defs
    variable count 0
    variable scratch rows_scratch
    variable top ""
    variable obstacles {}
    variable tracks
    variable risers
    variable vias
    variable lanes {}
}

proc rows::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rows::um {value} {
    return "[format %.3f [snap $value]]um"
}

proc rows::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc rows::square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# open the scratch and top cells
proc rows::start {name} {
    variable scratch
    variable top $name
    cellname create $scratch
    cellname create $name
    load $scratch
}

# queue one row, bottom to top, centred on the items from first to last
proc rows::row {gap items {first 0} {last end}} {
    variable rows
    lappend rows [list $gap $items $first $last]
}

# find a label of a generated cell, or return nothing
proc rows::where {name} {
    box 0 0 0 0
    findlabel $name
    set found [box values]
    if {$found eq "0 0 0 0"} {
        return {}
    }
    return [lrange $found 0 1]
}

# generate a kit device once for each set of parameters
proc rows::generate {kind parameters} {
    variable defs
    variable count
    variable scratch
    set key "$kind $parameters"
    if {[info exists defs($key)]} {
        return $defs($key)
    }
    load $scratch
    box 0 0 0 0
    set instance g[incr count]
    magic::gencell sg13g2::$kind $instance {*}$parameters
    set def [instance list celldef $instance]
    if {$def eq ""} {
        error "the generator made no $kind for $parameters"
    }
    load $def
    select top cell
    set bbox [box values]
    set labels {}
    foreach name {D S G B D0 G0 R1 R2 C1 C2} {
        set place [where $name]
        if {$place ne ""} {
            dict set labels $name $place
        }
    }

    # mark the resistor for its implant block
    # Magic writes rppd without EXTBlock (111/0), so each rppd cell carries it as a
    # mask hint equal to its pSD, which is the GatPoly grown by 0.18 um.
    if {$kind eq "rppd"} {
        set hint {}
        foreach value $bbox sign {-1 -1 1 1} {
            lappend hint [expr {round(($value + $sign * 0.18) * 200)}]
        }
        units internal
        property MASKHINTS_EXTBLOCK [join $hint]
        units microns
    }
    load $scratch
    set defs($key) [list $def $bbox $labels]
    return $defs($key)
}

# describe a transistor: its cell and its terminals
proc rows::mos {type finger length strips gates body} {
    set fingers [llength $gates]
    if {[llength $strips] != $fingers + 1} {
        error "$fingers gates need [expr {$fingers + 1}] strips, not [llength $strips]"
    }
    # contact the gates at both ends and leave their Via1 out
    # The generator's ring comes too close to the gates when one end has no contact,
    # and Via1 pads at the lower gate contacts would block the source and drain stubs.
    lassign [generate sg13_hv_$type [list w $finger l $length nf $fingers guard 1 topc 1 botc 1 viagate 0]] def bbox labels
    set first [expr {$fingers == 1 ? "D" : "D0"}]
    set gate [expr {$fingers == 1 ? "G" : "G0"}]
    foreach name [list $first $gate B] {
        if {![dict exists $labels $name]} {
            error "the $type cell $def has no label $name"
        }
    }
    lassign [dict get $labels $first] x0 ymid
    lassign [dict get $labels $gate] xg ygate
    lassign [dict get $labels B] xb ybody
    set step [expr {2.0 * ($xg - $x0)}]
    set terminals {}
    foreach net $strips {
        lappend terminals [list $net $x0 $ymid down 0.2]
        set x0 [expr {$x0 + $step}]
    }
    set extras {}
    set pad [expr {max(0.43, $length - 0.12) / 2.0}]
    foreach net $gates {
        lappend terminals [list $net $xg $ygate up 0.2]
        set ylow [expr {2 * $ymid - $ygate}]
        lappend extras [list metal1 $xg [expr {$ygate - 0.105}] $pad [expr {$ygate + 0.105}]] [list via1 $xg $ygate 0.1]
        lappend extras [list metal1 $xg [expr {$ylow - 0.105}] $pad [expr {$ylow + 0.105}]]
        set xg [expr {$xg + $step}]
    }

    # tap the guard ring below the first gate
    set xtap [lindex [dict get $labels $gate] 0]
    set ytap [expr {$ybody - 0.45}]
    lappend terminals [list $body $xtap $ytap down 0.2]
    lappend extras [list metal1 $xtap $ybody 0.15 [expr {$ybody - 0.6}]] [list via1 $xtap $ytap 0.1]
    lset bbox 1 [expr {min([lindex $bbox 1], $ybody - 0.8)}]
    return [list $def $bbox $terminals $extras]
}

# describe a poly resistor segment
proc rows::res {width length upper lower} {
    lassign [generate rppd [list w $width l $length bar 0 guard 0]] def bbox labels
    set terminals {}
    lappend terminals [list $upper {*}[dict get $labels R1] up 0.3]
    lappend terminals [list $lower {*}[dict get $labels R2] down 0.3]
    return [list $def $bbox $terminals {}]
}

# describe a MIM unit with its two via stacks
# The top plate leaves through a TopMetal1 tab to a TopVia1 on a Metal5 island above the
# bottom plate, and the bottom plate leaves through a Metal5 tab below it.
proc rows::cap {side upper lower} {
    lassign [generate cap_cmim [list w $side l $side]] def bbox labels
    set half [expr {$side / 2.0}]
    set plate [expr {$half + 0.6}]
    set island [expr {$plate + 0.3 + 0.41}]
    set foot [expr {-$plate - 0.3}]
    set extras {}
    lappend extras [list metal6 0 [expr {$half - 0.5}] 0.82 [expr {$island + 0.63}]]
    lappend extras [list metal5 0 $island 0.41]
    lappend extras [list via5 0 $island 0.31]
    lappend extras [list metal5 0 [expr {$foot - 0.15}] 0.3 [expr {-$plate + 0.3}]]
    foreach y [list $island $foot] {
        lappend extras [list metal4 0 $y 0.2] [list metal3 0 $y 0.2] [list metal2 0 $y 0.2]
        lappend extras [list via4 0 $y 0.1] [list via3 0 $y 0.1] [list via2 0 $y 0.1]
    }
    lassign $bbox x1 y1 x2 y2
    set bbox [list $x1 [expr {$foot - 0.4}] $x2 [expr {$island + 0.7}]]
    set terminals [list [list $upper 0 $island up 0.3] [list $lower 0 $foot down 0.3]]
    return [list $def $bbox $terminals $extras [list 0]]
}

# give a net its riser at a fixed x instead of the free place nearest its centre
proc rows::lane {net x} {
    variable lanes
    dict set lanes $net [snap $x]
}

# place every row, give each net its tracks and risers, and draw it all
proc rows::finish {} {
    variable rows
    variable pitch
    variable top
    variable obstacles
    variable tracks
    variable risers
    variable vias
    variable lanes

    # lay out each row about x = 0
    set placed {}
    set stubs {}
    set index 0
    foreach row $rows {
        lassign $row gap items first last
        if {$last eq "end"} {
            set last [expr {[llength $items] - 1}]
        }
        set x 0.0
        set height 0
        set position 0
        foreach item $items {
            lassign [lindex $item 1] x1 y1 x2 y2
            if {$position == $first} {
                set left $x
            }
            set x [expr {$x + $x2 - $x1}]
            if {$position == $last} {
                set right $x
            }
            set x [expr {$x + $gap}]
            set height [expr {max($height, $y2 - $y1)}]
            incr position
        }
        set x [expr {-($left + $right) / 2.0}]
        set start $x
        set members {}
        foreach item $items {
            lassign $item def bbox terminals extras stacks
            lassign $bbox x1 y1 x2 y2
            set origin [expr {$x - $x1}]
            lappend members [list $def $origin [expr {-$y1}] $terminals $extras]
            foreach terminal $terminals {
                lassign $terminal net tx ty direction width
                set part [expr {$direction eq "up" ? 2 * $index + 2 : 2 * $index + 1}]
                lappend stubs [list $net [snap [expr {$origin + $tx}]] [expr {$ty - $y1}] $index $part $direction $width]
            }
            foreach stack $stacks {
                lappend obstacles [list [expr {$origin + $stack}] [expr {2 * $index + 1}] [expr {2 * $index + 2}]]
            }
            set x [expr {$x + $x2 - $x1 + $gap}]
        }
        lappend placed [list $members $height]
        puts "rows: row $index from [format %.1f $start] to [format %.1f [expr {$x - $gap}]] um, [format %.1f $height] um high"
        incr index
    }
    set parts [expr {2 * $index + 2}]

    # collect each net's stubs by channel part
    array unset spans
    foreach stub $stubs {
        lassign $stub net x y row part
        lappend spans($net,$part) $x
        dict lappend partsof $net $part
    }

    # give a riser to each net that reaches more than one part
    array unset risers
    foreach net [lsort [dict keys $partsof]] {
        set used [lsort -integer -unique [dict get $partsof $net]]
        if {[llength $used] < 2} {
            continue
        }
        set xs {}
        foreach part $used {
            lappend xs {*}$spans($net,$part)
        }
        set centre [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        set low [lindex $used 0]
        set high [lindex $used end]
        if {[dict exists $lanes $net]} {
            set x [dict get $lanes $net]
            foreach other $obstacles {
                lassign $other ox olow ohigh
                if {abs($ox - $x) < $pitch - 1e-6 && $olow <= $high && $low <= $ohigh} {
                    error "the lane of $net at $x um is taken"
                }
            }
            set risers($net) [list $x $low $high]
            lappend obstacles [list $x $low $high]
            continue
        }
        for {set step 0} {1} {incr step} {
            set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch}]
            set x [snap [expr {$centre + $offset}]]
            set clear 1
            foreach other $obstacles {
                lassign $other ox olow ohigh
                if {abs($ox - $x) < $pitch - 1e-6 && $olow <= $high && $low <= $ohigh} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                break
            }
        }
        set risers($net) [list $x $low $high]
        lappend obstacles [list $x $low $high]
    }

    # pack the tracks of each part
    array unset tracks
    set depth [lrepeat $parts 0]
    for {set part 0} {$part < $parts} {incr part} {
        set spansofpart {}
        foreach key [array names spans *,$part] {
            set net [lindex [split $key ,] 0]
            set xs $spans($key)
            if {[info exists risers($net)]} {
                lappend xs [lindex $risers($net) 0]
            }
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 1.0)}]
            lappend spansofpart [list $net $left $right]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spansofpart] {
            lassign $span net left right
            set slot -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 0.3 <= $left} {
                    set slot $k
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $right
            } else {
                lset ends $slot $right
            }
            set tracks($net,$part) [list $slot $left $right]
        }
        lset depth $part [llength $ends]
    }

    # stack channels and rows from the bottom
    set y 0.0
    set base {}
    set rowbase {}
    for {set channel 0} {$channel <= $index} {incr channel} {
        set lower [lindex $depth [expr {2 * $channel}]]
        set upper [lindex $depth [expr {2 * $channel + 1}]]
        set y [expr {$y + 0.8}]
        lappend base $y
        set y [expr {$y + $lower * $pitch + 0.4}]
        lappend base $y
        set y [expr {$y + $upper * $pitch + 0.8}]
        if {$channel < $index} {
            lappend rowbase $y
            set y [expr {$y + [lindex $placed $channel 1]}]
        }
    }
    foreach key [array names tracks] {
        lassign [split $key ,] net part
        lassign $tracks($key) slot left right
        set tracks($key) [list [snap [expr {[lindex $base $part] + 0.15 + $slot * $pitch}]] $left $right]
    }

    # place the devices and their own extras
    load $top
    set row 0
    foreach entry $placed {
        foreach member [lindex $entry 0] {
            lassign $member def origin lift terminals extras
            set x [snap $origin]
            set y [snap [expr {[lindex $rowbase $row] + $lift}]]
            box [um $x] [um $y] [um $x] [um $y]
            getcell $def child 0 0 parent [um $x] [um $y]
            foreach extra $extras {
                if {[llength $extra] == 4} {
                    lassign $extra layer ex ey half
                    square $layer [expr {$x + $ex}] [expr {$y + $ey}] $half
                } else {
                    lassign $extra layer ex y1 half y2
                    set ex [snap $ex]
                    rect $layer [expr {$x + $ex - $half}] [expr {$y + $y1}] [expr {$x + $ex + $half}] [expr {$y + $y2}]
                }
            }
        }
        incr row
    }

    # draw the stubs down or up to their tracks
    foreach stub $stubs {
        lassign $stub net x y row part direction width
        set from [expr {[lindex $rowbase $row] + $y}]
        set to [lindex $tracks($net,$part) 0]
        set half [expr {$width / 2.0}]
        if {$direction eq "up"} {
            rect metal2 [expr {$x - $half}] [expr {$from - 0.15}] [expr {$x + $half}] [expr {$to + 0.15}]
        } else {
            rect metal2 [expr {$x - $half}] [expr {$to - 0.15}] [expr {$x + $half}] [expr {$from + 0.15}]
        }
        square via2 $x $to 0.1
        lappend vias($net,$part) $x
    }

    # draw the tracks
    foreach key [array names tracks] {
        lassign $tracks($key) ty left right
        rect metal3 $left [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
    }

    # draw the risers
    foreach net [array names risers] {
        set x [lindex $risers($net) 0]
        set ys {}
        foreach key [array names tracks $net,*] {
            lappend ys [lindex $tracks($key) 0]
            square via3 $x [lindex $tracks($key) 0] 0.1
            lappend vias($key) $x
        }
        rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    return $y
}

# label a net on its lowest track, between two of its vias
# A label that lands on a via moves to the via's layer, so it must sit on bare Metal3.
# Magic's own label command is called as magic::label, because this procedure's name
# hides it inside the namespace.
proc rows::label {net} {
    variable tracks
    variable vias
    set best {}
    foreach key [array names tracks $net,*] {
        if {$best eq "" || [lindex $tracks($key) 0] < [lindex $tracks($best) 0]} {
            set best $key
        }
    }
    if {$best eq ""} {
        error "the net $net has no track"
    }
    lassign $tracks($best) ty left right
    set places [lsort -real -unique [list {*}$vias($best) [expr {$right + 0.25}]]]
    set x ""
    foreach a [lrange $places 0 end-1] b [lrange $places 1 end] {
        if {$b - $a >= 0.6} {
            set x [expr {($a + $b) / 2.0}]
            break
        }
    }
    if {$x eq ""} {
        error "the track of $net has no room for its label"
    }
    box [um $x] [um $ty] [um $x] [um $ty]
    magic::label $net c metal3
}
