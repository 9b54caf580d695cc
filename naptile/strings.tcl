# string mirror: one row of single-gate columns between two dummies, each
# matched device a string of columns linked in series on metal 2 tracks
# above and below the row, every active gate on one poly line

namespace eval naptile::strings {
    # nm
    variable gap 600
    variable outer 450
    variable ring_margin 500
    variable via_row 290
    variable track 300
    variable track_pitch 500
    variable first_track 100
}

proc naptile::strings::drain_name {row group} {
    return [lindex [naptile::port_names $row] $group]
}

# 1 when the gate line is a port of its own (ratio G:A:B), else 0
proc naptile::strings::gated {row} {
    return [expr {[dict exists $row gated] && [dict get $row gated]}]
}

# the port whose current the others are measured against (the diode IN, or
# OUT1 of a gated row), then the measured outputs
proc naptile::strings::measured {row} {
    set names [naptile::port_names $row]
    if {[gated $row]} {
        return [list [lindex $names 0] [lrange $names 1 end-2]]
    }
    return [list [lindex $names 0] [lrange $names 1 end-1]]
}

# slots of the columns of every finger in series order, from the rail end,
# as a list of groups, each a list of fingers; slot 0 is the left dummy
proc naptile::strings::chains {row} {
    set pattern [split [lindex [dict get $row pattern] 0] ""]
    set stack [dict get $row stack]
    set chains {}
    set group 0
    foreach fingers [dict get $row fingers] letter {A B C D E F} {
        if {$fingers eq ""} {
            break
        }
        set slots {}
        set slot 1
        foreach unit $pattern {
            if {$unit eq $letter} {
                lappend slots $slot
            }
            incr slot
        }

        # fingers folded over the group's columns, so that each finger keeps
        # the group's centre when the columns allow it
        set strings [lrepeat $fingers {}]
        set fold [expr {[llength $slots] % (2 * $fingers) == 0}]
        set k 0
        foreach slot $slots {
            if {$fold} {
                set r [expr {$k % (2 * $fingers)}]
                set finger [expr {$r < $fingers ? $r : 2 * $fingers - 1 - $r}]
            } else {
                set finger [expr {$k % $fingers}]
            }
            lset strings $finger [list {*}[lindex $strings $finger] $slot]
            incr k
        }
        foreach string $strings {
            if {[llength $string] != $stack} {
                error "group $letter: a finger of [llength $string] columns, not $stack"
            }
        }
        lappend chains $strings
        incr group
    }
    return $chains
}

# what each column end connects to: rail, drain GROUP or link NUMBER; the
# drain end of every string is the top of its last column, so the links
# alternate from there and the rail end falls at the top or the bottom
proc naptile::strings::ends {row} {
    set stack [dict get $row stack]
    set ends {}
    set link 0
    set group 0
    foreach strings [chains $row] {
        foreach string $strings {
            set first [lindex $string 0]
            set side [expr {$stack % 2 ? "bottom" : "top"}]
            dict set ends $first $side rail
            for {set k 1} {$k < $stack} {incr k} {
                set side [expr {($stack - $k) % 2 ? "bottom" : "top"}]
                dict set ends [lindex $string $k-1] $side [list link $link]
                dict set ends [lindex $string $k] $side [list link $link]
                incr link
            }
            dict set ends [lindex $string end] top [list drain $group]
        }
        incr group
    }
    return $ends
}

# links of one side as {link slot1 slot2 track}, packed onto the fewest
# tracks; a track takes the next link that starts right of its last one
proc naptile::strings::links {ends side} {
    set spans {}
    dict for {slot terminals} $ends {
        if {[dict exists $terminals $side] && [lindex [dict get $terminals $side] 0] eq "link"} {
            dict lappend spans [lindex [dict get $terminals $side] 1] $slot
        }
    }
    set list {}
    dict for {link slots} $spans {
        lappend list [list $link {*}[lsort -integer $slots]]
    }
    set packed {}
    set reach {}
    foreach span [lsort -integer -index 1 $list] {
        lassign $span link left right
        set track 0
        while {$track < [llength $reach] && [lindex $reach $track] >= $left} {
            incr track
        }
        if {$track == [llength $reach]} {
            lappend reach $right
        } else {
            lset reach $track $right
        }
        lappend packed [list $link $left $right $track]
    }
    return [list $packed [llength $reach]]
}

