# MiM capacitor unit and arrays fringed with one ring of dummy units

namespace eval naptile::mim {
    # nm
    variable gap 1000
    variable contact 2000
    variable contact_inset 200
    variable cover 100
    variable border 800
    variable landing 320
    variable landing_offset 400
    variable strap 520
    variable spine 600
    variable lead 1000
}

# lower edge of a span of size centred in low..high, on the 5 nm grid
proc naptile::mim::centred {low high size} {
    set offset [expr {($high - $low - $size) / 2}]
    return [expr {$low + $offset - $offset % 5}]
}

proc naptile::mim::pitch {w l} {
    variable gap
    return [list [expr {$w + $gap}] [expr {$l + $gap}]]
}

# centre of the unit's top-plate contact, relative to the unit's origin
proc naptile::mim::contact_centre {w l} {
    variable gap
    set side [contact_side $w $l]
    set x [centred [expr {$gap / 2}] [expr {$gap / 2 + $w}] $side]
    set y [centred [expr {$gap / 2}] [expr {$gap / 2 + $l}] $side]
    return [list [expr {$x + $side / 2}] [expr {$y + $side / 2}]]
}

proc naptile::mim::contact_side {w l} {
    variable contact
    variable contact_inset
    set side [expr {min($contact, $w - 2 * $contact_inset, $l - 2 * $contact_inset)}]
    return [expr {$side - $side % 10}]
}

# one unit: the top plate centred on a pitch-wide piece of the bottom plate,
# so that abutted units share one metal 3 plate; one contact to metal 4
proc naptile::mim::unit {name w l} {
    variable gap
    variable cover
    if {[naptile::drawn $name]} {
        return $name
    }
    lassign [pitch $w $l] px py
    set side [contact_side $w $l]
    lassign [contact_centre $w $l] cx cy
    set half [expr {$side / 2}]

    naptile::newcell $name
    naptile::rect metal3 0 0 $px $py
    naptile::rect mimcap [expr {$gap / 2}] [expr {$gap / 2}] [expr {$gap / 2 + $w}] [expr {$gap / 2 + $l}]
    naptile::rect metal4 [expr {$cx - $half - $cover}] [expr {$cy - $half - $cover}] \
        [expr {$cx + $half + $cover}] [expr {$cy + $half + $cover}]
    naptile::rect mimcc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    naptile::finish $name
    return $name
}

# via 3 from a metal 4 pad down to the bottom plate, centred on x y
proc naptile::mim::landing {x y} {
    variable landing
    variable cover
    set half [expr {$landing / 2}]
    naptile::rect metal4 [expr {$x - $half - $cover}] [expr {$y - $half - $cover}] \
        [expr {$x + $half + $cover}] [expr {$y + $half + $cover}]
    naptile::rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a MiM array has neither diffusion nor a ring
proc naptile::mim::frame {row} {
    return [dict create ring {} diffusion {}]
}

proc naptile::mim::build {cell row} {
    variable border
    variable landing_offset
    variable strap
    variable spine
    variable lead

    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    lassign [dict get $row array] across up
    lassign [pitch $w $l] px py
    lassign [contact_centre $w $l] cx cy
    set last_x [expr {$across + 1}]
    set last_y [expr {$up + 1}]
    set width [expr {($across + 2) * $px}]
    set height [expr {($up + 2) * $py}]
    set half_strap [expr {$strap / 2}]
    set half_spine [expr {$spine / 2}]

    set unit [unit ${naptile::leaf_prefix}unit_mim_w${w}_l$l $w $l]
    naptile::newcell $cell

    # units
    for {set y 0} {$y <= $last_y} {incr y} {
        for {set x 0} {$x <= $last_x} {incr x} {
            naptile::place $unit [expr {$x * $px}] [expr {$y * $py}]
        }
    }

    # bottom plate border
    naptile::rect metal3 -$border -$border [expr {$width + $border}] [expr {$height + $border}]

    # dummy top plates strapped outwards to the bottom plate
    for {set y 0} {$y <= $last_y} {incr y} {
        for {set x 0} {$x <= $last_x} {incr x} {
            if {$x > 0 && $x < $last_x && $y > 0 && $y < $last_y} {
                continue
            }
            set ux [expr {$x * $px + $cx}]
            set uy [expr {$y * $py + $cy}]
            if {$x == 0} {
                set lx -$landing_offset
                naptile::rect metal4 $lx [expr {$uy - $half_strap}] $ux [expr {$uy + $half_strap}]
                landing $lx $uy
            } elseif {$x == $last_x} {
                set lx [expr {$width + $landing_offset}]
                naptile::rect metal4 $ux [expr {$uy - $half_strap}] $lx [expr {$uy + $half_strap}]
                landing $lx $uy
            } elseif {$y == 0} {
                set ly -$landing_offset
                naptile::rect metal4 [expr {$ux - $half_strap}] $ly [expr {$ux + $half_strap}] $uy
                landing $ux $ly
            } else {
                set ly [expr {$height + $landing_offset}]
                naptile::rect metal4 [expr {$ux - $half_strap}] $uy [expr {$ux + $half_strap}] $ly
                landing $ux $ly
            }
        }
    }

    # active top plates: one strap along each row, joined by a spine in the
    # gap nearest the centre that leaves through the top row of dummies
    set spine_x [expr {($across / 2 + 1) * $px}]
    set x1 [expr {min($px + $cx, $spine_x - $half_spine)}]
    set x2 [expr {max($across * $px + $cx, $spine_x + $half_spine)}]
    for {set y 1} {$y <= $up} {incr y} {
        set uy [expr {$y * $py + $cy}]
        naptile::rect metal4 $x1 [expr {$uy - $half_strap}] $x2 [expr {$uy + $half_strap}]
    }
    set top [expr {$height + $border + $lead}]
    naptile::rect metal4 [expr {$spine_x - $half_spine}] [expr {$py + $cy - $half_strap}] \
        [expr {$spine_x + $half_spine}] $top

    naptile::pin $row TOP metal4 [expr {$spine_x - $half_spine}] [expr {$top - $lead}] \
        [expr {$spine_x + $half_spine}] $top
    naptile::pin $row BOT metal3 [expr {$spine_x - 1000}] -$border [expr {$spine_x + 1000}] \
        [expr {300 - $border}]
    naptile::finish $cell
    return $cell
}
