# one unit inside its own guard ring, for device characterisation

namespace eval naptile::device {
    variable outer 450
    variable ring_margin 500
    variable via_row 290
    variable pad 600
}

proc naptile::device::build {cell row} {
    variable outer
    variable ring_margin
    variable via_row
    variable pad

    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set stack [dict get $row stack]
    set spine $naptile::mirror::spine
    set endcap $naptile::leaf::endcap

    lassign [naptile::leaf::prepare $row] unit ring_type
    naptile::newcell $cell
    naptile::place $unit 0 0

    set height [naptile::leaf::height $l $stack]
    set gates [naptile::leaf::gate_rows $l $stack]
    set contact_y [expr {$height + $via_row}]
    set top [expr {$contact_y + 230 + $pad}]
    set bottom [expr {-20 - $pad}]

    # gate spine on the left, pad above
    set gx [expr {-$outer + $spine / 2}]
    foreach y $gates {
        naptile::rect poly -$outer $y -$endcap [expr {$y + $l}]
    }
    naptile::rect poly [expr {$gx - $spine / 2}] [lindex $gates 0] [expr {$gx + $spine / 2}] $contact_y
    naptile::mirror::gate_contact $gx $contact_y
    naptile::rect metal1 [expr {$gx - 130}] [expr {$contact_y - 60}] [expr {$gx + 130}] $top

    # drain pad above, source pad below
    set dx [expr {$w / 2}]
    naptile::mirror::drain_contact $dx $height $contact_y
    naptile::rect metal1 [expr {$dx - 130}] [expr {$contact_y - 60}] [expr {$dx + 130}] $top
    naptile::rect locali [expr {$dx - 130}] $bottom [expr {$dx + 130}] 310
    naptile::rect mcon [expr {$dx - 85}] [expr {$bottom + 60}] [expr {$dx + 85}] [expr {$bottom + 230}]
    naptile::rect metal1 [expr {$dx - 300}] $bottom [expr {$dx + 300}] [expr {$bottom + 290}]

    set edges [naptile::ring::around $ring_type [expr {-$outer - $ring_margin}] \
        [expr {$bottom - $ring_margin}] [expr {$w + $ring_margin}] [expr {$top + $ring_margin}]]

    naptile::pin D metal1 [expr {$dx - 130}] [expr {$top - 300}] [expr {$dx + 130}] $top 1
    naptile::pin G metal1 [expr {$gx - 130}] [expr {$top - 300}] [expr {$gx + 130}] $top 2
    naptile::pin S metal1 [expr {$dx - 300}] $bottom [expr {$dx + 300}] [expr {$bottom + 290}] 3
    naptile::ring::port $ring_type $edges B 4
    naptile::finish $cell
    return $cell
}
