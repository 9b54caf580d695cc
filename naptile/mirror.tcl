# ratioed common-centroid mirror: one row of series-stack units between two
# dummies, gates joined by poly spines, drains taken up to two metal-2 tracks

namespace eval naptile::mirror {
    # nm
    variable gap 600
    variable spine 150
    variable outer 450
    variable ring_margin 500
    variable via_row 290
    variable track 300
    variable track_gap 300
}

# poly contact with its local interconnect and mcon, centred on x, bottom at y
proc naptile::mirror::gate_contact {x y} {
    naptile::rect poly [expr {$x - 135}] [expr {$y - 80}] [expr {$x + 135}] [expr {$y + 250}]
    naptile::rect locali [expr {$x - 130}] [expr {$y - 80}] [expr {$x + 130}] [expr {$y + 250}]
    naptile::rect pc [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
    naptile::rect mcon [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
}

# drain contact of a unit taken up to an mcon at y, centred on x
proc naptile::mirror::drain_contact {x height y} {
    naptile::rect locali [expr {$x - 130}] [expr {$height - 100}] [expr {$x + 130}] [expr {$y + 250}]
    naptile::rect mcon [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
}

# gates of a dummy at x0 taken out on its outer side (-1 left, 1 right) to a
# spine that rises to top; paint is a command prefix taking layer and box
proc naptile::mirror::dummy_gate {paint x0 row side top} {
    variable outer
    variable spine
    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set gates [naptile::leaf::gate_rows $l [dict get $row stack]]
    set endcap $naptile::leaf::endcap
    if {$side < 0} {
        set x1 [expr {$x0 - $outer}]
        set x2 [expr {$x0 - $endcap}]
        set x [expr {$x1 + $spine / 2}]
    } else {
        set x1 [expr {$x0 + $w + $endcap}]
        set x2 [expr {$x0 + $w + $outer}]
        set x [expr {$x2 - $spine / 2}]
    }
    foreach y $gates {
        {*}$paint poly $x1 $y $x2 [expr {$y + $l}]
    }
    {*}$paint poly [expr {$x - $spine / 2}] [lindex $gates 0] [expr {$x + $spine / 2}] $top
    return $x
}

proc naptile::mirror::via {x y} {
    naptile::rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

# slots, heights and ring of a mirror row, in nm, without drawing
proc naptile::mirror::frame {row} {
    variable gap
    variable outer
    variable ring_margin
    variable via_row
    variable track
    variable track_gap

    set w [dict get $row w_nm]
    set slots [list D {*}[split [lindex [dict get $row pattern] 0] ""] D]
    set last [expr {[llength $slots] - 1}]
    set pitch [expr {$w + $gap}]
    set height [naptile::leaf::height [dict get $row l_nm] [dict get $row stack]]
    set contact_y [expr {$height + $via_row}]
    set out_y [expr {$height + 900}]
    set in_y [expr {$out_y + $track + $track_gap}]
    set ring_box [list [expr {-$outer - $ring_margin}] -$ring_margin \
        [expr {$last * $pitch + $w + $outer + $ring_margin}] [expr {$in_y + $track + $ring_margin}]]
    set diffusion {}
    for {set i 0} {$i <= $last} {incr i} {
        lappend diffusion [list [expr {$i * $pitch}] 0 [expr {$i * $pitch + $w}] $height]
    }
    return [dict create slots $slots last $last pitch $pitch height $height \
        contact_y $contact_y out_y $out_y in_y $in_y ring_box $ring_box \
        ring [naptile::ring::inner {*}$ring_box] diffusion $diffusion]
}

proc naptile::mirror::build {cell row} {
    variable spine
    variable track

    set pattern [dict get $row pattern]
    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set stack [dict get $row stack]
    set rail_name [naptile::kit::fact [dict get $row device] rail]
    if {[llength $pattern] != 1} {
        error "mirror $cell: only one-row patterns are tiled, not $pattern"
    }

    lassign [naptile::leaf::prepare $row] unit ring_type
    naptile::newcell $cell

    set frame [frame $row]
    foreach key {slots last pitch height contact_y out_y in_y} {
        set $key [dict get $frame $key]
    }
    set gates [naptile::leaf::gate_rows $l $stack]

    # units
    for {set i 0} {$i <= $last} {incr i} {
        naptile::place $unit [expr {$i * $pitch}] 0
    }

    # gate poly across the gaps between active units, one spine in each gap
    set gate_x {}
    for {set i 1} {$i < $last - 1} {incr i} {
        set x1 [expr {$i * $pitch + $w}]
        set x2 [expr {($i + 1) * $pitch}]
        foreach y $gates {
            naptile::rect poly $x1 $y $x2 [expr {$y + $l}]
        }
        set x [expr {($x1 + $x2) / 2}]
        naptile::rect poly [expr {$x - $spine / 2}] [lindex $gates 0] [expr {$x + $spine / 2}] $contact_y
        gate_contact $x $contact_y
        lappend gate_x $x
    }

    # dummies: gate spine outside the row, source and drain shorted to the rail
    set dummy_x {}
    foreach i [list 0 $last] side {-1 1} {
        set x0 [expr {$i * $pitch}]
        set x [dummy_gate naptile::rect $x0 $row $side $contact_y]
        gate_contact $x $contact_y
        naptile::rect locali [expr {$x0 + 60}] 0 [expr {$x0 + $w - 60}] $height
        lappend dummy_x $x
    }

    # drains of the active units up to their tracks
    set stubs {}
    for {set i 1} {$i < $last} {incr i} {
        set x [expr {$i * $pitch + [naptile::half $w]}]
        drain_contact $x $height $contact_y
        lappend stubs $x [expr {[lindex $slots $i] eq "A" ? $in_y : $out_y}]
    }
    foreach x $gate_x {
        lappend stubs $x $in_y
    }
    foreach {x y} $stubs {
        naptile::rect metal1 [expr {$x - 130}] [expr {$contact_y - 60}] [expr {$x + 130}] [expr {$y + $track + 40}]
        via $x [expr {$y + $track / 2}]
    }

    # tracks
    set xs [lsort -integer [dict keys [dict create {*}$stubs]]]
    set tx1 [expr {[lindex $xs 0] - 300}]
    set tx2 [expr {[lindex $xs end] + 300}]
    naptile::rect metal2 $tx1 $out_y $tx2 [expr {$out_y + $track}]
    naptile::rect metal2 $tx1 $in_y $tx2 [expr {$in_y + $track}]

    # ring, with the source rail and the dummy gates tied to it
    set edges [naptile::ring::around $ring_type {*}[dict get $frame ring_box]]
    lassign $edges ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    naptile::rect locali [expr {$ix1 - 100}] -20 [expr {$ix2 + 100}] 310
    foreach x $dummy_x side {-1 1} {
        if {$side < 0} {
            naptile::rect metal1 [expr {$ix1 - 100}] [expr {$contact_y - 60}] [expr {$x + 130}] [expr {$contact_y + 230}]
        } else {
            naptile::rect metal1 [expr {$x - 130}] [expr {$contact_y - 60}] [expr {$ix2 + 100}] [expr {$contact_y + 230}]
        }
    }

    # ports
    naptile::pin $row IN metal2 $tx1 $in_y [expr {$tx1 + 600}] [expr {$in_y + $track}]
    naptile::pin $row OUT metal2 $tx1 $out_y [expr {$tx1 + 600}] [expr {$out_y + $track}]
    naptile::ring::port $ring_type $edges $row $rail_name

    naptile::finish $cell
    return $cell
}