# slots, tracks and ring of a string row, in nm, without drawing
proc naptile::strings::frame {row} {
    variable gap
    variable outer
    variable ring_margin
    variable via_row
    variable track
    variable track_pitch
    variable first_track

    set w [dict get $row w_nm]
    set slots [list D {*}[split [lindex [dict get $row pattern] 0] ""] D]
    set last [expr {[llength $slots] - 1}]
    set pitch [expr {$w + $gap}]
    set height [naptile::leaf::height [dict get $row l_nm] 1]
    set contact_y [expr {$height + $via_row}]

    set ends [ends $row]
    lassign [links $ends top] top_links top_count
    lassign [links $ends bottom] bottom_links bottom_count

    # link tracks nearest the row, then the outputs, then IN outermost; a
    # gated row has its gate track beyond them
    set groups [llength [dict get $row fingers]]
    set gated [gated $row]
    set tracks {}
    for {set k 0} {$k < $top_count + $groups + $gated} {incr k} {
        lappend tracks [expr {$height + $first_track + $k * $track_pitch}]
    }
    set drains {}
    for {set group 1} {$group < $groups} {incr group} {
        lappend drains [lindex $tracks [expr {$top_count + $group - 1}]]
    }
    set drains [list [lindex $tracks [expr {$top_count + $groups - 1}]] {*}$drains]
    set gate_track [lindex $tracks end]
    set below {}
    for {set k 0} {$k < $bottom_count} {incr k} {
        lappend below [expr {-$first_track - $track - $k * $track_pitch}]
    }
    set top [expr {[lindex $tracks end] + $track}]
    set bottom [expr {$bottom_count ? [lindex $below end] : -$first_track - $track}]

    set ring_box [list [expr {-$outer - $ring_margin}] [expr {$bottom - $ring_margin}] \
        [expr {$last * $pitch + $w + $outer + $ring_margin}] [expr {$top + $ring_margin}]]
    set diffusion {}
    for {set i 0} {$i <= $last} {incr i} {
        lappend diffusion [list [expr {$i * $pitch}] 0 [expr {$i * $pitch + $w}] $height]
    }
    return [dict create slots $slots last $last pitch $pitch height $height contact_y $contact_y \
        ends $ends top_links $top_links bottom_links $bottom_links tracks $tracks below $below \
        drains $drains gate_track $gate_track ring_box $ring_box ring [naptile::ring::inner {*}$ring_box] diffusion $diffusion]
}

# metal-1 stub from y1 to y2 at x, with a via onto the track at y when y is given
proc naptile::strings::stub {x y1 y2 {y ""}} {
    variable track
    naptile::rect metal1 [expr {$x - 130}] [expr {min($y1, $y2)}] [expr {$x + 130}] [expr {max($y1, $y2)}]
    if {$y ne ""} {
        naptile::mirror::via $x [expr {$y + $track / 2}]
    }
}

