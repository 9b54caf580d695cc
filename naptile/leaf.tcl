# leaf cells painted box by box

namespace eval naptile::leaf {
    # unit geometry, nm
    variable enclose 60
    variable contact 170
    variable li_over 80
    variable contact_gate 100
    variable gate_gap 300
    variable endcap 130
    variable well_margin 180
    # resistor segment: an xpc head holds one 2.0 um contact slot, and Magic
    # extracts the body 80 nm longer at each end, into the heads
    variable head 2160
    variable head_overlap 80
}

proc naptile::leaf::layers {device} {
    set layers {}
    foreach key {diff contact fet well} {
        dict set layers $key [naptile::kit::fact $device $key]
    }
    return $layers
}

# strip height for a stack of gates of length l
proc naptile::leaf::height {l stack} {
    variable enclose
    variable contact
    variable contact_gate
    variable gate_gap
    return [expr {2 * ($enclose + $contact + $contact_gate) + $stack * $l + ($stack - 1) * $gate_gap}]
}

# y of the lower edge of each gate of the stack
proc naptile::leaf::gate_rows {l stack} {
    variable enclose
    variable contact
    variable contact_gate
    variable gate_gap
    set rows {}
    for {set i 0} {$i < $stack} {incr i} {
        lappend rows [expr {$enclose + $contact + $contact_gate + $i * ($l + $gate_gap)}]
    }
    return $rows
}

# one unit: vertical diffusion strip from (0,0) to (w, height), source contact
# at the bottom, drain contact at the top, stack gates across with endcaps
proc naptile::leaf::mos {name device w l stack} {
    variable enclose
    variable contact
    variable li_over
    variable endcap
    variable well_margin
    set layer [layers $device]
    set top [height $l $stack]
    if {[naptile::drawn $name]} {
        return $name
    }

    naptile::newcell $name
    naptile::rect [dict get $layer diff] 0 0 $w $top
    foreach y [gate_rows $l $stack] {
        naptile::rect [dict get $layer fet] 0 $y $w [expr {$y + $l}]
        naptile::rect poly -$endcap $y 0 [expr {$y + $l}]
        naptile::rect poly $w $y [expr {$w + $endcap}] [expr {$y + $l}]
    }
    # source contact at the bottom, drain contact at the top
    set x1 $enclose
    set x2 [expr {$w - $enclose}]
    set y1 $enclose
    set y2 [expr {$enclose + $contact}]
    naptile::rect locali $x1 [expr {$y1 - $li_over}] $x2 [expr {$y2 + $li_over}]
    naptile::rect [dict get $layer contact] $x1 $y1 $x2 $y2
    set y1 [expr {$top - $enclose - $contact}]
    set y2 [expr {$top - $enclose}]
    naptile::rect locali $x1 [expr {$y1 - $li_over}] $x2 [expr {$y2 + $li_over}]
    naptile::rect [dict get $layer contact] $x1 $y1 $x2 $y2

    if {[dict get $layer well] ne ""} {
        naptile::rect nwell -[expr {$endcap + $well_margin}] -$well_margin \
            [expr {$w + $endcap + $well_margin}] [expr {$top + $well_margin}]
    }
    naptile::finish $name
    return $name
}

proc naptile::leaf::segment_height {l} {
    variable head
    variable head_overlap
    return [expr {$l - 2 * $head_overlap + 2 * $head}]
}

# one res_xhigh_po segment of w by l: uhrpoly between two xpc heads, from (0,0)
# to (w, segment_height), with the uhrpoly shortened by the head overlap
proc naptile::leaf::segment {name w l} {
    variable head
    set top [segment_height $l]
    if {[naptile::drawn $name]} {
        return $name
    }

    # the heads bring their own li1; li1 painted over an xpc stops Magic
    # extracting the resistor, so links only abut the heads
    naptile::newcell $name
    naptile::rect xpc 0 0 $w $head
    naptile::rect uhrpoly 0 $head $w [expr {$top - $head}]
    naptile::rect xpc 0 [expr {$top - $head}] $w $top
    naptile::finish $name
    return $name
}

# unit and ring pieces of a size-table row, drawn once; returns the unit's
# name and the ring type that ties its body
proc naptile::leaf::prepare {row} {
    set device [dict get $row device]
    set unit ${naptile::leaf_prefix}unit_${device}_w[dict get $row w_nm]_l[dict get $row l_nm]_s[dict get $row stack]
    mos $unit $device [dict get $row w_nm] [dict get $row l_nm] [dict get $row stack]
    set ring_type [naptile::kit::fact $device tap]
    naptile::ring::pieces $ring_type
    return [list $unit $ring_type]
}
