# Tomtick reference step, drawn by reference_step_draw

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval reference_step {
    variable fets {}
    variable lands {}

    # Rows and rails, in 5 nm units, with the latch's rails so that the two
    # cells can stand side by side
    variable width 2260
    variable height 1438
    variable vss_top 96
    variable vdd_bottom 1313
    variable ndiff_bottom 150
    variable pbar_bottom 870
    variable nwell_bottom 857

    # Channel tracks on metal2, bottom to top. Nets that face each other
    # across one gap between columns land two tracks apart, since their via
    # pads are only 0.09 um apart sideways.
    variable tracks {
        to_vref 480 ref_b 480 to_vss 480
        vref 560 ref_late 560
        to_vref_b 640
        ref 720
        p2 800
    }
}

# One generated device with guard 0 and its gate contact facing the channel,
# placed as in the latch: nfets on a common diffusion bottom, pfets on a
# common gate contact bottom
proc reference_step::fet {name type w l x} {
    variable fets
    variable ndiff_bottom
    variable pbar_bottom
    set w [expr {round($w * 200)}]
    set l [expr {round($l * 200)}]
    if {$type eq "p"} {
        set bottom [expr {$pbar_bottom + 87}]
        set diff [list $bottom [expr {$bottom + $w}]]
        set bar [list $pbar_bottom [expr {$pbar_bottom + 46}]]
        set y [expr {$bottom + $w / 2 - 36}]
        set sides {topc 0 botc 1}
        set device pfet_01v8
    } else {
        set diff [list $ndiff_bottom [expr {$ndiff_bottom + $w}]]
        set bar [list [expr {$ndiff_bottom + $w + 32}] [expr {$ndiff_bottom + $w + 78}]]
        set y [expr {$ndiff_bottom + $w / 2 + 31}]
        set sides {topc 1 botc 0}
        set device [expr {$type eq "nlvt" ? "nfet_01v8_lvt" : "nfet_01v8"}]
    }
    set cell [draw::device $device w [expr {$w / 200.0}] l [expr {$l / 200.0}] nf 1 guard 0 {*}$sides]
    draw::place $cell $name $x $y
    set kind [expr {$type eq "p" ? "p" : "n"}]
    dict set fets $name [dict create type $kind x $x half [expr {$l / 2}] diff $diff bar $bar]
}

proc reference_step::get {name key} {
    variable fets
    return [dict get $fets $name $key]
}

# Horizontal extent of a source or drain stripe, or of the narrower line
# that runs past the gate contact
proc reference_step::span {name side {inset 6}} {
    set x [get $name x]
    set half [get $name half]
    if {$side eq "right"} {
        return [list [expr {$x + $half + $inset}] [expr {$x + $half + 52}]]
    }
    return [list [expr {$x - $half - 52}] [expr {$x - $half - $inset}]]
}

proc reference_step::middle {name} {
    lassign [get $name diff] y0 y1
    return [expr {($y0 + $y1) / 2}]
}

proc reference_step::to_rail {name side} {
    variable vss_top
    variable vdd_bottom
    lassign [span $name $side] x0 x1
    lassign [get $name diff] y0 y1
    if {[get $name type] eq "n"} {
        draw::rect metal1 $x0 [expr {$vss_top - 10}] $x1 $y0
    } else {
        draw::rect metal1 $x0 $y1 $x1 [expr {$vdd_bottom + 10}]
    }
}

proc reference_step::bridge {left right} {
    lassign [span $left right] x0
    lassign [span $right left] -> x1
    lassign [get $left diff] y0 y1
    draw::rect metal1 $x0 $y0 $x1 $y1
}

proc reference_step::land {net x0 x1} {
    variable tracks
    variable lands
    set y [dict get $tracks $net]
    draw::rect metal1 $x0 [expr {$y - 32}] $x1 [expr {$y + 32}]
    draw::rect via1 $x0 [expr {$y - 26}] $x1 [expr {$y + 26}]
    dict lappend lands $net $x0 $x1
}

# Source or drain line into the channel, on to a second device if given
proc reference_step::drain {name side net {other ""}} {
    variable tracks
    lassign [span $name $side 24] x0 x1
    set y [dict get $tracks $net]
    set ends [list [middle $name] [expr {$y - 32}] [expr {$y + 32}]]
    if {$other ne ""} {
        lappend ends [middle $other]
    }
    draw::rect metal1 $x0 [tcl::mathfunc::min {*}$ends] $x1 [tcl::mathfunc::max {*}$ends]
    if {$side eq "right"} {
        land $net $x0 [expr {$x0 + 52}]
    } else {
        land $net [expr {$x1 - 52}] $x1
    }
}

# Gate line from a contact into the channel, on to a second device if given
proc reference_step::gate {name net {other ""}} {
    variable tracks
    set x [get $name x]
    set y [dict get $tracks $net]
    set ends [concat [get $name bar] [expr {$y - 32}] [expr {$y + 32}]]
    if {$other ne ""} {
        lappend ends {*}[get $other bar]
    }
    draw::rect metal1 [expr {$x - 31}] [tcl::mathfunc::min {*}$ends] [expr {$x + 31}] [tcl::mathfunc::max {*}$ends]
    land $net [expr {$x - 26}] [expr {$x + 26}]
}

proc reference_step::track {net {left ""} {right ""}} {
    variable tracks
    variable lands
    set xs [dict get $lands $net]
    set y [dict get $tracks $net]
    set x0 [expr {$left eq "" ? [tcl::mathfunc::min {*}$xs] - 6 : $left}]
    set x1 [expr {$right eq "" ? [tcl::mathfunc::max {*}$xs] + 6 : $right}]
    draw::rect metal2 $x0 [expr {$y - 26}] $x1 [expr {$y + 26}]
    return [list $x0 [expr {$y - 26}] $x1 [expr {$y + 26}]]
}