proc naptile::strings::build {cell row} {
    variable track

    set w [dict get $row w_nm]
    set l [dict get $row l_nm]
    set rail_name [naptile::kit::fact [dict get $row device] rail]
    set spine $naptile::mirror::spine

    lassign [naptile::leaf::prepare [dict replace $row stack 1]] unit ring_type
    naptile::newcell $cell

    set frame [frame $row]
    dict with frame {}
    set gate [lindex [naptile::leaf::gate_rows $l 1] 0]
    set middle [naptile::half $w]
    lassign $ring ix1 iy1 ix2 iy2

    for {set i 0} {$i <= $last} {incr i} {
        naptile::place $unit [expr {$i * $pitch}] 0
    }

    # one gate line across the active columns, with a contact in every gap
    set gate_x {}
    for {set i 1} {$i < $last - 1} {incr i} {
        set x1 [expr {$i * $pitch + $w}]
        set x2 [expr {($i + 1) * $pitch}]
        naptile::rect poly $x1 $gate $x2 [expr {$gate + $l}]
        set x [expr {($x1 + $x2) / 2}]
        naptile::rect poly [expr {$x - $spine / 2}] $gate [expr {$x + $spine / 2}] $contact_y
        naptile::mirror::gate_contact $x $contact_y
        lappend gate_x $x
    }

    # dummies: gate taken out to a spine beside the row, diffusion shorted
    # on li1 and tied to the ring at the bottom
    foreach i [list 0 $last] side {-1 1} {
        set x0 [expr {$i * $pitch}]
        set x [naptile::mirror::dummy_gate naptile::rect $x0 [dict replace $row stack 1] $side $contact_y]
        naptile::mirror::gate_contact $x $contact_y
        naptile::rect locali [expr {$x0 + 60}] 0 [expr {$x0 + $w - 60}] $height
        if {$side < 0} {
            naptile::rect locali [expr {$ix1 - 100}] -20 [expr {$x0 + $w - 60}] 310
            naptile::rect metal1 [expr {$ix1 - 100}] [expr {$contact_y - 60}] [expr {$x + 130}] [expr {$contact_y + 230}]
        } else {
            naptile::rect locali [expr {$x0 + 60}] -20 [expr {$ix2 + 100}] 310
            naptile::rect metal1 [expr {$x - 130}] [expr {$contact_y - 60}] [expr {$ix2 + 100}] [expr {$contact_y + 230}]
        }
    }

    # column ends: links and drains onto their tracks, the rail into the ring
    set link_track {}
    foreach span $top_links {
        dict set link_track top [lindex $span 0] [lindex $tracks [lindex $span 3]]
    }
    foreach span $bottom_links {
        dict set link_track bottom [lindex $span 0] [lindex $below [lindex $span 3]]
    }
    dict for {slot terminals} $ends {
        set x [expr {$slot * $pitch + $middle}]
        dict for {side terminal} $terminals {
            lassign $terminal what value
            if {$side eq "top"} {
                set from [expr {$height - 290}]
                naptile::rect mcon [expr {$x - 85}] [expr {$height - 230}] [expr {$x + 85}] [expr {$height - 60}]
            } else {
                set from 290
                naptile::rect mcon [expr {$x - 85}] 60 [expr {$x + 85}] 230
            }
            switch -- $what {
                rail {
                    stub $x $from [expr {$side eq "top" ? $iy2 + 100 : $iy1 - 100}]
                }
                drain {
                    set y [lindex $drains $value]
                    stub $x $from [expr {$y + $track + 40}] $y
                }
                link {
                    set y [dict get $link_track $side $value]
                    if {$side eq "top"} {
                        stub $x $from [expr {$y + $track + 40}] $y
                    } else {
                        stub $x $from [expr {$y - 40}] $y
                    }
                }
            }
        }
    }
    foreach x $gate_x {
        stub $x [expr {$contact_y - 60}] [expr {$gate_track + $track + 40}] $gate_track
    }

    # tracks
    foreach span $top_links {
        lassign $span link left right number
        set y [lindex $tracks $number]
        naptile::rect metal2 [expr {$left * $pitch + $middle - 300}] $y [expr {$right * $pitch + $middle + 300}] [expr {$y + $track}]
    }
    foreach span $bottom_links {
        lassign $span link left right number
        set y [lindex $below $number]
        naptile::rect metal2 [expr {$left * $pitch + $middle - 300}] $y [expr {$right * $pitch + $middle + 300}] [expr {$y + $track}]
    }
    set tx1 [expr {$pitch + $middle - 450}]
    set tx2 [expr {($last - 1) * $pitch + $middle + 450}]
    set lines $drains
    if {[gated $row]} {
        lappend lines $gate_track
    }
    foreach y $lines name [lrange [naptile::port_names $row] 0 end-1] {
        naptile::rect metal2 $tx1 $y $tx2 [expr {$y + $track}]
        naptile::pin $row $name metal2 $tx1 $y [expr {$tx1 + 600}] [expr {$y + $track}]
    }

    # ring, with the rail port
    set edges [naptile::ring::around $ring_type {*}$ring_box]
    naptile::ring::port $ring_type $edges $row $rail_name

    naptile::finish $cell
    return $cell
}
