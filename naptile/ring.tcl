# guard ring: edge and corner pieces abutted into one closed, contacted loop

namespace eval naptile::ring {
    # piece length along the ring, band width across it, nm
    variable pitch 1000
    variable band 340
    variable cut_end 120
    variable cut_side 85
    variable well_margin 250
}

proc naptile::ring::layers {type} {
    return [dict create diff [naptile::kit::tap $type diff] contact [naptile::kit::tap $type contact] \
        well [naptile::kit::tap $type well]]
}

proc naptile::ring::piece_name {type part} {
    return ${naptile::leaf_prefix}ring_${type}_$part
}

# one piece: band of tap with contacts, local interconnect and metal 1,
# from (0,0) to (length, width)
proc naptile::ring::paint_band {type length width along_x {contacts 1}} {
    variable cut_end
    variable cut_side
    variable well_margin
    set layer [layers $type]
    if {$along_x} {
        set box [list 0 0 $length $width]
        set cut [list $cut_end $cut_side [expr {$length - $cut_end}] [expr {$width - $cut_side}]]
    } else {
        set box [list 0 0 $width $length]
        set cut [list $cut_side $cut_end [expr {$width - $cut_side}] [expr {$length - $cut_end}]]
    }
    naptile::rect [dict get $layer diff] {*}$box
    naptile::rect locali {*}$box
    naptile::rect metal1 {*}$box
    if {$contacts} {
        naptile::rect [dict get $layer contact] {*}$cut
        naptile::rect mcon {*}$cut
    }
    if {[dict get $layer well] ne ""} {
        lassign $box x1 y1 x2 y2
        naptile::rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
}

proc naptile::ring::pieces {type} {
    variable pitch
    variable band
    set names {}
    # corners carry no contact, which would not fit their enclosure
    foreach {part length along_x contacts} [list edge_h $pitch 1 1 edge_v $pitch 0 1 corner $band 1 0] {
        set name [piece_name $type $part]
        lappend names $name
        if {[naptile::drawn $name]} {
            continue
        }
        naptile::newcell $name
        paint_band $type $length $band $along_x $contacts
        naptile::finish $name
    }
    return $names
}

# inner and outer edges of a ring whose inner edge encloses the rectangle
# x1 y1 x2 y2, grown to whole pieces about its centre
proc naptile::ring::inner {x1 y1 x2 y2} {
    variable pitch
    variable band
    set nx [expr {int(ceil(double($x2 - $x1) / $pitch))}]
    set ny [expr {int(ceil(double($y2 - $y1) / $pitch))}]
    set ix1 [expr {$x1 - ($nx * $pitch - ($x2 - $x1)) / 2}]
    set iy1 [expr {$y1 - ($ny * $pitch - ($y2 - $y1)) / 2}]
    set ix1 [expr {$ix1 - $ix1 % 5}]
    set iy1 [expr {$iy1 - $iy1 % 5}]
    set ix2 [expr {$ix1 + $nx * $pitch}]
    set iy2 [expr {$iy1 + $ny * $pitch}]
    return [list $ix1 $iy1 $ix2 $iy2 [expr {$ix1 - $band}] [expr {$iy1 - $band}] \
        [expr {$ix2 + $band}] [expr {$iy2 + $band}]]
}

# largest distance, nm, from a point of the boxes to the nearest contact of
# the ring with these edges; the contacts stop cut_side short of the band's
# inner edge, and the distance within a box peaks at the point nearest the
# ring's centre
proc naptile::ring::farthest {edges boxes} {
    variable cut_side
    lassign $edges ix1 iy1 ix2 iy2
    set cx [expr {($ix1 + $ix2) / 2.0}]
    set cy [expr {($iy1 + $iy2) / 2.0}]
    set worst 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set x [expr {min(max($cx, $x1), $x2)}]
        set y [expr {min(max($cy, $y1), $y2)}]
        set distance [expr {min($x - $ix1, $ix2 - $x, $y - $iy1, $iy2 - $y) + $cut_side}]
        set worst [expr {max($worst, $distance)}]
    }
    return $worst
}

# ring of pieces around x1 y1 x2 y2, painted into the current cell; returns
# the edges as inner does
proc naptile::ring::around {type x1 y1 x2 y2} {
    variable pitch
    variable band
    set edges [inner $x1 $y1 $x2 $y2]
    lassign $edges ix1 iy1 ix2 iy2
    set nx [expr {($ix2 - $ix1) / $pitch}]
    set ny [expr {($iy2 - $iy1) / $pitch}]

    set edge_h [piece_name $type edge_h]
    set edge_v [piece_name $type edge_v]
    set corner [piece_name $type corner]
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$ix1 + $i * $pitch}]
        naptile::place $edge_h $x [expr {$iy1 - $band}]
        naptile::place $edge_h $x $iy2
    }
    for {set j 0} {$j < $ny} {incr j} {
        set y [expr {$iy1 + $j * $pitch}]
        naptile::place $edge_v [expr {$ix1 - $band}] $y
        naptile::place $edge_v $ix2 $y
    }
    naptile::place $corner [expr {$ix1 - $band}] [expr {$iy1 - $band}]
    naptile::place $corner $ix2 [expr {$iy1 - $band}]
    naptile::place $corner [expr {$ix1 - $band}] $iy2
    naptile::place $corner $ix2 $iy2
    return $edges
}

# n-well over an n-tap ring and a port of the row on the lower left of its
# metal 1; edges as returned by around
proc naptile::ring::port {type edges row name} {
    lassign $edges ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    if {[dict get [layers $type] well] ne ""} {
        naptile::rect nwell [expr {$ox1 - 250}] [expr {$oy1 - 250}] [expr {$ox2 + 250}] [expr {$oy2 + 250}]
    }
    naptile::rect metal1 $ox1 $oy1 [expr {$ox1 + 2000}] [expr {$oy1 + 340}]
    naptile::pin $row $name metal1 $ox1 $oy1 [expr {$ox1 + 2000}] [expr {$oy1 + 340}]
}
