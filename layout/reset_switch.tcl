# Tomtick reset switch layout
# Run from an empty folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc reset_switch.tcl

drc off
snap internal
load reset_switch -silent
box 0 0 0 0

# lvt device, W 0.42 um and L 9.5 um, with its p-tap ring brought up to metal1 below
set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.42 l 9.5 nf 1 viagb 100}]
set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt {*}$params]
load reset_switch
box 0 0 0 0
getcell $device child 0 0 parent 0 0

# Ports, on the device's own metal1, in the subcircuit's order
proc port_label {name number llx lly urx ury} {
    box $llx $lly $urx $ury
    label $name FreeSans 16 0 0 0 center metal1
    port make $number
}
port_label vrst 1 -1002 -42 -956 42
port_label rst  2 -946 74 946 120
port_label vd   3 956 -42 1002 42
port_label vss  4 -1088 -222 1088 -176

select top cell
gds write [file join [pwd] reset_switch.gds]
quit -noprompt
