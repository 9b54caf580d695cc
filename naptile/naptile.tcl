package provide naptile 0.1

namespace eval naptile {
    variable here [file dirname [file normalize [info script]]]
    variable grid 5
    # leaf cells of a table of one's own take its name, so that a session
    # that reads its folder and the reference build finds no name twice
    variable leaf_prefix ""
}

# the drawing procedures need magic only when they are called, so tclsh
# loads them too for the frames that the size reader checks
foreach part {kit models ports sizes arrange schematic symbol bench draw leaf ring mirror strings device quad mim res build block} {
    source [file join $naptile::here $part.tcl]
}