proc reference_step::pin {net number layer area} {
    global reference_step_pins reference_step_pin_layers
    draw::port $net $number {*}$area $layer
    dict set reference_step_pins $net $area
    dict set reference_step_pin_layers $net $layer
}

proc reference_step::supplies {} {
    variable width
    variable height
    variable vss_top
    variable vdd_bottom
    variable nwell_bottom
    set right [expr {$width - 40}]

    draw::rect nwell 40 $nwell_bottom $right $height

    # The p-tap implant grows 25 units past its diffusion, so the diffusion
    # starts 25 up to keep the implant inside the cell.
    draw::rect metal1 0 0 $width $vss_top
    draw::rect psubdiff 40 25 $right 89
    draw::rect locali 48 40 [expr {$width - 48}] 74
    draw::rect psubdiffcont 64 40 [expr {$width - 64}] 74
    draw::rect viali 64 40 [expr {$width - 64}] 74

    draw::rect metal1 0 $vdd_bottom $width $height
    set top [expr {$height - 36}]
    draw::rect nsubdiff 76 [expr {$top - 82}] [expr {$width - 76}] $top
    draw::rect locali 84 [expr {$top - 58}] [expr {$width - 84}] [expr {$top - 24}]
    draw::rect nsubdiffcont 100 [expr {$top - 58}] [expr {$width - 100}] [expr {$top - 24}]
    draw::rect viali 100 [expr {$top - 58}] [expr {$width - 100}] [expr {$top - 24}]
}

proc reference_step_draw {} {
    global reference_step_pins reference_step_pin_layers
    set reference_step::fets {}
    set reference_step::lands {}
    set reference_step_pins {}
    set reference_step_pin_layers {}

    load reference_step -silent
    box values -100000 -100000 100000 100000
    select area
    delete
    select clear

    # Placement: one column a gate, the two switches where the pfet row is
    # empty at either end
    reference_step::fet xon_vref nlvt 1 0.5 160
    reference_step::fet xvrefp p 0.84 0.35 415
    reference_step::fet xvrefn n 0.42 0.35 415
    reference_step::fet xnandp1 p 0.42 0.35 655
    reference_step::fet xnandn1 n 0.84 0.35 655
    reference_step::fet xnandp2 p 0.42 0.35 895
    reference_step::fet xnandn2 n 0.84 0.35 895
    reference_step::fet xd2p p 0.42 0.35 1135
    reference_step::fet xd2n n 0.42 0.35 1135
    reference_step::fet xd1p p 0.42 0.35 1375
    reference_step::fet xd1n n 0.42 0.35 1375
    reference_step::fet xnorp1 p 0.84 0.35 1615
    reference_step::fet xnorn1 n 0.42 0.35 1615
    reference_step::fet xnorp2 p 0.84 0.35 1855
    reference_step::fet xnorn2 n 0.42 0.35 1855
    reference_step::fet xon_vss n 1 0.35 2095
    select clear

    # vdd and vss
    reference_step::supplies
    foreach name {xvrefp xvrefn xnandp1 xnorp1 xnorn1} {
        reference_step::to_rail $name left
    }
    foreach name {xnandp2 xnandn2 xd1p xd1n xd2p xd2n xnorn2 xon_vss} {
        reference_step::to_rail $name right
    }

    # Stack nodes and parallel drains
    reference_step::bridge xnandn1 xnandn2
    reference_step::bridge xnandp1 xnandp2
    reference_step::bridge xnorp1 xnorp2
    reference_step::bridge xnorn1 xnorn2

    # Delayed ref
    reference_step::gate xd1p ref xd1n
    reference_step::drain xd1p left ref_b xd1n
    reference_step::gate xd2p ref_b xd2n
    reference_step::drain xd2p left ref_late xd2n

    # Gates into the vref switch
    reference_step::gate xnandp1 ref xnandn1
    reference_step::gate xnandp2 ref_late xnandn2
    reference_step::drain xnandn1 left to_vref_b
    reference_step::drain xnandp1 right to_vref_b
    reference_step::gate xvrefp to_vref_b xvrefn
    reference_step::drain xvrefp right to_vref xvrefn

    # Gates into the vss switch
    reference_step::gate xnorp1 ref xnorn1
    reference_step::gate xnorp2 ref_late xnorn2
    reference_step::drain xnorn1 right to_vss
    reference_step::drain xnorp2 right to_vss

    # Switches
    reference_step::gate xon_vref to_vref
    reference_step::gate xon_vss to_vss
    reference_step::drain xon_vref left vref
    reference_step::drain xon_vref right p2
    reference_step::drain xon_vss left p2

    # Tracks and pins
    foreach net {to_vref ref_b to_vss ref_late to_vref_b} {
        reference_step::track $net
    }
    set width $reference_step::width
    set vref [reference_step::track vref 0]
    set ref [reference_step::track ref "" $width]
    set p2 [reference_step::track p2]

    reference_step::pin vdd 1 metal1 [list 0 $reference_step::vdd_bottom $width $reference_step::height]
    reference_step::pin vss 2 metal1 [list 0 0 $width $reference_step::vss_top]
    lassign $vref x0 y0 x1 y1
    reference_step::pin vref 3 metal2 [list 0 $y0 [expr {min($x1, 100)}] $y1]
    lassign $ref x0 y0 x1 y1
    reference_step::pin ref 4 metal2 [list [expr {$width - 100}] $y0 $width $y1]
    reference_step::pin p2 5 metal2 $p2
    select clear
    box values 0 0 0 0
}
