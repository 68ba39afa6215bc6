# Tomtick integration capacitor layout
# Coordinates are in Magic's internal units (5 nm).

drc off
snap internal
source [file join [file dirname [file normalize [info script]]] draw.tcl]


load integration_cap -silent
box values 0 0 0 0
set cap [draw::device cap_mim_m3_1 w 10 l 10]
load integration_cap
draw::place $cap xcap 0 0

# Ports: top plate on its metal4, bottom plate on the metal3 right of the plate
draw::port vd 1 -200 -200 200 200 metal4
draw::port vss 2 880 -900 1060 900 metal3

select top cell
gds write [file join [pwd] integration_cap.gds]
quit -noprompt
