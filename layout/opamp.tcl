# DEVICE SIZES
# W and L in um as in spice/opamp.spice, then fingers a part and parts drawn
set sizes {
    xmt1    pfet_01v8_lvt      32    8     1  1
    xmt2    pfet_01v8_lvt      32    8     1  1
    xmt3    pfet_01v8_lvt      32    8     1  1
    xmt4    pfet_01v8_lvt      32    8     1  1
    xmt5    pfet_01v8_lvt      32    8     1  1
    xm1a    pfet_01v8_lvt      80    1     8  1
    xm1b    pfet_01v8_lvt      80    1     8  1
    xm1c    pfet_01v8_lvt      80    1     8  1
    xm1d    pfet_01v8_lvt      80    1     8  1
    xm2a    pfet_01v8_lvt      80    1     8  1
    xm2b    pfet_01v8_lvt      80    1     8  1
    xm2c    pfet_01v8_lvt      80    1     8  1
    xm2d    pfet_01v8_lvt      80    1     8  1
    xms1a   nfet_01v8_lvt      48    16    1  1
    xms1b   nfet_01v8_lvt      48    16    1  1
    xms1c   nfet_01v8_lvt      48    16    1  1
    xrs1a   res_high_po_0p35   0.35  50    1  1
    xrs1b   res_high_po_0p35   0.35  50    1  1
    xrs1c   res_high_po_0p35   0.35  50    1  1
    xms2a   nfet_01v8_lvt      48    16    1  1
    xms2b   nfet_01v8_lvt      48    16    1  1
    xms2c   nfet_01v8_lvt      48    16    1  1
    xrs2a   res_high_po_0p35   0.35  50    1  1
    xrs2b   res_high_po_0p35   0.35  50    1  1
    xrs2c   res_high_po_0p35   0.35  50    1  1
    xmc1    nfet_01v8_lvt      2     2     1  1
    xmc2    nfet_01v8_lvt      2     2     1  1
    xmm1    pfet_01v8_lvt      32    4     1  2
    xmp1    pfet_01v8_lvt      32    2     4  1
    xmm2    pfet_01v8_lvt      32    4     1  2
    xmp2    pfet_01v8_lvt      32    2     4  1
    xmabp   pfet_01v8_lvt      24    3     2  1
    xmabn   nfet_01v8_lvt      24    3     2  1
    xmabpl  pfet_01v8_lvt      24    3     2  1
    xmabnl  nfet_01v8_lvt      24    3     2  1
    xmpo    pfet_01v8_lvt      64    2     8  1
    xmno    nfet_01v8_lvt      32    1     4  1
    xrza    res_high_po_0p35   0.35  4     1  1
    xcca    cap_mim_m3_1       80    80    1  1
    xrzb    res_high_po_0p35   0.35  4     1  1
    xccb    cap_mim_m3_1       80    80    1  1
}

set dummy_fingers 2   ;# each end of an input-pair row, not in the schematic

foreach {name model w l fingers parts} $sizes {
    set size($name) [dict create model $model w $w l $l nf $fingers parts $parts]
}

proc size {name key} {
    global size
    return [dict get $size($name) $key]
}

# GEOMETRY HELPERS
set bus_width   0.32
set tap_pitch   1.8   ;# m3 verticals: P side on even, N side on odd half-pitches
set strip_pitch 0.29  ;# finger pitch is l plus this for every length used here

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 lands on vertical m1 strips and horizontal m2 buses, which give its one-direction overlap.
proc via1 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    square metal3 $x $y 0.4
}

proc via3 {x y} {
    square via3 $x $y 0.32
    square metal3 $x $y 0.44
    square metal4 $x $y 0.44
}

