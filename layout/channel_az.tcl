# Tomtick auto-zero channel layout
# Coordinates are in Magic's internal units (5 nm).

drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set gds_folder [file normalize [file join $here .. build gds]]


# Blocks, read from their GDS
# Label centres can fall on half units; rounding them keeps the 5 nm grid.
gds rescale false
foreach block {reset_switch integration_cap az_clamp comparator_az} {
    gds read [file join $gds_folder $block.gds]
}

# A child's pin as {x0 y0 x1 y1 layer}, in its own coordinates
proc child_pin {cell net} {
    load $cell
    box values 0 0 0 0
    select clear
    findlabel $net
    set area [box values]
    select area label
    set layer [lindex [setlabel layer] 0]
    if {[lsearch -exact [setlabel text] $net] < 0} {
        error "no pin $net in $cell"
    }
    select clear
    return [concat $area $layer]
}

# Placement: the child's origin goes to (x, y); a flipped child is mirrored
# left to right about that point.
set placed {}
proc place {cell name x y {flip 0}} {
    global placed
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
    dict set placed $name [list $cell $x $y $flip]
}

proc pin_at {name net} {
    global placed
    lassign [dict get $placed $name] cell x y flip
    lassign [child_pin $cell $net] x0 y0 x1 y1 layer
    load channel_az
    if {$flip} {
        return [list [expr {$x - $x1}] [expr {$y0 + $y}] [expr {$x - $x0}] [expr {$y1 + $y}] $layer]
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}] $layer]
}

proc middle {a b} {
    return [expr {($a + $b) / 2}]
}

