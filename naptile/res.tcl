# resistor: res_xhigh_po segments side by side, linked in series at alternate
# ends, between two dummy segments tied to SUB

namespace eval naptile::res {
    # nm; the heads' PSDM reaches 110 past them and the ring's 125 inside
    # it, so a margin of 620 keeps the two at least 385 apart, past the 380
    # of psdm.1, wherever the ring's rounding to whole pieces puts it
    variable gap 500
    variable ring_margin 620
}

# segments and ring of a resistor, in nm, without drawing; the segments
# are poly, so the ring encloses no diffusion
proc naptile::res::frame {row} {
    variable gap
    variable ring_margin
    set w [dict get $row w_nm]
    set last [expr {[dict get $row stack] + 1}]
    set pitch [expr {$w + $gap}]
    set height [naptile::leaf::segment_height [dict get $row l_nm]]
    set right [expr {$last * $pitch + $w}]
    set ring_box [list -$ring_margin -$ring_margin [expr {$right + $ring_margin}] [expr {$height + $ring_margin}]]
    return [dict create last $last pitch $pitch height $height right $right \
        ring_box $ring_box ring [naptile::ring::inner {*}$ring_box] diffusion {}]
}

proc naptile::res::build {cell row} {
    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set segments [dict get $row stack]
    set head $naptile::leaf::head

    # Magic 8.3.629 leaves the URPM implant out of every GDS write of a cell
    # after the first in a session, so each resistor draws its segment
    # afresh under a name of its own
    set segment ${cell}_segment
    naptile::discard $cell
    naptile::discard $segment
    naptile::leaf::segment $segment $w $l
    set ring_type [naptile::kit::fact [dict get $row device] tap]
    naptile::ring::pieces $ring_type
    naptile::newcell $cell

    set frame [frame $row]
    foreach key {last pitch height right} {
        set $key [dict get $frame $key]
    }
    set upper [expr {$height - $head}]

    # segments, with the dummies in the first and last slot
    for {set i 0} {$i <= $last} {incr i} {
        naptile::place $segment [expr {$i * $pitch}] 0
    }

    # series links, the first one at the upper heads
    for {set i 1} {$i < $segments} {incr i} {
        set y [expr {$i % 2 ? $upper : 0}]
        naptile::rect locali [expr {$i * $pitch + $w}] $y [expr {($i + 1) * $pitch}] [expr {$y + $head}]
    }

    # ring, with both heads of each dummy tied to it on li1
    set edges [naptile::ring::around $ring_type {*}[dict get $frame ring_box]]
    lassign $edges ix1 iy1 ix2 iy2
    foreach y [list 0 $upper] {
        naptile::rect locali [expr {$ix1 - 100}] $y 0 [expr {$y + $head}]
        naptile::rect locali $right $y [expr {$ix2 + 100}] [expr {$y + $head}]
    }

    # ports on the free heads
    foreach {name slot y} [list R0 1 0 R1 $segments [expr {$segments % 2 ? $upper : 0}]] {
        set x1 [expr {$slot * $pitch}]
        set x [expr {$x1 + [naptile::half $w]}]
        set yc [expr {$y + $head / 2}]
        naptile::rect mcon [expr {$x - 85}] [expr {$yc - 85}] [expr {$x + 85}] [expr {$yc + 85}]
        naptile::rect metal1 $x1 $y [expr {$x1 + $w}] [expr {$y + $head}]
        naptile::pin $row $name metal1 $x1 $y [expr {$x1 + $w}] [expr {$y + $head}]
    }
    naptile::ring::port $ring_type $edges $row SUB

    naptile::finish $cell
    return $cell
}
