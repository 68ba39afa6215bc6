# Tomtick comparator layout
# Run from an empty folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc comparator.tcl
# Coordinates are in Magic's internal units (5 nm).

drc off
snap internal
source [file join [file dirname [file normalize [info script]]] latch.tcl]

proc device {type args} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $args]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc port_label {name number x0 y0 x1 y1 {layer metal1}} {
    box $x0 $y0 $x1 $y1
    label $name FreeSans 16 0 0 0 center $layer
    port make $number
}

# Latch pins in comparator coordinates
proc latch_pin {net} {
    global latch_pins latch_x latch_y
    lassign [dict get $latch_pins $net] x0 y0 x1 y1
    return [list [expr {$x0 + $latch_x}] [expr {$y0 + $latch_y}] [expr {$x1 + $latch_x}] [expr {$y1 + $latch_y}]]
}

proc latch_input {net x y} {
    global latch_pin_layers
    lassign [latch_pin $net] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    via1 $x $y
    rect metal1 [expr {$x - 32}] [expr {min($y, $middle) - 32}] [expr {$x + 32}] [expr {max($y, $middle) + 32}]
    set layer [dict get $latch_pin_layers $net]
    if {$layer eq "metal2"} {
        via1 $x $middle
    }
    rect $layer $x $y0 $x1 $y1
}

proc latch_strap {net y} {
    lassign [latch_pin $net] x0 y0 x1 y1
    rect metal1 $x0 [expr {min($y, $y0)}] [expr {$x0 + 100}] [expr {max($y, $y1)}]
}

# Devices
# A pair unit is two 5 um fingers, so its drain is the one shared middle
# stripe. Guard rings abut along their centre lines, and rings that carry
# metal1 (viag*) tie each row to its net. Where two rings of different height
# share a side, only one of them has contacts there, since the two contact
# rows would not line up.
set pair_unit [device pfet_01v8 w 5 l 1 nf 2]
set pair_left [device pfet_01v8 w 5 l 1 nf 2 viagl 100]
set pair_right [device pfet_01v8 w 5 l 1 nf 2 viagr 100]
set bias_unit [device pfet_01v8 w 2 l 2 viagt 100]
set switch_p [device pfet_01v8 w 0.42 l 0.35]
set load_end [device nfet_01v8 w 1 l 5 viagb 100]
set load_mid [device nfet_01v8 w 1 l 5]
set amp [device nfet_01v8 w 0.42 l 1 gtc 0 viagb 100]
set pass [device nfet_01v8 w 2 l 0.35 grc 0]
set park [device nfet_01v8 w 1 l 0.35 grc 0]
set switch_n [device nfet_01v8 w 0.42 l 0.35 grc 0]

load comparator -silent

# Tail mirror row, tail units either side of the bias diode
place $switch_p xbias_xinvp -2249 1400
place $switch_p xbias_xpullup -1893 1400
place $bias_unit xpre_xtail1 -1372 1400
place $bias_unit xpre_xtail2 -686 1400
place $bias_unit xbias_xdiode 0 1400
place $bias_unit xpre_xtail3 686 1400
place $bias_unit xpre_xtail4 1372 1400
place $bias_unit xgain_xload1 2058 1400
place $bias_unit xgain_xload2 2744 1400

# Input pair, ABBA between dummies
place $pair_left dummy_left -1860 0
place $pair_unit xpre_xinp1 -1116 0
place $pair_unit xpre_xinn1 -372 0
place $pair_unit xpre_xinn2 372 0
place $pair_unit xpre_xinp2 1116 0
place $pair_right dummy_right 1860 0

# Mirror load, diodes outside, power-down switches to its left
place $switch_n xbias_xinvn -3462 -1158
place $park xbias_xpark -3106 -1100
place $pass xbias_xpass -2750 -1000
place $load_end xpre_xdiode1 -1929 -1100
place $load_mid xpre_xload1 -643 -1100
place $load_mid xpre_xload2 643 -1100
place $load_end xpre_xdiode2 1929 -1100

# Gain stage input under the load drains
place $amp xgain_xamp 0 -1556

# vdd
rect metal1 -2440 1743 3300 1789
foreach x {-2071 -1029 343 1715} {
    rect metal1 [expr {$x - 137}] 1370 [expr {$x + 137}] 1430
    rect metal1 [expr {$x - 34}] 1370 [expr {$x + 34}] 1789
}
rect metal1 2968 1370 3040 1789

# vss
rect metal1 -3635 -1380 -1291 -1334
rect metal1 -3421 -1190 -3147 -1130
rect metal1 -3318 -1380 -3250 -1130
rect metal1 -1423 -1130 -1149 -1070
rect metal1 -1320 -1380 -1252 -1070
rect metal1 1149 -1130 1423 -1070
rect metal1 1252 -1380 1320 -1070
rect metal1 -210 -1778 -126 -1514

