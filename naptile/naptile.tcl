package provide naptile 0.1

namespace eval naptile {
    variable here [file dirname [file normalize [info script]]]
    variable grid 5
}

# the drawing procedures need magic only when they are called, so tclsh
# loads them too for the frames that the size reader checks
foreach part {kit models ports sizes arrange schematic symbol bench draw leaf ring mirror device quad mim res build} {
    source [file join $naptile::here $part.tcl]
}
