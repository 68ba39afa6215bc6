# Tomtick auto-zero preamplifier layout, drawn by preamp_az_draw

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval preamp_az {
    # Cell and the centre line of the pair, in 5 nm units
    variable width 7500
    variable height 10280
    variable centre 3750

    # Row centres
    variable tail_y 9500
    variable pair_y 8057
    variable switch_y 7000
    variable island_y 7294
    variable mirror_y 4768
    variable load_y 4054
    variable resistor_y 2290
    variable replica_y 2164
    variable row_y 494
    variable logic_y 470

    # vaz: its two lines either side of az, their top, and the run along
    # the resistor to the replica
    variable vaz_x 86
    variable vaz_y 6880
    variable level_y 1128
}

proc preamp_az::rect {layer x0 y0 x1 y1} {
    variable centre
    draw::rect $layer [expr {$centre + $x0}] $y0 [expr {$centre + $x1}] $y1
}

proc preamp_az::via1 {x y} {
    variable centre
    draw::via1 [expr {$centre + $x}] $y
}

proc preamp_az::via2 {x y} {
    variable centre
    draw::via2 [expr {$centre + $x}] $y
}

proc preamp_az::via3 {x y} {
    variable centre
    draw::via3 [expr {$centre + $x}] $y
}

# A device placed by its origin, x from the centre line
proc preamp_az::place {cell name x y {orientation ""}} {
    variable centre
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [expr {$centre + $x}] $y
    } else {
        getcell $cell $orientation child 0 0 parent [expr {$centre + $x}] $y
    }
    identify $name
}

# Metal2 lines 0.15 um wide, from centre to centre with square ends
proc preamp_az::riser {x y0 y1} {
    rect metal2 [expr {$x - 15}] [expr {min($y0, $y1) - 15}] [expr {$x + 15}] [expr {max($y0, $y1) + 15}]
}

proc preamp_az::track {y x0 x1} {
    rect metal2 [expr {min($x0, $x1) - 15}] [expr {$y - 15}] [expr {max($x0, $x1) + 15}] [expr {$y + 15}]
}

# Inside namespace draw a plain "port" finds draw::port itself, and the
# global one fails when called from a namespace, so Magic's own is used.
proc preamp_az::pin {net number layer x0 y0 x1 y1} {
    global preamp_az_pins preamp_az_pin_layers
    box values $x0 $y0 $x1 $y1
    magic::label $net FreeSans 16 0 0 0 center $layer
    magic::port make $number
    dict set preamp_az_pins $net [list $x0 $y0 $x1 $y1]
    dict set preamp_az_pin_layers $net $layer
}

