# Tomtick anti-eclipse clamp layout
# Coordinates are in Magic's internal units (5 nm).

drc off
snap internal
source [file join [file dirname [file normalize [info script]]] draw.tcl]


# Via1 between a metal1 line and metal2, 0.26 x 0.32 um on each metal
proc via1_tall {x y} {
    draw::rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    draw::rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    draw::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

set width 2100
set height 1042

# Devices, guard 0, gate contacts towards the middle
# Neighbours in each row share their common source or drain stripe, so the
# merged stripes carry feed, vdd, stack, clamp_gate and vss without wiring.
load az_clamp -silent
box values 0 0 0 0
set short_n [draw::device nfet_01v8 w 0.42 l 0.35 nf 1 guard 0 topc 1 botc 0]
set diode_n [draw::device nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
set clamp_n [draw::device nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0]
set short_p [draw::device pfet_01v8 w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 1]
set long_p [draw::device pfet_01v8 w 0.42 l 8 nf 1 guard 0 topc 0 botc 1]
load az_clamp

# nfet diffusions start at y 150, pfet diffusions at 785
draw::place $clamp_n xclamp 220 381
draw::place $diode_n xdiode_bottom 1360 223
draw::place $diode_n xdiode_top 1618 223
draw::place $short_n xrelease 1811 223
draw::place $short_n xinvn 1939 223
draw::place $long_p xfeed_resistor 918 791
draw::place $short_p xfeed 1811 791
draw::place $short_p xinvp 1939 791

# Wells, taps and rails
# The tap's p implant grows 25 units past its diffusion, so the diffusion
# starts 25 up to keep the implant inside the cell.
draw::rect nwell 24 742 [expr {$width - 24}] $height
draw::rect metal1 0 0 $width 96
draw::rect psubdiff 40 25 [expr {$width - 40}] 89
draw::rect locali 48 40 [expr {$width - 48}] 74
draw::rect psubdiffcont 64 40 [expr {$width - 64}] 74
draw::rect viali 64 40 [expr {$width - 64}] 74
draw::rect metal1 0 922 $width $height
draw::rect nsubdiff 60 924 [expr {$width - 60}] 1006
draw::rect locali 68 948 [expr {$width - 68}] 982
draw::rect nsubdiffcont 84 948 [expr {$width - 84}] 982
draw::rect viali 84 948 [expr {$width - 84}] 982

# vss: source stripes down to the rail, long pfet gate through metal2
draw::rect metal1 1208 86 1254 150
draw::rect metal1 1852 86 1898 150
via1_tall 700 712
draw::rect metal2 674 16 726 744
draw::via1 700 48

# vdd
draw::rect metal1 1852 869 1898 932

# stack: diode_bottom gate to its drain
draw::rect metal1 1466 234 1494 312
draw::rect metal1 1456 266 1494 312

# clamp_gate: diode_top gate and drain, feed resistor drain, clamp gate
draw::rect metal1 1724 234 1752 312
draw::rect metal1 1714 266 1752 312
draw::rect metal1 66 582 94 785
draw::rect metal1 66 582 1650 628
draw::rect metal1 1590 266 1650 628

# ref and ref_b
draw::rect metal1 1908 266 1970 744
draw::rect metal1 1780 266 1842 744
draw::rect metal1 1998 234 2026 785
draw::rect metal1 1998 420 2062 484
draw::via1 2030 452
via1_tall 1811 452
draw::rect metal2 1811 426 2030 478

# Pins on metal2 up to the top edge
draw::rect metal1 100 300 164 364
draw::via1 132 332
draw::rect metal2 100 300 164 $height
draw::rect metal1 276 300 340 364
draw::via1 308 332
draw::rect metal2 276 300 340 $height
via1_tall 1939 556
draw::rect metal2 1913 524 1965 $height

# Ports
draw::port vdd 1 0 922 $width $height metal1
draw::port vss 2 0 0 $width 96 metal1
draw::port vrst 3 276 982 340 $height metal2
draw::port ref 4 1913 982 1965 $height metal2
draw::port vd 5 100 982 164 $height metal2

select top cell
gds write [file join [pwd] az_clamp.gds]
quit -noprompt