# Metal1 line of the given width centred on x
proc column {x y0 y1 {half 30}} {
    draw::rect metal1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Floor plan
# The lower row (clamp, sink, reset switch) stands on the vss rail, the
# shared lines run above it, and the comparator hangs from the vdd rail. The
# capacitor sits over the clamp and the lines. A side column left of the
# comparator carries the clamp's vdd, vref and vd. MIM plates keep 1.2 um
# (capm 1.34 um) from other metal3, which sets the capacitor's place, the
# comparator's height and the vd via stack's distance from the plate.
set margin 150
set rail 96
set comparator_bottom 2450
set comparator_left 600
set tracks {nbias 1335 vrst 1475 vref 1615 rst 1755 ref 1895 az 2035}
set lower_via 1122
set vd_line 1208
set upper_via 2125
set pad_level 600
set vd_column 282
set vref_column 460
set vdd_strap {150 220}

# The comparator's rails set its size. It is mirrored if inp is on its right.
lassign [child_pin comparator_az vss] comparator_x0 comparator_y0
lassign [child_pin comparator_az vdd] -> -> comparator_x1 comparator_y1
lassign [child_pin comparator_az inp] inp_x0
set comparator_flip [expr {$inp_x0 > ($comparator_x0 + $comparator_x1) / 2}]
set comparator_width [expr {$comparator_x1 - $comparator_x0}]
set width [expr {$comparator_left + $comparator_width + $margin}]
set width [expr {(($width + 19) / 20) * 20}]
set height [expr {$comparator_bottom + $comparator_y1 - $comparator_y0}]

load channel_az -silent
box values 0 0 0 0

# Comparator
if {$comparator_flip} {
    place comparator_az xcomp [expr {$comparator_left + $comparator_x1}] [expr {$comparator_bottom - $comparator_y0}] 1
} else {
    place comparator_az xcomp [expr {$comparator_left - $comparator_x0}] [expr {$comparator_bottom - $comparator_y0}]
}

# Lower row
set clamp_x 150
set clamp_y 20
place az_clamp xclamp $clamp_x $clamp_y
set capacitor_x 1758
set capacitor_y 1160
place integration_cap xcap $capacitor_x $capacitor_y

# Reset switch right of the comparator's pd column, its guard ring on the
# vss rail. The switch is 11.5 um long, so it only fits in the row's right
# half, between the pd and cross columns.
set reset_x 6300
set reset_y 262
set reset_half 1150
foreach {net side} {pd left cross right} {
    lassign [pin_at xcomp $net] x0 -> x1
    if {($side eq "left" && $x1 + 100 > $reset_x - $reset_half)
            || ($side eq "right" && $x0 - 100 < $reset_x + $reset_half + 100)} {
        error "comparator pin $net over the reset switch"
    }
}
place reset_switch xreset $reset_x $reset_y

# Sink under the comparator's ibias pin, its drain stripe 438 units right
# of its origin
lassign [pin_at xcomp ibias] ibias_x0 -> ibias_x1
set ibias_x [middle $ibias_x0 $ibias_x1]
set sink_y 400
set sink_x [expr {$ibias_x - 438}]
if {$sink_x - 600 < $capacitor_x + 1100} {
    error "ibias pin over the capacitor's vss via"
}
set sink [draw::device nfet_01v8 w 2 l 4 nf 1 topc 1 botc 0 viagb 100]
load channel_az
place $sink xsink $sink_x $sink_y

# Rails and shared lines
draw::rect metal1 0 0 $width $rail
draw::rect metal1 0 [expr {$height - $rail}] $width $height
foreach {net y} $tracks {
    draw::rect metal2 0 [expr {$y - 30}] $width [expr {$y + 30}]
}

proc track {net} {
    global tracks
    return [dict get $tracks $net]
}

# vdd: strap down the side column onto the clamp's rail
lassign $vdd_strap strap_x0 strap_x1
draw::rect metal1 $strap_x0 1000 $strap_x1 $height

# vss straps take the widest gaps left between the lower row and the
# comparator's pin columns
proc straps {} {
    global reset_x reset_half capacitor_x sink_x width margin
    set taken [list [list 0 [expr {$capacitor_x + 1100}]] \
        [list [expr {$sink_x - 650}] [expr {$sink_x + 650}]] \
        [list [expr {$reset_x - $reset_half}] [expr {$reset_x + $reset_half + 100}]] \
        [list [expr {$width - $margin - 50}] $width]]
    foreach net {ibias pd rst az ref cross} {
        lassign [pin_at xcomp $net] x0 -> x1
        lappend taken [list [expr {$x0 - 100}] [expr {$x1 + 100}]]
    }
    set gaps {}
    set edge 0
    foreach span [lsort -integer -index 0 $taken] {
        lassign $span x0 x1
        if {$x0 - $edge >= 300} {
            lappend gaps [list [expr {$x0 - $edge}] [expr {($x0 + $edge) / 2}]]
        }
        set edge [expr {max($edge, $x1)}]
    }
    return [lmap gap [lrange [lsort -integer -decreasing -index 0 $gaps] 0 1] {lindex $gap 1}]
}

# vss: capacitor bottom plate (on its contact strip), comparator rail and
# straps
draw::via2 2680 220
draw::via1 2680 220
draw::rect metal1 2648 $rail 2712 252
lassign [pin_at xcomp vss] -> -> -> vss_top
foreach x [list [expr {$reset_x + $reset_half + 50}] {*}[straps]] {
    draw::rect metal1 [expr {$x - 50}] 0 [expr {$x + 50}] $vss_top
}

# Clamp pins: vrst and ref up to their lines
foreach {net} {vrst ref} {
    lassign [pin_at xclamp $net] x0 y0 x1 y1
    set x [middle $x0 $x1]
    draw::rect metal2 $x0 $y1 $x1 [expr {$lower_via + 32}]
    draw::via1 $x $lower_via
    column $x $lower_via [track $net]
    draw::via1 $x [track $net]
}

# vd: clamp and reset switch on one metal2 line, up to metal4 at the side
# column, on to the capacitor's top plate and the comparator's inp
lassign [pin_at xclamp vd] x0 y0 x1 y1
draw::rect metal2 $x0 $y1 $x1 [expr {$vd_line + 26}]
lassign [pin_at xreset vd] x0 y0 x1 y1
set reset_vd [expr {$x1 - 14}]
draw::rect metal1 [expr {$x1 - 28}] $y1 $x1 760
column $reset_vd 760 $vd_line
draw::via1 $reset_vd $vd_line
draw::rect metal2 $vd_column [expr {$vd_line - 26}] [expr {$reset_vd + 32}] [expr {$vd_line + 26}]
draw::via2 $vd_column $vd_line
draw::via3 $vd_column $vd_line
draw::rect metal4 [expr {$vd_column - 50}] [expr {$vd_line - 50}] [expr {$capacitor_x - 1000}] [expr {$vd_line + 50}]

lassign [pin_at xcomp inp] x0 y0 x1 y1 layer
set inp_y [expr {min([middle $y0 $y1], $y0 + 50)}]
switch $layer {
    metal2 {
        draw::rect metal2 [expr {$vd_column - 37}] [expr {$inp_y - 26}] $x1 [expr {$inp_y + 26}]
        draw::via2 $vd_column $inp_y
    }
    metal3 {
        draw::rect metal3 [expr {$vd_column - 50}] [expr {$inp_y - 50}] $x1 [expr {$inp_y + 50}]
    }
    default {
        error "inp on $layer"
    }
}
draw::via3 $vd_column $inp_y
draw::rect metal4 [expr {$vd_column - 30}] $vd_line [expr {$vd_column + 30}] $inp_y

# Reset switch: vrst and rst up to their lines
lassign [pin_at xreset vrst] x0 y0 x1 y1
draw::rect metal1 $x0 $y1 [expr {$x0 + 28}] 760
column [expr {$x0 + 16}] 760 [track vrst]
draw::via1 [expr {$x0 + 16}] [track vrst]
lassign [pin_at xreset rst] x0 y0 x1 y1
column $reset_x $y0 [track rst]
draw::via1 $reset_x [track rst]

# vref from the comparator's side pin
lassign [pin_at xcomp vref] x0 y0 x1 y1 layer
if {$layer ne "metal2"} {
    error "vref on $layer"
}
set vref_y [middle $y0 $y1]
draw::rect metal2 [expr {$vref_column - 32}] [expr {$vref_y - 26}] $x1 [expr {$vref_y + 26}]
draw::via1 $vref_column $vref_y
column $vref_column $vref_y [track vref]
draw::via1 $vref_column [track vref]

# Comparator pins along its bottom edge, on metal2
foreach net {ibias pd rst az ref cross} {
    lassign [pin_at xcomp $net] -> y0 -> -> layer
    if {$layer ne "metal2" || $y0 > $comparator_bottom + 100} {
        error "comparator pin $net is not on metal2 at the bottom edge"
    }
}
foreach net {rst ref} {
    lassign [pin_at xcomp $net] x0 y0 x1 y1
    set x [middle $x0 $x1]
    draw::rect metal2 $x0 [expr {$upper_via - 32}] $x1 $y1
    draw::via1 $x $upper_via
    column $x $upper_via [track $net]
    draw::via1 $x [track $net]
}
lassign [pin_at xcomp az] x0 y0 x1 y1
draw::rect metal2 $x0 [track az] $x1 $y1

# ibias down to the sink's drain, nbias up from its gate
lassign [pin_at xcomp ibias] x0 y0 x1 y1
draw::rect metal2 $x0 [expr {$upper_via - 32}] $x1 $y1
draw::via1 $ibias_x $upper_via
draw::rect metal1 [expr {$sink_x + 424}] [expr {$sink_y + 160}] [expr {$sink_x + 452}] [expr {$sink_y + 300}]
column $ibias_x [expr {$sink_y + 300}] $upper_via
set nbias_x [expr {$sink_x - 200}]
column $nbias_x [expr {$sink_y + 201}] [track nbias]
draw::via1 $nbias_x [track nbias]
draw::rect metal1 [expr {$sink_x - 452}] [expr {$sink_y - 303}] [expr {$sink_x - 406}] [expr {$sink_y - 231}]

# pd and cross on metal4 pads in the lower row, clear of every MIM
foreach net {pd cross} {
    lassign [pin_at xcomp $net] x0 y0 x1 y1
    set x [middle $x0 $x1]
    draw::rect metal2 $x0 [expr {$upper_via - 32}] $x1 $y1
    draw::via1 $x $upper_via
    column $x $upper_via $pad_level
    draw::via1 $x $pad_level
    draw::via2 $x $pad_level
    draw::via3 $x $pad_level
    dict set pads $net [list [expr {$x - 50}] [expr {$pad_level - 50}] [expr {$x + 50}] [expr {$pad_level + 50}]]
}

# Ports
set number 1
foreach net {vdd vss vrst rst pd vref nbias az ref vd cross} {
    switch $net {
        vdd {draw::port vdd $number 0 [expr {$height - $rail}] $width $height metal1}
        vss {draw::port vss $number 0 0 $width $rail metal1}
        pd - cross {draw::port $net $number {*}[dict get $pads $net] metal4}
        vd {draw::port vd $number [expr {$capacitor_x - 200}] [expr {$capacitor_y - 200}] [expr {$capacitor_x + 200}] [expr {$capacitor_y + 200}] metal4}
        default {
            set y [track $net]
            draw::port $net $number 0 [expr {$y - 30}] $width [expr {$y + 30}] metal2
        }
    }
    incr number
}

select top cell
gds write [file join [pwd] channel_az.gds]
quit -noprompt