proc preamp_az::devices {} {
    variable tail_y
    variable pair_y
    variable switch_y
    variable load_y
    variable mirror_y
    variable row_y
    variable logic_y
    variable resistor_y
    variable replica_y

    # Matched capacitors, the left one of each pair mirrored so that both
    # bottom-plate contacts face outwards
    set gate_cap [draw::device cap_mim_m3_1 w 12 l 12]
    set input_cap [draw::device cap_mim_m3_1 w 16 l 16]
    place $gate_cap xcg1 -1500 8812 h
    place $gate_cap xcg2 1500 8812
    place $input_cap xc1 -1960 5376 h
    place $input_cap xc2 1960 5376
    place $input_cap xc_held -146 1868 h

    # Tail units
    set tail_unit [draw::device pfet_01v8 w 2 l 2 viagt 100]
    place $tail_unit xtail1 -1029 $tail_y
    place $tail_unit xtail2 -343 $tail_y
    place $tail_unit xtail3 343 $tail_y
    place $tail_unit xtail4 1029 $tail_y

    # Input pair, ABBA between tail-tied dummies
    set pair_unit [draw::device pfet_01v8 w 5 l 1 nf 2]
    set pair_left [draw::device pfet_01v8 w 5 l 1 nf 2 viagl 100]
    set pair_right [draw::device pfet_01v8 w 5 l 1 nf 2 viagr 100]
    place $pair_left dummy_left -1860 $pair_y
    place $pair_unit xinp1 -1116 $pair_y
    place $pair_unit xinn1 -372 $pair_y
    place $pair_unit xinn2 372 $pair_y
    place $pair_unit xinp2 1116 $pair_y
    place $pair_right dummy_right 1860 $pair_y

    # Auto-zero switches, mirrored about the centre line
    set switch_az [draw::device nfet_01v8 w 0.42 l 0.35 botc 0]
    place $switch_az xaz1 -420 $switch_y
    place $switch_az xaz2 420 $switch_y h

    # Output branch under the input capacitors, each side under its own
    set mirror [draw::device nfet_01v8_lvt w 2 l 4 botc 0 viagb 100]
    place $mirror xsink_inp -2369 $mirror_y
    place $mirror xdiode_inp -1283 $mirror_y
    place $mirror xdiode_inn 1283 $mirror_y h
    place $mirror xsink_inn 2369 $mirror_y h
    set load [draw::device pfet_01v8 w 1 l 4 topc 0 viagt 100]
    place $load xturn -2369 $load_y
    place $load xsource 2369 $load_y h

    # Level bias, the az inverter and the store switch along the bottom
    set switch_n [draw::device nfet_01v8 w 0.42 l 0.35 topc 0]
    set bias_p [draw::device pfet_01v8 w 2 l 2 botc 0 viagt 100]
    set bias_n [draw::device nfet_01v8 w 2 l 4 botc 0 viagb 100]
    set switch_p [draw::device pfet_01v8 w 0.42 l 0.35 topc 0]
    set switch_p_top [draw::device pfet_01v8 w 0.42 l 0.35 topc 0 viagt 100]
    set switch_p_side [draw::device pfet_01v8 w 0.42 l 0.35 topc 0 viagr 100]
    place $bias_p xbn_source -3254 $row_y
    place $switch_n xaz_invn -2560 $logic_y
    place $switch_p_top xaz_invp -1960 $logic_y
    place $switch_p xbn_on -1360 $logic_y
    place $switch_n xbn_off -760 $logic_y
    place $bias_n xbn 65 $row_y
    place $bias_n xlevel_sink 1151 $row_y
    place $switch_n xstore2 1990 $logic_y
    place $switch_n xstore1 2450 $logic_y
    place $switch_p_side xstore_park 3000 $logic_y

    # Margin resistor in 16 series segments, both ends on the right, and
    # the replica standing beside them
    set resistor [draw::device res_high_po_0p35 l 28.125 nx 16 guard 0]
    place $resistor xmargin -431 $resistor_y 270
    set replica [draw::device pfet_01v8 w 10 l 1 topc 0 viagr 100]
    place $replica xreplica 3186 $replica_y
}

