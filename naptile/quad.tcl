# cross-coupled input quad: two rows of units between dummies, the top row
# drawn as the mirror image of the bottom one about a channel of four tracks

namespace eval naptile::quad {
    # nm
    variable gap 1100
    variable ring_margin 500
    variable via_row 290
    variable track 300
    variable track_pitch 600
    variable stub_offset 200
    variable spine_step 400
    variable source_strap 400
    # top edge of the upper row; the upper row's boxes are reflected about it
    variable mirror_top 0
}

# box in the lower row's frame, reflected into the upper row when flip is set
proc naptile::quad::box {flip layer x1 y1 x2 y2} {
    variable mirror_top
    if {$flip} {
        lassign [list [expr {$mirror_top - $y2}] [expr {$mirror_top - $y1}]] y1 y2
    }
    naptile::rect $layer $x1 $y1 $x2 $y2
}

# poly contact with its local interconnect at the contact row; metal taps it
# up to a track, a dummy's stays on li1
proc naptile::quad::gate_contact {flip x y {metal 1}} {
    box $flip poly [expr {$x - 135}] [expr {$y - 80}] [expr {$x + 135}] [expr {$y + 250}]
    box $flip locali [expr {$x - 130}] [expr {$y - 80}] [expr {$x + 130}] [expr {$y + 250}]
    box $flip pc [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
    if {$metal} {
        box $flip mcon [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
    }
}

# metal-1 stub from the contact row up to a track, with its via
proc naptile::quad::stub {flip x contact_y track_y} {
    variable track
    box $flip metal1 [expr {$x - 130}] [expr {$contact_y - 60}] [expr {$x + 130}] [expr {$track_y + $track + 40}]
    box $flip via1 [expr {$x - 130}] [expr {$track_y + $track / 2 - 130}] \
        [expr {$x + 130}] [expr {$track_y + $track / 2 + 130}]
}

# one row in the lower row's frame: slots are D, A or B from left to right
proc naptile::quad::row {flip slots row} {
    variable gap
    variable stub_offset
    variable spine_step
    variable via_row

    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set stack [dict get $row stack]
    set pitch [expr {$w + $gap}]
    set height [naptile::leaf::height $l $stack]
    set gates [naptile::leaf::gate_rows $l $stack]
    set endcap $naptile::leaf::endcap
    set spine $naptile::mirror::spine
    set contact_y [expr {$height + $via_row}]
    set last [expr {[llength $slots] - 1}]
    # the upper row takes its spine and drain stub one step further out, so
    # that no stub of one row meets a stub of the other
    set reach [expr {$endcap + $spine + ($flip ? $spine_step : 0)}]
    set middle [naptile::half $w]
    set drain_dx [expr {$flip ? $middle + $stub_offset : $middle - $stub_offset}]

    set taps {}
    set ties {}
    for {set i 0} {$i <= $last} {incr i} {
        set x0 [expr {$i * $pitch}]
        set slot [lindex $slots $i]

        # dummies: source and drain shorted on li1, gate spine outside the row
        if {$slot eq "D"} {
            set x [naptile::mirror::dummy_gate [list naptile::quad::box $flip] $x0 $row \
                [expr {$i == 0 ? -1 : 1}] $contact_y]
            gate_contact $flip $x $contact_y 0
            box $flip locali [expr {$x0 + 60}] 0 [expr {$x0 + $w - 60}] $height
            lappend ties [list $i $x $x0]
            continue
        }

        # gate brought out into the gap on the left of the unit
        set x [expr {$x0 - $reach + $spine / 2}]
        foreach y $gates {
            box $flip poly [expr {$x - $spine / 2}] $y [expr {$x0 - $endcap}] [expr {$y + $l}]
        }
        box $flip poly [expr {$x - $spine / 2}] [lindex $gates 0] [expr {$x + $spine / 2}] $contact_y
        gate_contact $flip $x $contact_y
        lappend taps G$slot $x

        # drain up to the contact row
        set x [expr {$x0 + $drain_dx}]
        box $flip locali [expr {$x - 130}] [expr {$height - 100}] [expr {$x + 130}] [expr {$contact_y + 250}]
        box $flip mcon [expr {$x - 85}] $contact_y [expr {$x + 85}] [expr {$contact_y + 170}]
        lappend taps D$slot $x

        # source rail contact
        set x [expr {$x0 + $middle}]
        box $flip mcon [expr {$x - 85}] 60 [expr {$x + 85}] 230
    }
    return [list $taps $ties]
}

# rows, tracks and ring of a quad, in nm, without drawing; the upper row's
# boxes are reflected about mirror_top
proc naptile::quad::frame {row} {
    variable gap
    variable ring_margin
    variable via_row
    variable track
    variable track_pitch
    variable source_strap

    set w [dict get $row w_nm]
    set pitch [expr {$w + $gap}]
    set height [naptile::leaf::height [dict get $row l_nm] [dict get $row stack]]
    set contact_y [expr {$height + $via_row}]
    set first_track [expr {$contact_y + 610}]
    set nets {DA DB GA GB}
    set tracks {}
    foreach net $nets {
        dict set tracks $net [expr {$first_track + [dict size $tracks] * $track_pitch}]
    }
    # the channel is symmetric about its middle, so the reflected contact
    # row lands as far above the top track as the lower one sits below the first
    set mirror_top [expr {2 * $contact_y + 2 * 610 + ([llength $nets] - 1) * $track_pitch + $track}]
    set upper [expr {$mirror_top - $height}]

    set rows {}
    set diffusion {}
    foreach slots [dict get $row pattern] y [list 0 $upper] {
        set slots [list D {*}[split $slots ""] D]
        lappend rows $slots
        for {set i 0} {$i < [llength $slots]} {incr i} {
            lappend diffusion [list [expr {$i * $pitch}] $y [expr {$i * $pitch + $w}] [expr {$y + $height}]]
        }
    }
    set last [expr {[llength [lindex $rows 0]] - 1}]

    # room on the left for the strap that joins the two source rails
    set outer $naptile::mirror::outer
    set strap_x2 [expr {-$outer - $ring_margin}]
    set strap_x1 [expr {$strap_x2 - $source_strap}]
    set ring_box [list [expr {$strap_x1 - $ring_margin}] -$ring_margin \
        [expr {$last * $pitch + $w + $outer + $ring_margin}] [expr {$mirror_top + $ring_margin}]]
    return [dict create pitch $pitch height $height contact_y $contact_y nets $nets \
        tracks $tracks mirror_top $mirror_top upper $upper rows $rows last $last \
        strap_x1 $strap_x1 strap_x2 $strap_x2 ring_box $ring_box \
        ring [naptile::ring::inner {*}$ring_box] diffusion $diffusion]
}

proc naptile::quad::build {cell row} {
    variable track
    variable mirror_top

    set pattern [dict get $row pattern]
    set w [dict get $row w_nm]
    if {[llength $pattern] != 2} {
        error "quad $cell: two rows are tiled, not $pattern"
    }

    lassign [naptile::leaf::prepare $row] unit ring_type
    naptile::newcell $cell

    set frame [frame $row]
    foreach key {pitch height contact_y nets tracks mirror_top upper rows last strap_x1 strap_x2} {
        set $key [dict get $frame $key]
    }

    # units
    foreach slots $rows y [list 0 $upper] {
        for {set i 0} {$i < [llength $slots]} {incr i} {
            naptile::place $unit [expr {$i * $pitch}] $y
        }
    }

    # gates, drains and dummies of both rows, stubs up to the tracks
    set xs {}
    set ties {}
    foreach slots $rows flip {0 1} {
        lassign [row $flip $slots $row] taps row_ties
        foreach {net x} $taps {
            stub $flip $x $contact_y [expr {$flip ? $mirror_top - [dict get $tracks $net] - $track : [dict get $tracks $net]}]
            lappend xs $x
        }
        lappend ties $flip $row_ties
    }
    set xs [lsort -integer $xs]
    set tx1 [expr {[lindex $xs 0] - 300}]
    set tx2 [expr {[lindex $xs end] + 300}]
    dict for {net y} $tracks {
        naptile::rect metal2 $tx1 $y $tx2 [expr {$y + $track}]
    }

    # ring
    set edges [naptile::ring::around $ring_type {*}[dict get $frame ring_box]]
    lassign $edges ix1 iy1 ix2 iy2

    # source rails on li1 and metal 1 under the active units, joined on the left
    set rail_x2 [expr {($last - 1) * $pitch + $w - 60}]
    foreach flip {0 1} {
        box $flip locali [expr {$pitch + 60}] -20 $rail_x2 310
        box $flip metal1 $strap_x1 -20 $rail_x2 310
    }
    naptile::rect metal1 $strap_x1 -20 $strap_x2 [expr {$mirror_top + 20}]

    # dummies tied to the ring on li1, at the source end and at the gate contact
    foreach {flip row_ties} $ties {
        foreach tie $row_ties {
            lassign $tie i x x0
            if {$i == 0} {
                box $flip locali [expr {$ix1 - 100}] -20 [expr {$x0 + $w - 60}] 310
                box $flip locali [expr {$ix1 - 100}] [expr {$contact_y - 80}] [expr {$x + 130}] [expr {$contact_y + 250}]
            } else {
                box $flip locali [expr {$x0 + 60}] -20 [expr {$ix2 + 100}] 310
                box $flip locali [expr {$x - 130}] [expr {$contact_y - 80}] [expr {$ix2 + 100}] [expr {$contact_y + 250}]
            }
        }
    }

    # ports
    foreach net $nets {
        set y [dict get $tracks $net]
        naptile::pin $row $net metal2 $tx1 $y [expr {$tx1 + 600}] [expr {$y + $track}]
    }
    set middle [naptile::half $mirror_top]
    naptile::pin $row S metal1 $strap_x1 [expr {$middle - 150}] $strap_x2 [expr {$middle + 150}]
    naptile::ring::port $ring_type $edges $row B

    naptile::finish $cell
    return $cell
}