proc port_label {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

# DEVICE PLACEMENT
# A unit is one kit generator instance, drawn in a staging area and moved later. Magic refuses
# to drop a cell on an exact copy of itself, so every unit is staged at its own place.
set staged 0

proc stage {} {
    global staged
    incr staged
    set x [expr {2000.0 + 200.0 * $staged}]
    box values [internal $x] 0 [internal $x] 0
    return $x
}

proc make_unit {inst name fingers_override} {
    set model [size $name model]
    set l [size $name l]
    set stage_x [stage]
    if {[string match res* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model $inst l $l guard 1 viagl 100 viagr 100
        set fingers 1
        set finger_w [size $name w]
    } else {
        set fingers [size $name nf]
        set parts [size $name parts]
        set finger_w [expr {[size $name w] / double($parts * $fingers)}]
        if {$fingers_override > 0} {
            set fingers $fingers_override
        }
        magic::gencell sky130::sky130_fd_pr__$model $inst w $finger_w l $l nf $fingers \
            guard 1 viagl 100 viagr 100 viagt 0 viagb 0
    }
    set fixed [cellname list property [instance list celldef $inst] FIXED_BBOX]
    set half_w [expr {([lindex $fixed 2] - [lindex $fixed 0]) / 400.0}]
    set half_h [expr {([lindex $fixed 3] - [lindex $fixed 1]) / 400.0}]
    set origin_x [expr {$stage_x - [lindex $fixed 0] / 200.0}]
    set origin_y [expr {-[lindex $fixed 1] / 200.0}]
    return [dict create inst $inst name $name model $model w $finger_w l $l nf $fingers \
                half_w $half_w half_h $half_h origin_x $origin_x origin_y $origin_y]
}

# Moves a unit so that its own origin, the device centre, lands on x y.
proc move_unit {unit x y} {
    select cell [dict get $unit inst]
    set bounds [box values]
    set dx [internal [expr {$x - [dict get $unit origin_x]}]]
    set dy [internal [expr {$y - [dict get $unit origin_y]}]]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

proc strip_x {unit k} {
    global strip_pitch
    set pitch [expr {[dict get $unit l] + $strip_pitch}]
    return [expr {($k - [dict get $unit nf] / 2.0) * $pitch}]
}

# GROUPS
# A group is one or more rows of units under shared m2 buses. Each strip, ring side and
# resistor end takes a via1 on the bus of its net, gates rise on m1 to gate buses above the
# row, and one m3 vertical a net joins the buses of a group and drops to its channel track.
array set track_y {}
array set track_xs {}

proc bus_of {buses net} {
    set found {}
    foreach bus $buses {
        if {[lindex $bus 0] eq $net} {
            lappend found [lindex $bus 1]
        }
    }
    return $found
}

proc group {x_left y_edge side rows taps} {
    global tap_pitch bus_width track_y track_xs

    # draw every unit first to learn its size
    set built {}
    foreach row $rows {
        set units {}
        foreach spec [dict get $row units] {
            lassign $spec inst name nets gate bulk
            set override [expr {[string match dummy* $inst] ? $::dummy_fingers : 0}]
            set unit [make_unit $inst $name $override]
            dict set unit nets $nets
            dict set unit gate $gate
            dict set unit bulk $bulk
            lappend units $unit
        }
        lappend built $units
    }

    # row heights, top row first
    set heights {}
    foreach row $rows units $built {
        set half 0
        foreach unit $units {
            set half [expr {max($half, [dict get $unit half_h])}]
        }
        set gates [llength [dict get $row gates]]
        lappend heights [list $half [expr {$half + 0.8 + 0.6 * ($gates - 1) + 0.6}] [expr {$half + 0.5}]]
    }
    set total 0
    foreach height $heights {
        set total [expr {$total + [lindex $height 1] + [lindex $height 2] + 0.8}]
    }
    set y_top [expr {$side eq "above" ? $y_edge + $total : $y_edge}]

    # place units and draw their wiring
    set right $x_left
    set all_buses {}
    set cursor_y $y_top
    foreach row $rows units $built height $heights {
        lassign $height half above below
        set yc [expr {$cursor_y - $above}]
        set cursor_y [expr {$yc - $below - 0.8}]
        set buses {}
        foreach bus [dict get $row buses] {
            lappend buses [list [lindex $bus 0] [expr {$yc + [lindex $bus 1]}]]
        }
        set gate_buses {}
        set index 0
        foreach net [dict get $row gates] {
            lappend gate_buses [list $net [expr {$yc + $half + 0.8 + 0.6 * $index}]]
            incr index
        }

        set cursor $x_left
        set previous_bulk ""
        set previous {}
        foreach unit $units {
            set bulk [dict get $unit bulk]
            if {$previous_bulk ne "" && $previous_bulk ne $bulk && [string match pfet* [dict get $unit model]]} {
                set cursor [expr {$cursor + 1.6}]
            }
            set hw [dict get $unit half_w]
            set cx [expr {$cursor + $hw}]
            move_unit $unit $cx $yc
            set cursor [expr {$cx + $hw + 0.6}]

            # The generator's well stops 0.07 um short of its neighbour's and reaches 0.265 um past
            # the ring, so the gap is filled to that height.
            if {$previous ne {} && [string match pfet* [dict get $unit model]]
                    && [string match pfet* [dict get $previous model]]
                    && [dict get $previous bulk] eq $bulk} {
                set reach [expr {min([dict get $unit half_h], [dict get $previous half_h]) + 0.265}]
                rect nwell [expr {[dict get $previous cx] + [dict get $previous half_w]}] \
                    [expr {$yc - $reach}] [expr {$cx - $hw}] [expr {$yc + $reach}]
            }
            set previous_bulk $bulk
            set w [dict get $unit w]
            set nets [dict get $unit nets]

            # ring sides to the bulk bus
            set ring_y [lindex [bus_of $buses $bulk] 0]
            foreach sign {-1 1} {
                via1 [expr {$cx + $sign * $hw}] $ring_y
            }

            if {[string match res* [dict get $unit model]]} {
                set l [dict get $unit l]
                foreach net $nets end {1 -1} {
                    set pad_low [expr {$yc + $end * ($l / 2.0 + 1.0) - 0.85}]
                    set pad_high [expr {$yc + $end * ($l / 2.0 + 1.0) + 0.85}]
                    set landed 0
                    foreach y [bus_of $buses $net] {
                        if {$y >= $pad_low && $y <= $pad_high} {
                            via1 $cx $y
                            set landed 1
                            break
                        }
                    }
                    if {!$landed} {
                        # the end joins the strip of its net in the unit to its left, over an m2 dogleg
                        set k [lsearch [dict get $previous nets] $net]
                        set px [expr {[dict get $previous cx] + [strip_x $previous $k]}]
                        set strip_y [expr {$yc + $end * ([dict get $previous w] / 2.0 - 0.3)}]
                        set pad_y [expr {$yc + $end * ($l / 2.0 + 0.4)}]
                        via1 $px $strip_y
                        via1 $cx $pad_y
                        hwire metal2 $strip_y [expr {$px - 0.2}] [expr {$cx + 0.16}] $bus_width
                        vwire metal2 $cx $strip_y [expr {$pad_y + $end * 0.2}] $bus_width
                    }
                }
                dict set unit cx $cx
                set previous $unit
                continue
            }

            # strips to their buses, except those that a resistor reaches on its own
            set k -1
            foreach net $nets {
                incr k
                set y [lindex [bus_of $buses $net] 0]
                if {$y eq ""} {
                    continue
                }
                if {abs($y - $yc) + 0.13 > $w / 2.0} {
                    error "[dict get $unit inst]: bus $net at [expr {$y - $yc}] misses the strips"
                }
                via1 [expr {$cx + [strip_x $unit $k]}] $y
            }

            # gate bar over the poly contacts, then a riser or a tie to strip 0
            set x0 [expr {$cx + [strip_x $unit 0]}]
            set x1 [expr {$cx + [strip_x $unit [dict get $unit nf]]}]
            set bar_low [expr {$yc + $w / 2.0 + 0.16}]
            set bar_high [expr {$yc + $w / 2.0 + 0.44}]
            set gate [dict get $unit gate]
            if {[string match dummy* [dict get $unit inst]]} {
                rect metal1 [expr {$x0 - 0.115}] $bar_low [expr {$x1 - 0.165}] $bar_high
                rect metal1 [expr {$x0 - 0.115}] [expr {$yc + $w / 2.0 - 0.2}] [expr {$x0 + 0.115}] $bar_high
            } else {
                rect metal1 [expr {$x0 + 0.165}] $bar_low [expr {$x1 - 0.165}] $bar_high
                set gate_y [lindex [bus_of $gate_buses $gate] 0]
                vwire metal1 $cx $bar_low [expr {$gate_y + 0.18}] 0.3
                via1 $cx $gate_y
            }
            dict set unit cx $cx
            set previous $unit
        }
        set right [expr {max($right, $cursor)}]
        set all_buses [concat $all_buses $buses $gate_buses]
    }

    # taps on the grid of this side
    set offset [expr {$side eq "above" ? 0.0 : $tap_pitch / 2.0}]
    set x [expr {ceil(($x_left + 0.4 - $offset) / $tap_pitch) * $tap_pitch + $offset}]
    foreach net $taps {
        set ys [bus_of $all_buses $net]
        if {[info exists track_y($net)]} {
            lappend ys $track_y($net)
            lappend track_xs($net) $x
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        vwire metal3 $x [expr {$low - 0.2}] [expr {$high + 0.2}] 0.4
        foreach y $ys {
            via2 $x $y
        }
        set x [expr {$x + $tap_pitch}]
    }
    set right [expr {max($right, $x - $tap_pitch + 0.6)}]

    # buses across the group and its taps
    foreach bus $all_buses {
        hwire metal2 [lindex $bus 1] [expr {$x_left - 0.5}] [expr {$right + 0.1}] $bus_width
    }
    return [dict create left $x_left right $right top $y_top bottom [expr {$cursor_y + 0.8}] \
                buses $all_buses]
}

# Alternating source and drain nets over the strips of one unit.
proc alternate {first second fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

proc fingers {name} {
    return [size $name nf]
}

# MILLER CAPACITORS
# A MIM unit is limited to 30 um a side, so each capacitor is an array of equal units.
proc miller {inst name x_left y_bottom} {
    set w [size $name w]
    set l [size $name l]
    set nx [expr {int(ceil($w / 30.0))}]
    set ny [expr {int(ceil($l / 30.0))}]
    set unit_w [expr {round($w / double($nx) * 100.0) / 100.0}]
    set unit_l [expr {round($l / double($ny) * 100.0) / 100.0}]
    stage
    magic::gencell sky130::sky130_fd_pr__[size $name model] $inst w $unit_w l $unit_l nx $nx ny $ny
    select cell $inst
    move to [internal $x_left] [internal $y_bottom]
    select cell $inst
    set bounds [box values]
    select clear
    set x0 [expr {[lindex $bounds 0] / 200.0}]
    set y0 [expr {[lindex $bounds 1] / 200.0}]
    set x1 [expr {[lindex $bounds 2] / 200.0}]
    set y1 [expr {[lindex $bounds 3] / 200.0}]

    # Column plates are 1.86 um wider than a unit and 1.2 um apart. Each column carries an
    # m4 strap of its top plate 0.73 um left of the plate centre, and one of its bottom plate
    # on its right edge, both running to the array ends.
    set plate [expr {$unit_w + 1.86}]
    set top_x {}
    set bottom_x {}
    for {set j 0} {$j < $nx} {incr j} {
        set edge [expr {$x0 + ($j + 1) * $plate + $j * 1.2}]
        lappend bottom_x [expr {$edge - 0.26}]
        lappend top_x [expr {$edge - $plate / 2.0 - 0.73}]
    }
    foreach x $top_x {
        vwire metal4 $x [expr {$y1 - 0.2}] [expr {$y1 + 1.6}] 0.52
    }
    foreach x $bottom_x {
        vwire metal4 $x [expr {$y0 - 1.6}] [expr {$y0 + 0.2}] 0.52
    }
    return [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 top_x $top_x bottom_x $bottom_x]
}

# Joins the top plates above the array and the bottom plates below it, and drops both on
# m4 beside the array to their channel tracks.
proc miller_drop {cap top_net bottom_net top_drop bottom_drop} {
    global track_y track_xs
    set y1 [dict get $cap y1]
    set y0 [dict get $cap y0]
    set top_xs [concat [dict get $cap top_x] $top_drop]
    set bottom_xs [concat [dict get $cap bottom_x] $bottom_drop]
    hwire metal4 [expr {$y1 + 1.3}] [expr {[tcl::mathfunc::min {*}$top_xs] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$top_xs] + 0.3}] 0.6
    hwire metal4 [expr {$y0 - 1.3}] [expr {[tcl::mathfunc::min {*}$bottom_xs] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$bottom_xs] + 0.3}] 0.6
    foreach net [list $top_net $bottom_net] x [list $top_drop $bottom_drop] \
            y [list [expr {$y1 + 1.6}] [expr {$y0 - 1.0}]] {
        set landing [expr {$track_y($net) + 0.9}]
        vwire metal4 $x $landing $y 0.6
        via3 $x $landing
        vwire metal3 $x [expr {$track_y($net) - 0.2}] [expr {$landing + 0.22}] 0.44
        via2 $x $track_y($net)
        lappend track_xs($net) $x
    }
}

# FLOORPLAN
cellname create opamp
load opamp
snap internal

set channel_nets {tail fa fb s1 s2 ml vdd a b bl out za zb vss}
set channel_bottom 1.0
set index 0
foreach net [lreverse $channel_nets] {
    set track_y($net) [expr {$channel_bottom + 0.6 * $index}]
    set track_xs($net) {}
    incr index
}
set p_edge [expr {$channel_bottom + 0.6 * [llength $channel_nets] + 0.6}]
set n_edge 0.0
set x_start 4.0

# INPUT PAIR
# ABBA over BAAB, so both sides share one centroid, with a dummy at each row end
set pair_buses {{fa 1.0} {fb 0.0} {tail -1.0}}
set na [fingers xm1a]
set nb [fingers xm2a]
proc pair_unit {name gate drain fingers} {
    return [list $name $name [alternate tail $drain $fingers] $gate tail]
}
set dummy_l [list dummy_l1 xm1a [alternate tail tail $dummy_fingers] tail tail]
set dummy_r [list dummy_r1 xm1a [alternate tail tail $dummy_fingers] tail tail]
set row_top [dict create buses $pair_buses gates {inn inp} units [list \
    $dummy_l [pair_unit xm1a inn fa $na] [pair_unit xm2a inp fb $nb] \
    [pair_unit xm2b inp fb $nb] [pair_unit xm1b inn fa $na] $dummy_r]]
set dummy_l [list dummy_l2 xm1a [alternate tail tail $dummy_fingers] tail tail]
set dummy_r [list dummy_r2 xm1a [alternate tail tail $dummy_fingers] tail tail]
set row_bottom [dict create buses $pair_buses gates {inn inp} units [list \
    $dummy_l [pair_unit xm2c inp fb $nb] [pair_unit xm1c inn fa $na] \
    [pair_unit xm1d inn fa $na] [pair_unit xm2d inp fb $nb] $dummy_r]]
set pair [group $x_start $p_edge above [list $row_top $row_bottom] {inn inp fa fb tail}]

# TAIL AND PMOS MIRROR
# the mirror halves interdigitate as ABBA
set units {}
foreach name {xmt1 xmt2 xmt3 xmt4 xmt5} {
    lappend units [list $name $name [alternate vdd tail [fingers $name]] vbp vdd]
}
foreach {inst name drain} {xmm1_1 xmm1 s1 xmm2_1 xmm2 s2 xmm2_2 xmm2 s2 xmm1_2 xmm1 s1} {
    lappend units [list $inst $name [alternate vdd $drain [fingers $name]] ml vdd]
}
set row [dict create buses {{vdd -1.5} {tail -0.5} {s1 0.5} {s2 1.5}} gates {vbp ml} units $units]
set mirror [group [expr {[dict get $pair right] + 3.0}] $p_edge above [list $row] {ml vdd tail s1 s2}]

# PMOS CASCODES, CLASS-AB PMOS AND OUTPUT PMOS
set row [dict create \
    buses {{out -1.75} {s2 -1.25} {a -0.75} {b -0.25} {ml 0.25} {bl 0.75} {s1 1.25} {vdd 1.75}} \
    gates {vcp a vabp} units [list \
        [list xmp1 xmp1 [alternate s1 ml [fingers xmp1]] vcp vdd] \
        [list xmp2 xmp2 [alternate s2 a [fingers xmp2]] vcp vdd] \
        [list xmpo xmpo [alternate vdd out [fingers xmpo]] a vdd] \
        [list xmabp xmabp [alternate b a [fingers xmabp]] vabp a] \
        [list xmabpl xmabpl [alternate bl ml [fingers xmabpl]] vabp ml]]]
set output_p [group [expr {[dict get $mirror right] + 3.0}] $p_edge above [list $row] \
    {ml a s1 s2 b bl out vdd}]

# SINKS AND DEGENERATION
# sink units alternate sides, each followed by its own resistor
set sink_l [size xrs1a l]
set units {}
foreach {sink resistor drain source} {
    xms1a xrs1a fa sa1  xms2a xrs2a fb sa2  xms1b xrs1b fa sb1
    xms2b xrs2b fb sb2  xms1c xrs1c fa sc1  xms2c xrs2c fb sc2
} {
    lappend units [list $sink $sink [alternate $drain $source [fingers $sink]] vbn vss]
    lappend units [list $resistor $resistor [list $source vss] {} vss]
}
set row [dict create units $units gates {vbn} \
    buses [list {fa 1.0} {fb 0.0} {vss -1.0} [list vss [expr {-$sink_l / 2.0 - 0.5}]]]]
set sinks [group $x_start $n_edge below [list $row] {fa fb vss}]

# NMOS CASCODES
set row [dict create buses {{fa -0.75} {bl -0.25} {fb 0.25} {b 0.75} {vss -1.35}} gates {vcn} \
    units [list \
        [list xmc1 xmc1 [alternate fa bl [fingers xmc1]] vcn vss] \
        [list xmc2 xmc2 [alternate fb b [fingers xmc2]] vcn vss]]]
set cascodes [group [expr {[dict get $sinks right] + 3.0}] $n_edge below [list $row] {fa fb bl b vss}]

# CLASS-AB NMOS, OUTPUT NMOS AND NULLING RESISTORS
set zero_l [size xrza l]
set row [dict create gates {vabn b} \
    buses [list {vss -1.25} {out -0.75} {a -0.25} {b 0.25} {ml 0.75} {bl 1.25} \
        [list za [expr {$zero_l / 2.0 + 0.6}]] [list zb [expr {$zero_l / 2.0 + 1.4}]] \
        [list out [expr {-$zero_l / 2.0 - 1.0}]]] \
    units [list \
        [list xmabn xmabn [alternate b a [fingers xmabn]] vabn vss] \
        [list xmabnl xmabnl [alternate bl ml [fingers xmabnl]] vabn vss] \
        [list xmno xmno [alternate vss out [fingers xmno]] b vss] \
        [list xrza xrza {za out} {} vss] \
        [list xrzb xrzb {zb out} {} vss]]]
set output_n [group [expr {[dict get $cascodes right] + 3.0}] $n_edge below [list $row] \
    {a b ml bl out vss za zb}]

# MILLER CAPACITORS ON TOP
set p_top [tcl::mathfunc::max [dict get $pair top] [dict get $mirror top] [dict get $output_p top]]
set cap_a [miller xcca xcca 3.0 [expr {$p_top + 3.0}]]
set cap_b [miller xccb xccb [expr {[dict get $cap_a x1] + 3.0}] [expr {$p_top + 3.0}]]
set right_edge [tcl::mathfunc::max [dict get $cap_b x1] [dict get $output_p right] [dict get $output_n right]]
miller_drop $cap_a a za 0.6 1.8
miller_drop $cap_b b zb [expr {$right_edge + 2.4}] [expr {$right_edge + 1.2}]

# CHANNEL
foreach net $channel_nets {
    set xs $track_xs($net)
    hwire metal2 $track_y($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] $bus_width
}

# PORTS
foreach net {vdd vss out} {
    port_label $net metal2 [expr {[tcl::mathfunc::min {*}$track_xs($net)] + 0.9}] $track_y($net)
}
foreach {net group} {inn pair inp pair vbp mirror vcp output_p vabp output_p vbn sinks vcn cascodes vabn output_n} {
    set y [lindex [bus_of [dict get [set $group] buses] $net] 0]
    port_label $net metal2 [expr {[dict get [set $group] left] - 0.2}] $y
}

# OUTPUT
# Run from the output folder, where the generated device cells are written beside the top cell.
select top cell
writeall force
gds write opamp.gds
quit -noprompt