proc preamp_az::wires {} {
    variable height
    variable tail_y
    variable pair_y
    variable island_y
    variable mirror_y
    variable load_y
    variable logic_y
    variable vaz_x
    variable vaz_y
    variable level_y
    variable resistor_y
    variable replica_y
    set top [expr {$height - 96}]
    set pc $pair_y
    set lc $logic_y

    # Rails
    rect metal1 -3750 0 3750 96
    rect metal1 -3750 $top 3750 $height

    # Supply straps: vdd down both sides, vss up the left side to the
    # gate capacitors' plates, on metal1 where vbp comes down
    rect metal2 -3700 300 -3580 [expr {$height - 16}]
    via1 -3640 [expr {$height - 48}]
    rect metal2 3500 300 3700 [expr {$height - 16}]
    via1 3600 [expr {$height - 48}]
    rect metal2 -3530 16 -3410 7730
    via1 -3470 48
    via1 -3470 7700
    rect metal1 -3470 7677 -2700 7723
    via1 -2700 7700
    via2 -2700 7700

    # The gate capacitors share one bottom plate, joined across the gap
    # between them, so vss reaches both from the left.
    rect metal3 -114 7572 114 10052

    # Tail row: sources to vdd, drains down to the pair
    rect metal1 -1406 [expr {$tail_y - 30}] -1235 [expr {$tail_y + 30}]
    foreach x {-686 0 686} {
        rect metal1 [expr {$x - 137}] [expr {$tail_y - 30}] [expr {$x + 137}] [expr {$tail_y + 30}]
    }
    foreach x {-1372 -686 0 686} {
        rect metal1 [expr {$x - 20}] [expr {$tail_y + 343}] [expr {$x + 20}] [expr {$tail_y + 389}]
    }
    foreach x {-1372 0} {
        rect metal1 [expr {$x - 34}] [expr {$tail_y - 30}] [expr {$x + 34}] $top
    }
    rect metal1 1253 $tail_y 1325 $top
    foreach x {-686 686} {
        via1 $x $tail_y
        riser $x $tail_y [expr {$pc + 330}]
    }
    rect metal2 -701 [expr {$pc + 298}] -630 [expr {$pc + 362}]
    rect metal2 630 [expr {$pc + 298}] 701 [expr {$pc + 362}]

    # vbp, also down the left side to the level's bias source
    rect metal1 -3750 [expr {$tail_y - 287}] 1225 [expr {$tail_y - 241}]
    via1 -3254 [expr {$tail_y - 264}]
    riser -3254 722 [expr {$tail_y - 264}]
    via1 -3254 722

    # tail: pair sources, dummies and the pair's well
    foreach x {-1602 -1374 -858 -630 -114 114 630 858 1374 1602} {
        via1 $x [expr {$pc + 330}]
    }
    rect metal2 -1634 [expr {$pc + 300}] 1634 [expr {$pc + 360}]
    foreach x {-1860 1860} {
        rect metal1 [expr {$x - 281}] [expr {$pc + 500}] [expr {$x + 281}] [expr {$pc + 587}]
    }
    rect metal1 -2255 [expr {$pc - 100}] -2095 [expr {$pc + 100}]
    rect metal1 2095 [expr {$pc - 100}] 2255 [expr {$pc + 100}]

    # Pair drains, each down to its diode on one side of the centre line
    set gate_line [expr {$mirror_y + 224}]
    foreach x {-1116 1116} {
        via1 $x [expr {$pc + 100}]
    }
    rect metal2 -1116 [expr {$pc + 85}] 1116 [expr {$pc + 115}]
    riser -780 $gate_line [expr {$pc + 115}]
    via1 -780 $gate_line
    foreach x {-372 372} {
        via1 $x [expr {$pc - 150}]
    }
    rect metal2 -372 [expr {$pc - 165}] 795 [expr {$pc - 135}]
    riser 780 $gate_line [expr {$pc - 135}]
    via1 780 $gate_line

    # g2 on the inner units' gate contacts, g1 on the outer ones
    rect metal1 -597 [expr {$pc - 587}] 597 [expr {$pc - 541}]
    foreach x {-1116 1116} {
        rect metal1 [expr {$x - 225}] [expr {$pc - 587}] [expr {$x + 225}] [expr {$pc - 541}]
        rect metal1 [expr {$x - 23}] [expr {$pc - 700}] [expr {$x + 23}] [expr {$pc - 541}]
    }
    rect metal1 -1139 [expr {$pc - 700}] 1139 [expr {$pc - 654}]

    # Gate stacks up to the capacitors' top plates, one each side of the
    # centre line between the plate rows, and down to the switches
    foreach x {-484 484} y [list [expr {$pc - 677}] [expr {$pc - 564}]] {
        via2 $x $island_y
        via3 $x $island_y
        via1 $x 6969
        riser $x 6969 $y
        via1 $x $y
    }
    rect metal2 -521 $island_y -447 [expr {$pc - 677}]
    rect metal4 -550 6900 -194 7690
    rect metal4 194 6900 550 7690

    # Auto-zero switches: gates joined on top, vaz on the inner stripes,
    # and a vss line between them and the gate lines above
    rect metal1 -451 7043 451 7089
    rect metal1 -746 7130 746 7176
    rect metal1 -792 7000 -746 7176
    rect metal1 -3530 7000 -746 7046
    via1 -3470 7023
    foreach side {-1 1} {
        rect metal1 [expr {$side * $vaz_x}] [expr {$vaz_y - 23}] [expr {$side * 379}] [expr {$vaz_y + 23}]
        rect metal1 [expr {$side * 379}] [expr {$vaz_y - 23}] [expr {$side * 333}] 6927
    }

    # az and vaz pass between the input capacitors on metal1, vaz either
    # side of az and vss outside both, under a vss cover. The cover alone
    # left 0.24 fF from each vaz line to the nearer plate in Magic's
    # extraction, and the side lines take it to nothing.
    set cover_y 1190
    foreach x [list [expr {-$vaz_x}] $vaz_x] {
        rect metal1 [expr {$x - 14}] [expr {$level_y - 14}] [expr {$x + 14}] [expr {$vaz_y + 23}]
    }
    foreach x {-142 142} {
        rect metal1 [expr {$x - 14}] 1200 [expr {$x + 14}] [expr {$vaz_y - 60}]
    }
    rect metal2 150 1080 1490 1230

    # az from its pin, vaz lines joined under the held capacitor
    riser 0 15 810
    via1 0 810
    rect metal1 -14 810 14 7043
    foreach x [list [expr {-$vaz_x}] $vaz_x] {
        via1 $x $level_y
    }
    track $level_y [expr {-$vaz_x}] $vaz_x

    # Cover, also over the switches' vaz and az
    rect metal2 -190 $cover_y 190 7220
    rect metal2 -410 [expr {$vaz_y - 60}] 410 7220
    via1 0 7153

    # Output branch: loads to vdd from both straps
    set ring_top [expr {$load_y + 231}]
    foreach side {-1 1} {
        set source [expr {$side * 2798}]
        rect metal1 [expr {$source - 23}] [expr {$load_y + 136}] [expr {$source + 23}] [expr {$ring_top + 23}]
        rect metal1 [expr {$side * 2907}] [expr {$ring_top - 23}] [expr {$side * 3672}] [expr {$ring_top + 23}]
        via1 [expr {$side * 3640}] $ring_top
    }

    # vdd over both loads' gates
    # Without it the source gate (held) under C2 coupled 0.46 fF to inn, and
    # each millivolt that held moves at the fall of az then reaches g2.
    foreach side {-1 1} {
        rect metal2 [expr {$side * 2004}] 3645 [expr {$side * 2226}] [expr {$load_y + 276}]
        via1 [expr {$side * 2115}] $ring_top
        rect metal2 [expr {$side * 2354}] 3645 [expr {$side * 2636}] [expr {$load_y + 276}]
        via1 [expr {$side * 2495}] $ring_top
    }

    # Mirrors: sources on the rings, rings to the vss strap and the cover
    set ring_bottom [expr {$mirror_y - 326}]
    foreach x {-2798 -854 854 2798} {
        rect metal1 [expr {$x - 23}] [expr {$ring_bottom + 23}] [expr {$x + 23}] [expr {$mirror_y - 231}]
    }
    rect metal1 -3442 [expr {$ring_bottom - 23}] -128 [expr {$ring_bottom + 23}]
    rect metal1 128 [expr {$ring_bottom - 23}] 2907 [expr {$ring_bottom + 23}]
    via1 -3470 $ring_bottom
    foreach side {-1 1} {
        via1 [expr {$side * 230}] $ring_bottom
    }
    rect metal2 -262 [expr {$ring_bottom - 37}] 262 [expr {$ring_bottom + 37}]

    # Mirror gates, the diodes on their drains, and the pair drains down
    foreach side {-1 1} {
        rect metal1 [expr {$side * 1973}] [expr {$mirror_y + 201}] [expr {$side * 1679}] [expr {$mirror_y + 247}]
        rect metal1 [expr {$side * 1735}] [expr {$mirror_y + 169}] [expr {$side * 1679}] [expr {$mirror_y + 247}]
        rect metal1 [expr {$side * 887}] [expr {$mirror_y + 201}] [expr {$side * 748}] [expr {$mirror_y + 247}]
    }

    # turn: sink and diode load drains, down to the held capacitor's
    # bottom plate, with vss beside the column under C1
    foreach side {-1 1} {
        set x [expr {$side * 1940}]
        via1 $x [expr {$mirror_y - 168}]
        via1 $x [expr {$load_y + 36}]
    }
    rect metal1 -1973 [expr {$load_y - 151}] -1917 [expr {$load_y - 64}]
    riser -1940 3300 [expr {$mirror_y - 168}]
    via2 -1910 3300
    rect metal2 -1876 3645 -1800 [expr {$mirror_y - 60}]
    via1 -1838 $ring_bottom

    # out: sink and source drains straight down to the store switch and
    # the pin, right of the held capacitor's bottom plate (turn)
    rect metal2 1925 0 1955 [expr {$mirror_y - 153}]
    via1 1926 [expr {$lc + 31}]

    # held: capacitor top plate, source gate and store switch
    # The metal4 run keeps 8 um from C2's top plate, the edge of Magic's
    # side halo, where it added 0.14 fF to g2 alone.
    rect metal4 1500 1950 2340 2050
    via3 2290 2000
    via2 2290 2000
    via1 2290 [expr {$load_y - 128}]
    riser 2290 [expr {$lc + 31}] [expr {$load_y - 128}]
    track [expr {$lc + 31}] 2514 2290
    via1 2514 [expr {$lc + 31}]

    # Store switch: out, middle node, held; middle parked at vdd
    foreach x {2054 2386 2936} {
        rect metal1 [expr {$x - 23}] [expr {$lc + 73}] [expr {$x + 23}] [expr {$lc + 156}]
    }
    rect metal1 2031 [expr {$lc + 110}] 2959 [expr {$lc + 156}]
    rect metal1 3087 [expr {$lc + 10}] 3155 [expr {$lc + 60}]
    rect metal1 3201 [expr {$lc + 90}] 3632 [expr {$lc + 136}]
    via1 3600 [expr {$lc + 113}]

    # az along the bottom: inverter gates on the left, store gates on the
    # right, metal2 across the level devices
    set az_y 250
    track $az_y -600 1760
    via1 -600 $az_y
    via1 1760 $az_y
    rect metal1 -2290 [expr {$az_y - 23}] -600 [expr {$az_y + 23}]
    rect metal1 1728 [expr {$az_y - 23}] 3031 [expr {$az_y + 23}]
    rect metal1 -2591 [expr {$lc - 89}] -1929 [expr {$lc - 47}]
    rect metal1 -2290 [expr {$az_y + 23}] -2230 [expr {$lc - 89}]
    foreach x {1990 2450 3000} {
        rect metal1 [expr {$x - 31}] [expr {$az_y + 23}] [expr {$x + 31}] [expr {$lc - 47}]
    }

    # Inverter: vss through the rail, vdd on the ring, az_b to the bn
    # switches' gates
    via1 -2624 [expr {$lc + 31}]
    riser -2624 48 [expr {$lc + 31}]
    via1 -2624 48
    rect metal1 -1919 [expr {$lc + 73}] -1873 [expr {$lc + 196}]
    rect metal1 -2830 [expr {$lc + 150}] -2133 [expr {$lc + 196}]
    rect metal1 -2830 [expr {$lc + 150}] -2784 848
    foreach x {-2496 -2024} {
        via1 $x [expr {$lc + 31}]
        riser $x [expr {$lc + 31}] [expr {$lc + 120}]
    }
    track [expr {$lc + 120}] -2496 -1060
    rect metal1 -1391 [expr {$lc - 89}] -729 [expr {$lc - 47}]
    via1 -1060 [expr {$lc - 68}]
    riser -1060 [expr {$lc - 68}] [expr {$lc + 120}]

    # bn_on shares the pull-up's well
    rect nwell -1729 [expr {$lc - 226}] -1591 [expr {$lc + 226}]

    # bn switches: vbn on the drains to the diode, bn_feed from the source
    foreach x {-1296 -824} {
        rect metal1 [expr {$x - 23}] [expr {$lc + 73}] [expr {$x + 23}] [expr {$lc + 156}]
    }
    rect metal1 -1319 [expr {$lc + 110}] -341 [expr {$lc + 156}]
    rect metal1 -387 [expr {$lc + 110}] -341 663
    rect metal1 -387 663 -331 741
    rect metal1 -1447 [expr {$lc + 73}] -1401 [expr {$lc + 262}]
    via1 -1424 700
    track 700 -3025 -1424
    via1 -3025 620
    riser -3025 620 700
    via1 -696 [expr {$lc + 31}]
    riser -696 48 [expr {$lc + 31}]
    via1 -696 48

    # Bias source: vdd from the left strap
    rect metal1 -3672 426 -3460 490
    via1 -3640 458
    rect metal1 -3672 802 -2784 848
    via1 -3640 825

    # Level diode and sink: gates joined, sources on the rings and the rail
    rect metal1 461 695 755 741
    rect metal1 -473 96 1689 191
    foreach x {494 722} {
        rect metal1 [expr {$x - 23}] 191 [expr {$x + 23}] 263
    }
    via1 1580 600
    riser 1580 600 $level_y
    via1 1580 $level_y

    # Margin resistor: segments in series, vdd at the top end, the replica
    # at the bottom one
    set first [expr {$resistor_y - 1245}]
    set last [expr {$resistor_y + 1245}]
    for {set k 0} {$k < 15} {incr k} {
        set y0 [expr {$first + 166 * $k - 25}]
        set y1 [expr {$y0 + 216}]
        if {$k % 2 == 0} {
            rect metal1 -3654 $y0 -3560 $y1
        } else {
            rect metal1 2698 $y0 2792 $y1
        }
    }
    rect metal1 2792 [expr {$last - 25}] 3632 [expr {$last + 25}]
    via1 3600 $last
    rect metal1 2792 [expr {$first - 25}] 3452 [expr {$first + 25}]

    # Replica: drain and gate to vaz, which leaves through the gap above
    # the resistor's free end; source on its well
    set ry $replica_y
    rect metal1 3034 [expr {$ry - 1051}] 3090 [expr {$ry - 964}]
    rect metal1 3338 [expr {$ry - 23}] 3406 [expr {$ry + 23}]
    rect metal1 3406 [expr {$first - 25}] 3452 [expr {$ry - 1126}]
    rect metal1 [expr {$vaz_x - 14}] [expr {$level_y - 14}] 3090 [expr {$level_y + 14}]

    # vdd over the replica, the resistor's right heads and its top left link
    rect metal2 2400 1000 3700 3440
    rect metal2 -3700 3300 -3558 3620

    # Input plates out to the cell's sides
    rect metal3 -3750 3736 -3686 7016
    rect metal3 3686 3736 3750 7016
}

proc preamp_az::pins {} {
    variable width
    variable height
    variable centre
    variable tail_y
    pin vdd 1 metal1 0 [expr {$height - 96}] $width $height
    pin vss 2 metal1 0 0 $width 96
    pin inp 3 metal3 0 5276 100 5476
    pin inn 4 metal3 [expr {$width - 100}] 5276 $width 5476
    pin vbp 5 metal1 0 [expr {$tail_y - 287}] 100 [expr {$tail_y - 241}]
    pin az 6 metal2 [expr {$centre - 15}] 0 [expr {$centre + 15}] 100
    pin out 7 metal2 [expr {$centre + 1925}] 0 [expr {$centre + 1955}] 100
}

proc preamp_az_draw {} {
    global preamp_az_pins preamp_az_pin_layers
    set preamp_az_pins {}
    set preamp_az_pin_layers {}

    load preamp_az -silent
    box values -100000 -100000 100000 100000
    select area
    delete
    select clear

    preamp_az::devices
    select clear
    preamp_az::wires
    preamp_az::pins
    box values 0 0 0 0
}
