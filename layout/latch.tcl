# Tomtick comparator output latch, drawn by latch_draw

namespace eval latch {
    variable fets {}
    variable lands {}

    # Rows and rails, in 5 nm units
    variable width 3250
    variable height 1438
    variable vss_top 96
    variable vdd_bottom 1313
    variable ndiff_bottom 150
    variable pbar_bottom 836
    variable nwell_bottom 823

    # Channel tracks on metal2, bottom to top. Shared tracks hold nets
    # whose spans do not overlap.
    variable tracks {in 456 enable 456 cross 456 state 536 pd 616 rst 696 disable 776 back 776}
}

proc latch::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# One generated device with guard 0 and its gate contact facing the channel.
# Nfets stand on a common diffusion bottom, pfets on a common gate contact
# bottom. The generator centres the cell on its bounding box, so with one
# gate contact the diffusion sits 31 units below an nfet's origin and 36
# above a pfet's. The contact is 46 high, 32 above or 41 below the diffusion.
proc latch::fet {name type w l x} {
    variable fets
    variable ndiff_bottom
    variable pbar_bottom
    set w [expr {round($w * 200)}]
    set l [expr {round($l * 200)}]
    if {$type eq "n"} {
        set diff [list $ndiff_bottom [expr {$ndiff_bottom + $w}]]
        set bar [list [expr {$ndiff_bottom + $w + 32}] [expr {$ndiff_bottom + $w + 78}]]
        set y [expr {$ndiff_bottom + $w / 2 + 31}]
        set sides {topc 1 botc 0}
    } else {
        set bottom [expr {$pbar_bottom + 87}]
        set diff [list $bottom [expr {$bottom + $w}]]
        set bar [list $pbar_bottom [expr {$pbar_bottom + 46}]]
        set y [expr {$bottom + $w / 2 - 36}]
        set sides {topc 0 botc 1}
    }
    set device sky130_fd_pr__${type}fet_01v8
    set params [dict merge [sky130::${device}_defaults] \
        [list w [expr {$w / 200.0}] l [expr {$l / 200.0}] nf 1 guard 0] $sides]
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
    dict set fets $name [dict create type $type x $x half [expr {$l / 2}] diff $diff bar $bar]
}

proc latch::get {name key} {
    variable fets
    return [dict get $fets $name $key]
}

# Horizontal extent of a device's source or drain stripe, or of the narrower
# line that runs past its gate contact at the minimum metal1 spacing
proc latch::span {name side {inset 6}} {
    set x [get $name x]
    set half [get $name half]
    if {$side eq "right"} {
        return [list [expr {$x + $half + $inset}] [expr {$x + $half + 52}]]
    }
    return [list [expr {$x - $half - 52}] [expr {$x - $half - $inset}]]
}

proc latch::middle {name} {
    lassign [get $name diff] y0 y1
    return [expr {($y0 + $y1) / 2}]
}

proc latch::to_rail {name side} {
    variable vss_top
    variable vdd_bottom
    lassign [span $name $side] x0 x1
    lassign [get $name diff] y0 y1
    if {[get $name type] eq "n"} {
        rect metal1 $x0 [expr {$vss_top - 10}] $x1 $y0
    } else {
        rect metal1 $x0 $y1 $x1 [expr {$vdd_bottom + 10}]
    }
}

proc latch::bridge {left right} {
    lassign [span $left right] x0
    lassign [span $right left] -> x1
    lassign [get $left diff] y0 y1
    rect metal1 $x0 $y0 $x1 $y1
}

# Drain line from a device into the channel, on to a second device if given
proc latch::drain {name side net {other ""}} {
    variable tracks
    lassign [span $name $side 24] x0 x1
    set y [dict get $tracks $net]
    set ends [list [middle $name] [expr {$y - 32}] [expr {$y + 32}]]
    if {$other ne ""} {
        lappend ends [middle $other]
    }
    rect metal1 $x0 [tcl::mathfunc::min {*}$ends] $x1 [tcl::mathfunc::max {*}$ends]
    if {$side eq "right"} {
        land $net $x0 [expr {$x0 + 52}]
    } else {
        land $net [expr {$x1 - 52}] $x1
    }
}

# Gate line from a device's contact into the channel, on to a second device
# if given
proc latch::gate {name net {other ""}} {
    variable tracks
    set x [get $name x]
    set y [dict get $tracks $net]
    set ends [concat [get $name bar] [expr {$y - 32}] [expr {$y + 32}]]
    if {$other ne ""} {
        lappend ends {*}[get $other bar]
    }
    rect metal1 [expr {$x - 31}] [tcl::mathfunc::min {*}$ends] [expr {$x + 31}] [tcl::mathfunc::max {*}$ends]
    land $net [expr {$x - 26}] [expr {$x + 26}]
}

# Via1 from a metal1 line up to its net's track
proc latch::land {net x0 x1} {
    variable tracks
    variable lands
    set y [dict get $tracks $net]
    rect metal1 $x0 [expr {$y - 32}] $x1 [expr {$y + 32}]
    rect via1 $x0 [expr {$y - 26}] $x1 [expr {$y + 26}]
    dict lappend lands $net $x0 $x1
}

