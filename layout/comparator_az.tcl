# Tomtick auto-zero comparator layout
# Run from an empty folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc comparator_az.tcl
# Coordinates are in Magic's internal units (5 nm).

drc off
snap internal

# Magic names a generated device by a short hash of its parameter values,
# and two parameter sets can hash alike, the second one then being drawn
# into the first one's cell. Every device of this run is checked for that.
rename magic::gencell_makecell magic::gencell_makecell_unchecked
proc magic::gencell_makecell {fullname args} {
    set basename [namespace tail $fullname]
    set library [namespace qualifiers $fullname]
    set parameters [magic::gencell_defaults $basename $library [dict create {*}$args]]
    set name ${basename}_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $name] >= 0
            && [cellname property $name parameters] ne $parameters} {
        error "$name holds other parameters than {$args}"
    }
    return [magic::gencell_makecell_unchecked $fullname {*}$args]
}

set here [file dirname [file normalize [info script]]]
foreach library {draw latch preamp_az reference_step} {
    source [file join $here $library.tcl]
}

namespace eval comparator_az {
    variable lands {}

    variable width 8100
    variable preamp_x 300
    variable preamp_y 3700
    variable latch_x 4850

    # Rails of the latch band, widened up to the pfet row's rings
    variable vss_top 96
    variable vdd_bottom 1313
    variable vdd_top 1500

    # pfet row stands on its ring bottoms, nfet row hangs from its ring tops
    variable pfet_bottom 1460
    variable nfet_top 3650

    # Channel tracks on metal2, 0.5 um apart so that via2 pads fit
    variable tracks {gain 2280 clear 2380 clear_b 2480 pd 2580 pdb 2680 ibias 2780 vbp 2880}

    # Metal3 columns between the reference step and the latch
    variable columns {ref 2400 rst 2756 ibias 4210 pd 4370 clear 4530 gain 4690}
}

proc comparator_az::track {net} {
    variable tracks
    return [dict get $tracks $net]
}

proc comparator_az::column {net} {
    variable columns
    return [dict get $columns $net]
}

# Metal1 landing and via1 on a track, as in the latch
proc comparator_az::land {net x} {
    variable lands
    set y [track $net]
    draw::rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    draw::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    dict lappend lands $net [expr {$x - 32}] [expr {$x + 32}]
}

# Via2 from a metal3 column down to a track
proc comparator_az::drop_in {net x} {
    variable lands
    draw::via2 $x [track $net]
    dict lappend lands $net [expr {$x - 37}] [expr {$x + 37}]
}

# Track over every landing of its net, and on to x if given
proc comparator_az::wire {net {x ""}} {
    variable lands
    set xs [dict get $lands $net]
    if {$x ne ""} {
        lappend xs $x
    }
    set y [track $net]
    draw::rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 26}] [tcl::mathfunc::max {*}$xs] [expr {$y + 26}]
}

# Vertical metal1 line, x0 to x1 wide
proc comparator_az::drop {x0 x1 y0 y1} {
    draw::rect metal1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
}

# Metal3 column from y0 to y1 at x, 0.3 um wide
proc comparator_az::riser {x y0 y1} {
    draw::rect metal3 [expr {$x - 30}] [expr {min($y0, $y1)}] [expr {$x + 30}] [expr {max($y0, $y1)}]
}

# Via stack from metal1 to metal3
proc comparator_az::stack {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
}

