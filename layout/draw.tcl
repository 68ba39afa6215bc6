# Tomtick layout helpers shared by the auto-zero mode's scripts, in 5 nm units

namespace eval draw {}

# A generated device, made once for its parameters; needs a loaded cell
proc draw::device {type args} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $args]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
}

proc draw::place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc draw::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Square pad of one layer about a centre
proc draw::pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with their landing pads
# Metal3 and metal4 pads are 0.5 um a side for the layers' minimum area.
proc draw::via1 {x y} {
    pad metal1 $x $y 32
    pad metal2 $x $y 32
    pad via1 $x $y 26
}

proc draw::via2 {x y} {
    pad metal2 $x $y 37
    pad metal3 $x $y 50
    pad via2 $x $y 28
}

proc draw::via3 {x y} {
    pad metal3 $x $y 50
    pad metal4 $x $y 50
    pad via3 $x $y 32
}

# Magic's own port command is named in full, since this proc shadows it here
proc draw::port {name number x0 y0 x1 y1 {layer metal1}} {
    box values $x0 $y0 $x1 $y1
    magic::label $name FreeSans 16 0 0 0 center $layer
    magic::port make $number
}
