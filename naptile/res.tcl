# resistor: res_xhigh_po segments side by side, linked in series at alternate
# ends, between two dummy segments tied to SUB

namespace eval naptile::res {
    # nm
    variable gap 500
    variable ring_margin 600
}

proc naptile::res::build {cell row} {
    variable gap
    variable ring_margin

    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set segments [dict get $row stack]
    set head $naptile::leaf::head

    set segment segment_res_xhigh_po_w${w}_l$l
    naptile::leaf::segment $segment $w $l
    naptile::ring::pieces ptap
    naptile::newcell $cell

    set last [expr {$segments + 1}]
    set pitch [expr {$w + $gap}]
    set height [naptile::leaf::segment_height $l]
    set upper [expr {$height - $head}]
    set right [expr {$last * $pitch + $w}]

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
    set edges [naptile::ring::around ptap -$ring_margin -$ring_margin \
        [expr {$right + $ring_margin}] [expr {$height + $ring_margin}]]
    lassign $edges ix1 iy1 ix2 iy2
    foreach y [list 0 $upper] {
        naptile::rect locali [expr {$ix1 - 100}] $y 0 [expr {$y + $head}]
        naptile::rect locali $right $y [expr {$ix2 + 100}] [expr {$y + $head}]
    }

    # ports on the free heads, in the order of the schematic
    set index 1
    foreach {name slot y} [list R0 1 0 R1 $segments [expr {$segments % 2 ? $upper : 0}]] {
        set x1 [expr {$slot * $pitch}]
        set x [expr {$x1 + $w / 2}]
        set yc [expr {$y + $head / 2}]
        naptile::rect mcon [expr {$x - 85}] [expr {$yc - 85}] [expr {$x + 85}] [expr {$yc + 85}]
        naptile::rect metal1 $x1 $y [expr {$x1 + $w}] [expr {$y + $head}]
        naptile::pin $name metal1 $x1 $y [expr {$x1 + $w}] [expr {$y + $head}] $index
        incr index
    }
    naptile::ring::port ptap $edges SUB 3 ground

    naptile::finish $cell
    return $cell
}
