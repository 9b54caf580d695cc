# one unit inside its own guard ring, for device characterisation

namespace eval naptile::device {
    variable outer 450
    variable ring_margin 500
    variable via_row 290
    variable pad 600
}

proc naptile::device::frame {row} {
    variable outer
    variable ring_margin
    variable via_row
    variable pad

    set w [dict get $row w_nm]
    set height [naptile::leaf::height [dict get $row l_nm] [dict get $row stack]]
    set contact_y [expr {$height + $via_row}]
    set top [expr {$contact_y + 230 + $pad}]
    set bottom [expr {-20 - $pad}]
    set ring_box [list [expr {-$outer - $ring_margin}] [expr {$bottom - $ring_margin}] \
        [expr {$w + $ring_margin}] [expr {$top + $ring_margin}]]
    return [dict create height $height contact_y $contact_y top $top bottom $bottom \
        ring_box $ring_box ring [naptile::ring::inner {*}$ring_box] \
        diffusion [list [list 0 0 $w $height]]]
}

proc naptile::device::build {cell row} {
    variable outer

    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set stack [dict get $row stack]
    set spine $naptile::mirror::spine
    set endcap $naptile::leaf::endcap

    lassign [naptile::leaf::prepare $row] unit ring_type
    naptile::newcell $cell
    naptile::place $unit 0 0

    set frame [frame $row]
    foreach key {height contact_y top bottom} {
        set $key [dict get $frame $key]
    }
    set gates [naptile::leaf::gate_rows $l $stack]

    # gate spine on the left, pad above
    set gx [expr {-$outer + $spine / 2}]
    foreach y $gates {
        naptile::rect poly -$outer $y -$endcap [expr {$y + $l}]
    }
    naptile::rect poly [expr {$gx - $spine / 2}] [lindex $gates 0] [expr {$gx + $spine / 2}] $contact_y
    naptile::mirror::gate_contact $gx $contact_y
    naptile::rect metal1 [expr {$gx - 130}] [expr {$contact_y - 60}] [expr {$gx + 130}] $top

    # drain pad above, source pad below
    set dx [naptile::half $w]
    naptile::mirror::drain_contact $dx $height $contact_y
    naptile::rect metal1 [expr {$dx - 130}] [expr {$contact_y - 60}] [expr {$dx + 130}] $top
    naptile::rect locali [expr {$dx - 130}] $bottom [expr {$dx + 130}] 310
    naptile::rect mcon [expr {$dx - 85}] [expr {$bottom + 60}] [expr {$dx + 85}] [expr {$bottom + 230}]
    naptile::rect metal1 [expr {$dx - 300}] $bottom [expr {$dx + 300}] [expr {$bottom + 290}]

    set edges [naptile::ring::around $ring_type {*}[dict get $frame ring_box]]

    naptile::pin $row D metal1 [expr {$dx - 130}] [expr {$top - 300}] [expr {$dx + 130}] $top
    naptile::pin $row G metal1 [expr {$gx - 130}] [expr {$top - 300}] [expr {$gx + 130}] $top
    naptile::pin $row S metal1 [expr {$dx - 300}] $bottom [expr {$dx + 300}] [expr {$bottom + 290}]
    naptile::ring::port $ring_type $edges $row B
    naptile::finish $cell
    return $cell
}