proc comparator_az::sub_pin {pins offset net} {
    lassign [dict get $pins $net] x0 y0 x1 y1
    lassign $offset dx dy
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc comparator_az::port {name number area layer} {
    box values {*}$area
    label $name FreeSans 16 0 0 0 center $layer
    magic::port make $number
}

# Sub-cells
latch_draw
reference_step_draw
preamp_az_draw

namespace eval comparator_az {
    load comparator_az -silent
    box values 0 0 0 0

    # Devices
    # The L = 20 um NOR pull-ups lie along the row, one above the other: the
    # lower has its gate contact below, for rst from underneath, and the
    # upper above, for ref from the channel. Each has its own ring, with a
    # vdd poly and metal1 line between the two, because their gates would
    # otherwise couple rst onto ref.
    # Where rings abut, only one of them carries metal1 on its rail side,
    # since the mcon rows of two rings do not line up where they overlap.
    # The other devices reach the rail on their own drops.
    set long_lower [draw::device pfet_01v8 w 0.42 l 20 topc 0 viagb 100]
    set long_upper [draw::device pfet_01v8 w 0.42 l 20 botc 0]
    set bias_unit [draw::device pfet_01v8 w 2 l 2 botc 0 viagb 100]
    set switch_p [draw::device pfet_01v8 w 0.42 l 0.35 botc 0 viagb 100]
    set switch_p_edge [draw::device pfet_01v8 w 0.42 l 0.35 botc 0 grc 0]
    set switch_n [draw::device nfet_01v8 w 0.42 l 0.35 topc 0]
    set switch_n_edge [draw::device nfet_01v8 w 0.42 l 0.35 topc 0 grc 0]
    set switch_n_tied [draw::device nfet_01v8 w 0.42 l 0.35 topc 0 viagt 100]
    set switch_n_low [draw::device nfet_01v8 w 0.42 l 0.35 botc 0 viagb 100]
    set park [draw::device nfet_01v8 w 1 l 0.35 topc 0 viagt 100 grc 0]
    set pass [draw::device nfet_01v8 w 2 l 0.35 topc 0]
    set delay [draw::device nfet_01v8 w 2 l 2 topc 0 viagt 100]
    set amp [draw::device nfet_01v8 w 0.42 l 1 botc 0 viagt 100]
}

namespace eval comparator_az {
    lassign [dict get $preamp_az_pins out] x0 y0 x1 y1
    set amp_x [expr {$preamp_x + ($x0 + $x1) / 2}]
    lassign [dict get $preamp_az_pins az] x0 y0 x1 y1
    set az_x [expr {$preamp_x + ($x0 + $x1) / 2}]

    # Placement
    draw::place reference_step xstep 0 0
    draw::place latch xlatch $latch_x 0
    draw::place preamp_az xpre $preamp_x $preamp_y

    set lower_y [expr {$pfet_bottom + 190}]
    set upper_y [expr {$lower_y + 496}]
    set switch_y [expr {$pfet_bottom + 190}]
    set unit_y [expr {$pfet_bottom + 348}]
    draw::place $long_lower xclear_norp1 2360 $lower_y
    draw::place $long_upper xclear_norp2 2360 $upper_y
    draw::place $switch_p xclear_invp 4900 $switch_y
    draw::place $switch_p xbias_xinvp 5441 $switch_y
    draw::place $switch_p_edge xbias_xpullup 5797 $switch_y
    draw::place $bias_unit xbias_xdiode 6318 $unit_y
    draw::place $bias_unit xgain_xload1 7004 $unit_y
    draw::place $bias_unit xgain_xload2 7690 $unit_y

    set switch_n_y [expr {$nfet_top - 185}]
    set park_y [expr {$nfet_top - 243}]
    set wide_y [expr {$nfet_top - 343}]
    draw::place $delay xclear_delay 1785 $wide_y
    draw::place $switch_n_tied xclear_norn2 2400 $switch_n_y
    draw::place $switch_n xclear_invn 3112 $switch_n_y
    set pass_x [expr {$amp_x - 563}]
    set park_x [expr {$pass_x - 356}]
    set invn_x [expr {$park_x - 356}]
    draw::place $switch_n_edge xbias_xinvn $invn_x $switch_n_y
    draw::place $park xbias_xpark $park_x $park_y
    draw::place $pass xbias_xpass $pass_x $wide_y
    draw::place $amp xgain_xamp $amp_x $switch_n_y

    # The rst input of the NOR sits in the bottom band over its own pin, so
    # that rst never rises past the lower pull-up.
    set rst_n_y 240
    draw::place $switch_n_low xclear_norn1 [column rst] $rst_n_y
    select clear

    # Wells and rails
    # One n-well under the whole pfet row, joined to the latch band's wells
    draw::rect nwell 164 1424 8086 2400
    draw::rect metal1 0 0 $width $vss_top
    draw::rect metal1 0 $vdd_bottom $width $vdd_top
    set rail_bottom [expr {$nfet_top - 40}]
    draw::rect metal1 88 $rail_bottom [expr {$preamp_x + 7500}] [expr {$preamp_y + 96}]
    set top [expr {$preamp_y + 10280}]
    draw::rect metal1 0 [expr {$top - 96}] $width $top

    # vdd strap down the left edge to the latch band's rail, and a vss strap
    # on metal4 beside it from the bottom rail to the preamp's
    draw::rect metal1 0 $vdd_bottom 60 $top
    foreach y [list 50 [expr {$preamp_y + 48}]] {
        stack 120 $y
        draw::via3 120 $y
    }
    draw::rect metal4 90 50 150 [expr {$preamp_y + 48}]

    # Pull-up sources
    # The lower L = 20 um pull-up has its gate contact below, so its source
    # leaves sideways to a drop beyond the ring.
    draw::rect metal1 4366 [expr {$lower_y - 6}] 4590 [expr {$lower_y + 78}]
    drop 4540 4590 $vdd_bottom [expr {$lower_y + 78}]
    foreach x {4941 5482 5710} {
        drop $x [expr {$x + 46}] $pfet_bottom [expr {$switch_y - 78}]
    }
    foreach x {6524 6752 7896} {
        drop $x [expr {$x + 46}] $pfet_bottom [expr {$unit_y - 236}]
    }


    # nfet sources
    foreach x {1533 1991} {
        drop $x [expr {$x + 46}] [expr {$wide_y + 231}] $rail_bottom
    }
    foreach x [list 2313 3025 [expr {$invn_x + 41}]] {
        drop $x [expr {$x + 46}] [expr {$switch_n_y + 73}] $rail_bottom
    }
    drop [expr {$park_x - 87}] [expr {$park_x - 41}] [expr {$park_y + 131}] $rail_bottom
    set amp_source [expr {$amp_x - 318}]
    draw::rect metal1 $amp_source [expr {$switch_n_y - 65}] [expr {$amp_x - 106}] [expr {$switch_n_y + 5}]
    drop $amp_source [expr {$amp_source + 30}] [expr {$switch_n_y - 65}] $rail_bottom

    # clear_b: upper pull-up drain, NOR drains, delay gate, inverter gates
    draw::rect metal1 4366 [expr {$upper_y - 78}] 4590 [expr {$upper_y + 6}]
    drop 4540 4590 [expr {$upper_y - 78}] [expr {[track clear_b] + 32}]
    land clear_b 4565
    draw::rect metal1 2441 [expr {$switch_n_y - 5}] 2608 [expr {$switch_n_y + 65}]
    drop 2548 2608 [expr {[track clear_b] - 32}] [expr {$switch_n_y + 65}]
    land clear_b 2578
    drop 1754 1816 [expr {[track clear_b] - 32}] [expr {$wide_y - 201}]
    land clear_b 1785
    drop 3081 3143 [expr {[track clear_b] - 32}] [expr {$switch_n_y - 43}]
    land clear_b 3112
    drop 4869 4931 [expr {$switch_y + 47}] [expr {[track clear_b] + 32}]
    land clear_b 4900
    wire clear_b

    # clear: inverter drains to the latch's rst pin
    draw::rect metal1 3153 [expr {$switch_n_y - 5}] 3350 [expr {$switch_n_y + 65}]
    drop 3320 3350 [expr {[track clear] - 32}] [expr {$switch_n_y + 65}]
    land clear 3335
    draw::rect metal1 4650 [expr {$switch_y - 70}] 4859 [expr {$switch_y}]
    drop 4650 4680 [expr {$switch_y - 70}] [expr {[track clear] + 32}]
    land clear 4665
    drop_in clear [column clear]
    wire clear

    # pd: inverter and park gates, latch
    drop 5410 5472 [expr {$switch_y + 47}] [expr {[track pd] + 32}]
    land pd 5441
    drop [expr {$invn_x - 31}] [expr {$invn_x + 31}] [expr {[track pd] - 32}] [expr {$switch_n_y - 43}]
    land pd $invn_x
    drop [expr {$park_x - 31}] [expr {$park_x + 31}] [expr {[track pd] - 32}] [expr {$park_y - 101}]
    land pd $park_x
    drop_in pd [column pd]
    wire pd

    # pdb: inverter drains, pull-up and pass gates
    draw::rect metal1 5190 [expr {$switch_y - 70}] 5400 $switch_y
    drop 5190 5220 [expr {$switch_y - 70}] [expr {[track pdb] + 32}]
    land pdb 5205
    drop 5766 5828 [expr {$switch_y + 47}] [expr {[track pdb] + 32}]
    land pdb 5797
    set escape [expr {$invn_x - 233}]
    draw::rect metal1 $escape [expr {$switch_n_y - 5}] [expr {$invn_x - 41}] [expr {$switch_n_y + 65}]
    drop $escape [expr {$escape + 30}] [expr {[track pdb] - 32}] [expr {$switch_n_y + 65}]
    land pdb [expr {$escape + 15}]
    drop [expr {$pass_x - 31}] [expr {$pass_x + 31}] [expr {[track pdb] - 32}] [expr {$wide_y - 201}]
    land pdb $pass_x
    wire pdb

    # ibias: park drain and pass source
    set boundary [expr {$park_x + 178}]
    draw::rect metal1 [expr {$park_x + 41}] [expr {$park_y - 7}] [expr {$pass_x - 41}] [expr {$park_y + 63}]
    drop [expr {$boundary - 30}] [expr {$boundary + 30}] [expr {[track ibias] - 32}] [expr {$park_y + 63}]
    land ibias $boundary
    drop_in ibias [column ibias]
    wire ibias

    # vbp: diode, load gates, pull-up and pass drains, preamp tails
    draw::rect metal1 5838 [expr {$switch_y - 70}] 6112 $switch_y
    drop 5945 6005 [expr {$switch_y - 70}] [expr {[track vbp] + 32}]
    land vbp 5975
    draw::rect metal1 6005 [expr {$unit_y + 205}] 7886 [expr {$unit_y + 251}]
    set escape [expr {$pass_x + 155}]
    draw::rect metal1 [expr {$pass_x + 41}] [expr {$wide_y + 93}] [expr {$escape + 30}] [expr {$wide_y + 163}]
    drop $escape [expr {$escape + 30}] [expr {[track vbp] - 32}] [expr {$wide_y + 163}]
    land vbp [expr {$escape + 15}]
    wire vbp 220
    lassign [sub_pin $preamp_az_pins [list $preamp_x $preamp_y] vbp] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    draw::rect metal2 220 [expr {[track vbp] - 26}] 250 [expr {$middle + 32}]
    if {[dict get $preamp_az_pin_layers vbp] eq "metal1"} {
        draw::via1 235 $middle
        draw::rect metal1 235 $y0 [expr {$x0 + 50}] $y1
    } else {
        draw::rect metal2 220 $y0 [expr {$x0 + 50}] $y1
    }

    # gain: load drains, amp drain, latch input
    draw::rect metal1 7210 [expr {$switch_y - 70}] 7484 $switch_y
    draw::via1 7347 [expr {$switch_y - 35}]
    draw::rect metal2 7332 [expr {$switch_y - 35}] 7362 [expr {[track gain] + 26}]
    drop [expr {$amp_x + 106}] [expr {$amp_x + 152}] [expr {[track gain] - 32}] [expr {$switch_n_y - 73}]
    land gain [expr {$amp_x + 129}]
    drop_in gain [column gain]
    wire gain 7362

    # Preamplifier output to the gain device's gate
    # One narrow metal2 run of about 1 um, since every femtofarad here
    # slows the response on a slow ramp.
    set gate_via [expr {$switch_n_y + 78}]
    draw::via1 $amp_x $gate_via
    lassign [sub_pin $preamp_az_pins [list $preamp_x $preamp_y] out] x0 y0 x1 y1
    draw::rect metal2 $x0 $gate_via $x1 $y1

    # Metal3 columns from the bottom edge
    # ref stops on the clear logic below the preamp, and az rises straight
    # to the preamp's pin from underneath.
    foreach net {ref ibias pd} {
        draw::via2 [column $net] 50
        draw::rect metal2 [expr {[column $net] - 37}] 0 [expr {[column $net] + 37}] 100
    }
    draw::via2 $az_x 50
    draw::rect metal2 [expr {$az_x - 37}] 0 [expr {$az_x + 37}] 100

    # ref: reference step, upper pull-up, NOR input
    set bar_y [expr {$switch_n_y - 78}]
    riser [column ref] 50 $bar_y
    draw::via2 [column ref] 720
    draw::rect metal2 2260 694 [expr {[column ref] + 37}] 746
    stack [column ref] [expr {$upper_y + 70}]
    stack [column ref] $bar_y

    # rst: NOR input in the bottom band, lower pull-up
    set x [column rst]
    draw::rect metal2 [expr {$x - 37}] 0 [expr {$x + 37}] [expr {$lower_y - 38}]
    draw::via1 $x [expr {$rst_n_y + 80}]
    draw::via1 $x [expr {$lower_y - 70}]
    draw::rect metal1 2669 90 2715 [expr {$rst_n_y - 60}]

    # clear_b from the rst input's drain, on metal2 up to its track
    draw::rect metal1 2797 [expr {$rst_n_y - 60}] 3112 [expr {$rst_n_y + 4}]
    draw::via1 3080 [expr {$rst_n_y - 28}]
    draw::rect metal2 3066 [expr {$rst_n_y - 28}] 3094 [track clear_b]

    # Shields round rst
    # Magic couples wires up to 8 um apart, so rst runs between vss lines on
    # metal2 and metal3 under a vss metal3 plate, and a vdd metal2 roof
    # covers the lower pull-up's gate. p2, ref and az cross only over these.
    foreach x {2590 2934} {
        draw::rect metal2 [expr {$x - 30}] 0 [expr {$x + 30}] 1257
        stack $x 50
    }
    draw::rect metal3 2540 0 2990 1720
    draw::rect metal3 2990 1200 3220 1720
    set roof_top 1960
    draw::rect metal2 170 1313 2663 $roof_top
    draw::rect metal2 2663 1668 2998 $roof_top
    draw::rect metal2 2849 1313 2998 1668
    draw::rect metal2 3162 1313 4480 $roof_top
    foreach x {260 1300 2200 2600 2900 3400 4400} {
        draw::via1 $x 1406
    }

    # vdd poly and metal1 between the pull-ups' gates, under the roof
    set shield_y [expr {$lower_y + 248}]
    draw::rect poly 60 [expr {$shield_y - 32}] 4480 [expr {$shield_y + 32}]
    draw::rect metal1 390 [expr {$shield_y - 32}] 4480 [expr {$shield_y + 32}]
    draw::rect locali 10 [expr {$shield_y - 37}] 124 [expr {$shield_y + 37}]
    draw::rect polycont 80 [expr {$shield_y - 17}] 114 [expr {$shield_y + 17}]
    draw::rect viali 20 [expr {$shield_y - 17}] 54 [expr {$shield_y + 17}]
    foreach x {1000 2400 3800} {
        draw::via1 $x $shield_y
    }

    # Stack node of the pull-ups
    drop 308 354 [expr {$lower_y + 78}] [expr {$upper_y - 78}]

    # az
    set az_via [expr {$nfet_top - 10}]
    riser $az_x 50 $az_via
    draw::via2 $az_x $az_via
    lassign [sub_pin $preamp_az_pins [list $preamp_x $preamp_y] az] x0 y0 x1 y1
    draw::rect metal2 $x0 $az_via $x1 $y1

    # ibias and pd up to the channel, pd into the latch
    riser [column ibias] 50 [track ibias]
    riser [column pd] 50 [track pd]
    lassign [sub_pin $latch_pins [list $latch_x 0] pd] x0 y0 x1 y1
    draw::via2 [column pd] [expr {($y0 + $y1) / 2}]
    draw::rect metal2 [expr {[column pd] - 37}] $y0 $x1 $y1

    # gain and clear down into the latch
    # clear's via sits above the latch's rst height, to keep its pad clear
    # of the pd line below.
    lassign [sub_pin $latch_pins [list $latch_x 0] in] x0 y0 x1 y1
    riser [column gain] [expr {($y0 + $y1) / 2}] [track gain]
    draw::via2 [column gain] [expr {($y0 + $y1) / 2}]
    draw::rect metal2 [expr {[column gain] - 37}] $y0 $x1 $y1
    lassign [sub_pin $latch_pins [list $latch_x 0] rst] x0 y0 x1 y1
    set clear_via [expr {$y1 + 58}]
    riser [column clear] $clear_via [track clear]
    draw::via2 [column clear] $clear_via
    draw::rect metal2 [expr {[column clear] - 37}] $y0 [expr {[column clear] + 37}] $clear_via
    draw::rect metal2 [expr {[column clear] - 37}] $y0 $x1 $y1

    # cross down to the bottom edge
    lassign [sub_pin $latch_pins [list $latch_x 0] cross] x0 y0 x1 y1
    draw::rect metal2 $x0 0 $x1 $y1

    # p2: reference step to the preamp's inn, on metal4 over the latch band's
    # vdd rail and up the right edge
    set p2_y 1375
    lassign [sub_pin $reference_step_pins {0 0} p2] x0 y0 x1 y1
    draw::via2 1000 [expr {$y0 + 38}]
    riser 1000 [expr {$y0 + 38}] $p2_y
    draw::via3 1000 $p2_y
    draw::rect metal4 1000 [expr {$p2_y - 30}] 7950 [expr {$p2_y + 30}]
    draw::via3 7950 $p2_y
    lassign [sub_pin $preamp_az_pins [list $preamp_x $preamp_y] inn] x0 y0 x1 y1
    set inn_y [expr {($y0 + $y1) / 2}]
    riser 7950 $p2_y [expr {$inn_y + 50}]
    draw::rect metal3 $x0 [expr {$inn_y - 50}] 7980 [expr {$inn_y + 50}]

    # inp to the left edge
    lassign [sub_pin $preamp_az_pins [list $preamp_x $preamp_y] inp] x0 y0 x1 y1
    draw::rect metal3 0 $y0 $x1 $y1

    # Ports
    port vdd 1 [list 0 [expr {$top - 96}] $width $top] metal1
    port vss 2 [list 0 0 $width $vss_top] metal1
    port inp 3 [list 0 $y0 100 $y1] metal3
    port vref 4 [sub_pin $reference_step_pins {0 0} vref] metal2
    set number 5
    foreach net {ibias pd rst az ref} {
        set x [expr {$net eq "az" ? $az_x : [column $net]}]
        port $net $number [list [expr {$x - 37}] 0 [expr {$x + 37}] 100] metal2
        incr number
    }
    lassign [sub_pin $latch_pins [list $latch_x 0] cross] x0 y0 x1 y1
    port cross 10 [list $x0 0 $x1 100] metal2
}

select top cell
gds write [file join [pwd] comparator_az.gds]
quit -noprompt
