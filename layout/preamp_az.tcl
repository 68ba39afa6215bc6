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
    variable level_y 5900
    variable logic_y 6500
    variable replica_y 5900
    variable resistor_y 4046
    variable park_y 2320
    variable store_y 1870
    variable load_y 1350
    variable mirror_y 560

    # Horizontal lines
    variable vaz_y 6800
    variable az_left_y 6323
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
    variable level_y
    variable logic_y
    variable replica_y
    variable resistor_y
    variable park_y
    variable store_y
    variable load_y
    variable mirror_y

    # Matched capacitors, the left one of each pair mirrored so that both
    # bottom-plate contacts face outwards
    set gate_cap [draw::device cap_mim_m3_1 w 12 l 12]
    set input_cap [draw::device cap_mim_m3_1 w 16 l 16]
    place $gate_cap xcg1 -1500 8812 h
    place $gate_cap xcg2 1500 8812
    place $input_cap xc1 -1900 5376 h
    place $input_cap xc2 1900 5376
    place $input_cap xc_held -146 1868 h

    # Tail units and the level's bias source on one row
    set tail_unit [draw::device pfet_01v8 w 2 l 2 viagt 100]
    place $tail_unit xbn_source -1715 $tail_y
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
    set switch_n [draw::device nfet_01v8 w 0.42 l 0.35 topc 0]
    place $switch_n xaz1 -420 $switch_y
    place $switch_n xaz2 420 $switch_y h

    # Level bias and the az inverter
    set bias_n [draw::device nfet_01v8 w 2 l 4 botc 0]
    place $bias_n xlevel_sink -2750 $level_y
    place $bias_n xbn -1664 $level_y
    set switch_p [draw::device pfet_01v8 w 0.42 l 0.35 topc 0]
    set switch_p_tied [draw::device pfet_01v8 w 0.42 l 0.35 topc 0 viagt 100]
    place $switch_n xaz_invn -3050 $logic_y
    place $switch_p_tied xaz_invp -2450 $logic_y
    place $switch_p xbn_on -1850 $logic_y
    place $switch_n xbn_off -1250 $logic_y

    # Replica at the pair's current density, lying along the row
    set replica [draw::device pfet_01v8 w 10 l 1 viagr 100]
    place $replica xreplica 2150 $replica_y 90

    # Margin resistor in 16 series segments, both ends on the right
    set resistor [draw::device res_high_po_0p35 l 28.125 nx 16]
    place $resistor xmargin 0 $resistor_y 270

    # Output branch: mirrors, loads and the store switch
    set mirror [draw::device nfet_01v8_lvt w 2 l 4 botc 0 viagb 100]
    place $mirror xsink_inp -1629 $mirror_y
    place $mirror xdiode_inp -543 $mirror_y
    place $mirror xdiode_inn 543 $mirror_y
    place $mirror xsink_inn 2369 $mirror_y
    set load [draw::device pfet_01v8 w 1 l 4 topc 0 viagt 100]
    place $load xturn -1629 $load_y
    place $load xsource 2369 $load_y
    set store_n [draw::device nfet_01v8 w 0.42 l 0.35 botc 0]
    place $store_n xstore2 2040 $store_y
    place $store_n xstore1 2396 $store_y
    place $switch_p_tied xstore_park 2218 $park_y
}

