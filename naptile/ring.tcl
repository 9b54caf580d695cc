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
    switch -- $type {
        ptap {return {diff psd contact psc well {}}}
        ntap {return {diff nsd contact nsc well nwell}}
    }
    error "no guard ring of type $type (ptap or ntap)"
}

proc naptile::ring::piece_name {type part} {
    return ring_${type}_$part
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

# ring whose inner edge encloses the rectangle x1 y1 x2 y2, grown to whole
# pieces; painted into the current cell, returns the inner and outer edges
proc naptile::ring::around {type x1 y1 x2 y2} {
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
    return [list $ix1 $iy1 $ix2 $iy2 [expr {$ix1 - $band}] [expr {$iy1 - $band}] \
        [expr {$ix2 + $band}] [expr {$iy2 + $band}]]
}

# n-well over an n-tap ring and a port on the lower left of its metal 1;
# edges as returned by around
proc naptile::ring::port {type edges name index {use signal}} {
    lassign $edges ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    if {[dict get [layers $type] well] ne ""} {
        naptile::rect nwell [expr {$ox1 - 250}] [expr {$oy1 - 250}] [expr {$ox2 + 250}] [expr {$oy2 + 250}]
    }
    naptile::rect metal1 $ox1 $oy1 [expr {$ox1 + 2000}] [expr {$oy1 + 340}]
    naptile::pin $name metal1 $ox1 $oy1 [expr {$ox1 + 2000}] [expr {$oy1 + 340}] $index $use
}
