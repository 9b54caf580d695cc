package provide naptile 0.1

namespace eval naptile {
    variable here [file dirname [file normalize [info script]]]
    variable grid 5
}

foreach part {sizes arrange schematic} {
    source [file join $naptile::here $part.tcl]
}

# layout parts need magic
if {[info commands box] ne "" && [info commands paint] ne ""} {
    foreach part {draw leaf ring mirror device quad mim res} {
        source [file join $naptile::here $part.tcl]
    }
}
