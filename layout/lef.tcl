# Tomtick LEF abstract of a drawn block, from its GDS
# Run with LEF_CELL and LEF_GDS set; writes LEF_CELL.lef in the working folder.

drc off
set cell $::env(LEF_CELL)
gds read $::env(LEF_GDS)
load $cell

# Pin use and direction
# A port missing here stops the script, so a new port gets its direction.
set pins {
    vdd {power inout}     vss {ground inout}
    inp {signal input}    inn {signal input}    vref {signal input}
    ibias {signal input}  nbias {signal input}  pd {signal input}
    rst {signal input}    vrst {signal input}   az {signal input}
    ref {signal input}    vd {signal inout}     cross {signal output}
}
box values 0 0 0 0
for {set number 1} {[port $number name] ne ""} {incr number} {
    set name [port $number name]
    if {![dict exists $pins $name]} {
        puts stderr "no direction for port $name of $cell"
        exit 1
    }
    lassign [dict get $pins $name] use class
    findlabel $name
    port use $use
    port class $class
}

lef write $cell.lef -hide
quit -noprompt