proc latch::track {net {left ""} {right ""}} {
    variable tracks
    variable lands
    set xs [dict get $lands $net]
    set y [dict get $tracks $net]
    set x0 [expr {$left eq "" ? [tcl::mathfunc::min {*}$xs] - 6 : $left}]
    set x1 [expr {$right eq "" ? [tcl::mathfunc::max {*}$xs] + 6 : $right}]
    rect metal2 $x0 [expr {$y - 26}] $x1 [expr {$y + 26}]
    return [list $x0 [expr {$y - 26}] $x1 [expr {$y + 26}]]
}

proc latch::pin {net number layer area} {
    global latch_pins latch_pin_layers
    box values {*}$area
    label $net FreeSans 16 0 0 0 center $layer
    port make $number
    dict set latch_pins $net $area
    dict set latch_pin_layers $net $layer
}

proc latch::supplies {} {
    variable width
    variable height
    variable vss_top
    variable vdd_bottom
    variable nwell_bottom
    set right [expr {$width - 40}]

    rect nwell 40 $nwell_bottom $right $height

    # The tap's p implant grows 25 units past its diffusion, so the
    # diffusion starts 25 up to keep the implant inside the cell.
    rect metal1 0 0 $width $vss_top
    rect psubdiff 40 25 $right 89
    rect locali 48 40 [expr {$width - 48}] 74
    rect psubdiffcont 64 40 [expr {$width - 64}] 74
    rect viali 64 40 [expr {$width - 64}] 74

    rect metal1 0 $vdd_bottom $width $height
    set top [expr {$height - 36}]
    rect nsubdiff 76 [expr {$top - 82}] [expr {$width - 76}] $top
    rect locali 84 [expr {$top - 58}] [expr {$width - 84}] [expr {$top - 24}]
    rect nsubdiffcont 100 [expr {$top - 58}] [expr {$width - 100}] [expr {$top - 24}]
    rect viali 100 [expr {$top - 58}] [expr {$width - 100}] [expr {$top - 24}]
}

proc latch_draw {} {
    global latch_pins latch_pin_layers
    set latch::fets {}
    set latch::lands {}
    set latch_pins {}
    set latch_pin_layers {}

    load latch -silent
    box values -100000 -100000 100000 100000
    select area
    delete
    select clear

    # Placement: one column a gate, pfets above the channel, nfets below
    latch::fet xpark n 0.42 0.35 180
    latch::fet xinvp1 p 1.68 0.35 420
    latch::fet xinvn1 n 0.84 0.35 420
    latch::fet xinvp2 p 1.68 0.35 660
    latch::fet xinvn2 n 0.84 0.35 660
    latch::fet xclear n 0.84 0.35 900
    latch::fet xenp1 p 0.84 0.35 1140
    latch::fet xenn1 n 0.42 0.35 1140
    latch::fet xenp2 p 0.84 0.35 1380
    latch::fet xenn2 n 0.42 0.35 1380
    latch::fet xdisp p 0.84 0.35 1620
    latch::fet xdisn n 0.42 0.35 1620
    latch::fet xfwdp p 0.84 0.35 1860
    latch::fet xfwdn n 0.42 0.35 1860
    latch::fet xkeepp p 0.42 4 2465
    latch::fet xkeepn n 0.42 4 2465
    latch::fet xoutp p 1.26 0.35 3070
    latch::fet xoutn n 0.84 0.35 3070
    select clear

    # vdd and vss
    latch::supplies
    foreach name {xpark xinvp1 xinvn1 xenp1 xenn1 xenn2 xdisp xdisn xfwdp xfwdn
                  xkeepp xkeepn xoutp xoutn} {
        latch::to_rail $name left
    }
    latch::to_rail xclear right

    # Stack nodes
    latch::bridge xenp1 xenp2
    latch::bridge xinvp1 xinvp2
    latch::bridge xinvn1 xinvn2

    # pd and rst
    latch::gate xenp1 pd xenn1
    latch::gate xpark pd
    latch::gate xenp2 rst xenn2
    latch::gate xclear rst

    # in
    latch::gate xinvp1 in xinvn1
    latch::drain xpark right in

    # enable and disable
    latch::drain xenn1 right enable
    latch::drain xenp2 right enable xenn2
    latch::gate xdisp enable xdisn
    latch::gate xinvn2 enable
    latch::drain xdisp right disable xdisn
    latch::gate xinvp2 disable

    # state, back and cross
    latch::drain xinvp2 right state xinvn2
    latch::bridge xinvn2 xclear
    latch::gate xfwdp state xfwdn
    latch::drain xkeepp right state xkeepn
    latch::drain xfwdp right back xfwdn
    latch::gate xkeepp back xkeepn
    latch::gate xoutp back xoutn
    latch::drain xoutp right cross xoutn

    # Tracks and pins
    foreach net {enable disable state back} {
        latch::track $net
    }
    set width $latch::width
    lassign [latch::track in 0] -> in0 -> in1
    lassign [latch::track pd 0] -> pd0 -> pd1
    lassign [latch::track rst 0] -> rst0 -> rst1
    lassign [latch::track cross "" $width] -> cross0 -> cross1

    latch::pin vdd 1 metal1 [list 0 $latch::vdd_bottom $width $latch::height]
    latch::pin vss 2 metal1 [list 0 0 $width $latch::vss_top]
    latch::pin in 3 metal2 [list 0 $in0 100 $in1]
    latch::pin pd 4 metal2 [list 0 $pd0 100 $pd1]
    latch::pin rst 5 metal2 [list 0 $rst0 100 $rst1]
    latch::pin cross 6 metal2 [list [expr {$width - 100}] $cross0 $width $cross1]
    select clear
    box values 0 0 0 0
}