proc preamp_az::wires {} {
    variable height
    variable tail_y
    variable pair_y
    variable island_y
    variable vaz_y
    variable az_left_y
    variable resistor_y
    set top [expr {$height - 96}]
    set pc $pair_y

    # Rails
    rect metal1 -3750 0 3750 96
    rect metal1 -3750 $top 3750 $height

    # Supply straps: vdd down both sides, vss up the left side to the
    # gate capacitors' plates
    rect metal2 -3700 6620 -3580 [expr {$height - 16}]
    via1 -3640 [expr {$height - 48}]
    via1 -3640 6673
    rect metal2 3500 1550 3700 [expr {$height - 16}]
    via1 3600 [expr {$height - 48}]
    rect metal2 -3530 16 -3410 7730
    via1 -3470 48
    track 7700 -3410 -2700
    via2 -2700 7700

    # The gate capacitors share one bottom plate, joined across the gap
    # between them, so vss reaches both from the left.
    rect metal3 -114 7572 114 10052

    # Tail row: sources to vdd, drains down to the pair
    foreach x {-1372 -686 0 686} {
        rect metal1 [expr {$x - 137}] [expr {$tail_y - 30}] [expr {$x + 137}] [expr {$tail_y + 30}]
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

    # vbp
    rect metal1 -3750 [expr {$tail_y - 287}] 1225 [expr {$tail_y - 241}]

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
    foreach x {-1116 1116} {
        via1 $x [expr {$pc + 100}]
    }
    rect metal2 -1116 [expr {$pc + 85}] 1116 [expr {$pc + 115}]
    riser -780 784 [expr {$pc + 115}]
    via1 -780 784
    foreach x {-372 372} {
        via1 $x [expr {$pc - 150}]
    }
    rect metal2 -372 [expr {$pc - 165}] 795 [expr {$pc - 135}]
    riser 780 784 [expr {$pc - 135}]
    via1 780 784

    # g2 on the inner units' gate contacts, g1 on the outer ones
    rect metal1 -597 [expr {$pc - 587}] 597 [expr {$pc - 541}]
    foreach x {-1116 1116} {
        rect metal1 [expr {$x - 225}] [expr {$pc - 587}] [expr {$x + 225}] [expr {$pc - 541}]
        rect metal1 [expr {$x - 23}] [expr {$pc - 700}] [expr {$x + 23}] [expr {$pc - 541}]
    }
    rect metal1 -1139 [expr {$pc - 700}] 1139 [expr {$pc - 654}]

    # Gate stacks up to the capacitors' top plates, one each side of the
    # centre line between the plate rows, and down to the switches
    foreach x {-356 356} y [list [expr {$pc - 677}] [expr {$pc - 564}]] {
        via2 $x $island_y
        via3 $x $island_y
        via1 $x 7031
        riser $x 7031 $y
        via1 $x $y
    }
    rect metal2 -393 $island_y -319 [expr {$pc - 677}]
    rect metal4 -550 6900 -194 7690
    rect metal4 194 6900 550 7690

    # Auto-zero switches: az below, vaz from the outer stripes, and a vss
    # line between them and the gate lines above, which would otherwise see
    # the az contacts unequally
    rect metal1 -451 6911 451 6957
    rect metal1 -746 7110 746 7156
    rect metal1 -792 7000 -746 7156
    rect metal1 -3530 7000 -746 7046
    via1 -3470 7023
    foreach x {-484 484} {
        via1 $x 7031
        riser $x $vaz_y 7031
        via1 $x $vaz_y
    }
    rect metal1 -3211 [expr {$vaz_y - 23}] 1246 [expr {$vaz_y + 23}]

    # az up the centre line, with branches to the inverter and the store
    riser 0 15 6934
    via1 0 6934
    via1 0 $az_left_y
    via1 0 1936
    rect metal1 -3081 [expr {$az_left_y - 23}] 0 [expr {$az_left_y + 23}]
    rect metal1 -3081 [expr {$az_left_y - 23}] -3019 6457
    rect metal1 -2481 [expr {$az_left_y - 23}] -2419 6453

    # Level bias: vaz sink and the vbn diode
    rect metal1 -3146 6101 -1268 6147
    rect metal1 -1268 6069 -1212 6147
    via1 -3179 5869
    riser -3179 5869 $vaz_y
    via1 -3179 $vaz_y
    rect metal1 -2344 5580 -2298 5669
    rect metal1 -2116 5580 -2070 5669
    rect metal1 -3530 5580 -1154 5626
    via1 -3470 5603

    # az inverter and the vbn switches
    rect nwell -2681 6274 -1619 6726
    via1 -2986 6531
    via1 -2514 6536
    riser -2986 6531 6620
    riser -2514 6536 6620
    track 6620 -2986 -1585
    rect metal1 -1881 6407 -1219 6457
    via1 -1585 6430
    riser -1585 6430 6620
    rect metal1 -1809 6578 -1763 6656
    rect metal1 -1337 6573 -1291 6656
    rect metal1 -1809 6610 -1291 6656
    via1 -1450 6633
    riser -1450 6124 6633
    via1 -1450 6124
    riser -1944 $tail_y 6700
    via1 -1944 $tail_y
    via1 -1944 6700
    rect metal1 -1937 6578 -1891 6732
    rect metal1 -2409 6578 -2363 6696
    rect metal1 -3700 6650 -2623 6696
    rect metal1 -3530 6508 -3091 6554
    via1 -3470 6531
    via1 -1186 6531
    riser -1186 5603 6531
    via1 -1186 5603

    # Replica: source and well to the resistor, drain and gate to vaz
    rect metal1 2500 5680 2600 5748
    rect metal1 2900 5316 2960 5680
    rect metal1 1063 5996 1170 6052
    rect metal1 1200 6052 1246 [expr {$vaz_y + 23}]

    # Resistor segments in series
    for {set k 0} {$k < 15} {incr k} {
        set y0 [expr {$resistor_y - 1245 + 166 * $k - 25}]
        set y1 [expr {$y0 + 216}]
        if {$k % 2 == 0} {
            rect metal1 -3223 $y0 -3130 $y1
        } else {
            rect metal1 3130 $y0 3223 $y1
        }
    }
    set end [expr {$resistor_y - 1245}]
    rect metal1 3223 [expr {$end - 25}] 3632 [expr {$end + 25}]
    via1 3600 $end

    # Mirrors: sources to vss, diodes on their gate lines
    rect metal1 -2025 761 -147 807
    rect metal1 147 761 2765 807
    rect metal1 -995 729 -949 807
    rect metal1 949 729 995 807
    foreach x {-2058 -114 114 2798} {
        rect metal1 [expr {$x - 23}] 96 [expr {$x + 23}] 329
    }
    foreach x {-1086 0} {
        rect metal1 [expr {$x - 20}] 211 [expr {$x + 20}] 257
    }

    # Loads: sources and wells to vdd
    rect metal1 -2081 1486 -2035 1604
    rect metal1 2775 1486 2821 1604
    rect metal1 -1091 1558 1831 1604
    rect metal1 2907 1558 3700 1604
    via1 3600 1581

    # turn: mirror drain, diode load and the held capacitor's bottom plate
    rect metal1 -1240 1199 -1177 1245
    rect metal1 -1223 1199 -1177 1286
    via1 -1200 529
    via1 -1200 1386
    riser -1200 529 1386
    track 1000 -1760 -1200
    via2 -1760 1000

    # out: mirror drain, source load and the store switch, down to its pin
    # The column stays right of the held capacitor, whose bottom plate (turn)
    # would add about 0.9 fF to out if it ran underneath.
    via1 1940 529
    via1 1940 1386
    riser 1940 15 1839
    via1 1976 1839
    rect metal2 1925 1824 2008 1854

    # held: source gate, store switch and the capacitor's top plate
    # The metal4 run keeps more than 8 um from C2's top plate. Magic's side
    # halo is 8 um, and within it the run adds 0.09 fF to g2 alone.
    rect metal1 2765 1199 3132 1245
    via1 3100 1222
    via2 3100 1222
    via3 3100 1222
    rect metal4 1500 1990 3150 2190
    rect metal4 3050 1122 3150 2190
    via1 2460 1839
    track 1839 2460 3100
    riser 3100 1222 1839

    # Store switch: az on top, middle node parked at vdd
    rect metal1 2081 1816 2355 1862
    rect metal1 -32 1913 2427 1959
    rect metal1 2187 1913 2249 2273
    via1 2154 1839
    riser 2154 1839 2356
    via1 2154 2356
    rect metal1 2259 2398 2305 2516
    rect metal1 2391 2470 3700 2516
    via1 3600 2493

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
