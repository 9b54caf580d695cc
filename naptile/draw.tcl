# painting helpers; coordinates are integer nm on the 5 nm grid

namespace eval naptile {
    variable made {}
}

# leaf cells are drawn once for each folder that a session writes to, so
# that every folder holds the leaves of its own cells
proc naptile::drawn {name} {
    variable made
    set key [file join [pwd] $name]
    if {$key in $made} {
        return 1
    }
    lappend made $key
    return 0
}

# a cell taken out of the session, so that it is drawn anew; its parents
# must have been taken out first
proc naptile::discard {name} {
    variable made
    if {$name ni [cellname list allcells]} {
        return
    }
    if {[cellname list self] eq $name} {
        load naptile_scratch -silent
    }
    cellname delete $name
    set kept {}
    foreach key $made {
        if {[file tail $key] ne $name} {
            lappend kept $key
        }
    }
    set made $kept
}

# half of a length, down to the grid
proc naptile::half {nm} {
    variable grid
    return [expr {$nm / (2 * $grid) * $grid}]
}

proc naptile::iu {nm} {
    variable grid
    if {$nm % $grid != 0} {
        error "coordinate $nm nm is off the $grid nm grid"
    }
    return [expr {$nm / $grid}]
}

proc naptile::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc naptile::erase_rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    erase $layer
}

proc naptile::newcell {name} {
    load $name -silent
    select top cell
    erase *
    foreach instance [cellname list childinst $name] {
        select cell $instance
        delete
    }
    box values 0 0 0 0
}

proc naptile::place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [iu $x] [iu $y]
}

# a port of the row on metal, numbered, directed and used as its kind's
# port list says
proc naptile::pin {row name layer x1 y1 x2 y2} {
    lassign [port_of $row $name] index direction use
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port $name make $index
    port $name use $use
    port $name class $direction
}

proc naptile::finish {name} {
    select top cell
    property FIXED_BBOX [box values]
    save $name
}