# vbp: tail, diode and load gates, diode drain, pull-up and pass drains
rect metal1 -2680 1113 2940 1159
rect metal1 -252 1113 -170 1220
rect metal1 -1834 1113 -1780 1442
via1 -2686 -1000
rect metal2 -2718 -1032 -2624 -968
rect metal2 -2654 -1000 -2624 1136
via1 -2639 1136

# tail: tail drains, pair sources, dummies and pair well
rect metal1 892 1370 1166 1430
foreach x {-1601 -457 1029} {
    via1 $x 1400
}
rect metal2 -1601 1385 1029 1415
rect metal2 -20 330 20 1400
rect metal2 -1634 300 1634 360
foreach x {-1602 -1374 -858 -630 -114 114 630 858 1374 1602} {
    via1 $x 330
}
foreach x {-1860 1860} {
    rect metal1 [expr {$x - 281}] 500 [expr {$x + 281}] 587
}
rect metal1 -2255 -100 -2095 100
rect metal1 2095 -100 2255 100

# inp and inn
foreach x {-1116 -372 372 1116} {
    rect metal1 [expr {$x - 225}] 541 [expr {$x + 225}] 587
}
rect metal1 -597 541 597 587
foreach x {-1116 1116} {
    rect metal1 [expr {$x - 23}] 541 [expr {$x + 23}] 786
}
rect metal1 -1139 740 1139 786

# Preamplifier output
# Kept narrow and on the centre line, since every femtofarad here adds about
# 10 ns to the response on a slow ramp.
via1 -1116 100
via1 1116 100
via1 0 100
rect metal2 -1116 85 1116 115
rect metal1 -15 -1460 15 100
rect metal1 -137 -1115 137 -1085

# mirror: pair drains, diodes and load gates
via1 -372 -150
via1 372 -150
rect metal2 -372 -165 372 -135
foreach x {-372 372} {
    rect metal2 [expr {$x - 15}] -945 [expr {$x + 15}] -150
    via1 $x -945
}
rect metal1 -2425 -968 -147 -922
rect metal1 147 -968 2425 -922
rect metal1 -2481 -1020 -2400 -922
rect metal1 2400 -1020 2481 -922

# gain
rect metal1 2264 1370 2538 1430
via1 2401 1400
via1 129 -1556
rect metal2 2386 -1571 2416 1400
rect metal2 97 -1571 2900 -1541

# pdb
via1 -3526 -1158
via1 -2750 -736
via1 -2313 1400
via1 -1893 1506
rect metal2 -3541 -1158 -3511 1521
rect metal2 -3541 -751 -2750 -721
rect metal2 -3541 1491 -1893 1521
rect metal2 -2328 1400 -2298 1506

# pd
rect metal1 -3493 -1084 -3431 -922
rect metal1 -3493 -968 -3075 -922
via1 -3106 -936
via1 -2249 1294
rect metal2 -3121 -1915 -3091 -936
rect metal2 -2264 -1915 -2234 1294
rect metal2 -3121 -1915 3050 -1885

# ibias
rect metal1 -3065 -1130 -2791 -1070

# Unused gate contacts of the short switches, grown to the metal1 minimum area
foreach x {-3462 -3106 -2750} {
    rect metal1 [expr {$x - 31}] -1296 [expr {$x + 31}] -1232
}
rect metal1 -2280 1483 -2218 1547
rect metal1 -1924 1253 -1862 1317

# Latch
# Its inputs come in on metal1 columns at their own x, so the order of its
# pins along the left edge does not matter.
latch_draw
load comparator
set latch_x 3200
set latch_y -1850
place latch xlatch $latch_x $latch_y

latch_input in 2900 -1556
latch_input pd 3050 -1900
latch_strap vdd 1789
latch_strap vss -2100
rect metal1 2520 -2100 2620 -1334
rect metal1 2520 -2100 [expr {$latch_x + 100}] -2000
rect [dict get $latch_pin_layers rst] {*}[latch_pin rst]
rect [dict get $latch_pin_layers cross] {*}[latch_pin cross]

# Ports
port_label vdd 1 -2440 1743 -2300 1789
port_label vss 2 -3635 -1380 -3500 -1334
port_label inp 3 -1139 740 -1000 786
port_label inn 4 -597 541 -500 587
port_label ibias 5 -3065 -1130 -2791 -1070
port_label pd 6 -3121 -1915 -3000 -1885 metal2
port_label rst 7 {*}[latch_pin rst] [dict get $latch_pin_layers rst]
port_label cross 8 {*}[latch_pin cross] [dict get $latch_pin_layers cross]

select top cell
gds write [file join [pwd] comparator.gds]
quit -noprompt
