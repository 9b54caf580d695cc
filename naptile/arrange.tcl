# common-centroid placement of two device groups

namespace eval naptile {}

# pattern of na A-units and nb B-units in rows of equal length, point
# symmetric about the array centre, or an error when the two centroids
# cannot coincide
proc naptile::arrange {na nb rows} {
    foreach value [list $na $nb $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "arrange: counts and rows must be whole numbers of at least 1, not '$value'"
        }
    }
    set total [expr {$na + $nb}]
    if {$total % $rows != 0} {
        error "arrange: $na:$nb makes $total units, which do not fill $rows equal rows"
    }
    set columns [expr {$total / $rows}]

    # both centroids sit at the centre only if each group's coordinate sums are whole
    foreach count [list $na $nb] {
        if {($count * ($columns - 1)) % 2 != 0 || ($count * ($rows - 1)) % 2 != 0} {
            error "arrange: $na:$nb cannot be balanced in $rows row(s) of $columns units"
        }
    }

    # pair every slot with its mirror through the centre, nearest pairs first
    set pairs {}
    set centre {}
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $columns} {incr x} {
            set mx [expr {$columns - 1 - $x}]
            set my [expr {$rows - 1 - $y}]
            if {$mx == $x && $my == $y} {
                set centre [list $x $y]
            } elseif {$y * $columns + $x < $my * $columns + $mx} {
                set distance [expr {abs(2 * $x - $columns + 1) + abs(2 * $y - $rows + 1)}]
                lappend pairs [list $distance $y $x $my $mx]
            }
        }
    }
    set pairs [lsort -integer -index 0 [lsort -integer -index 2 -decreasing [lsort -integer -index 1 $pairs]]]

    set grid [lrepeat $rows [lrepeat $columns B]]
    set left $na
    if {$centre ne ""} {
        if {$na % 2 == 1} {
            lset grid [lindex $centre 1] [lindex $centre 0] A
            incr left -1
        }
    }
    set apairs [expr {$left / 2}]
    set count [llength $pairs]

    # spread the A pairs evenly from the centre outwards
    for {set k 0} {$k < $apairs} {incr k} {
        set index [expr {int(floor(($k + 0.5) * $count / double($apairs)))}]
        lassign [lindex $pairs $index] -> y x my mx
        lset grid $y $x A
        lset grid $my $mx A
    }

    set pattern {}
    foreach row $grid {
        lappend pattern [join $row ""]
    }
    return $pattern
}

# smallest whole multiple of a:b that balances in the given rows
proc naptile::balance {a b rows {most 64}} {
    for {set k 1} {$k * ($a + $b) <= $most} {incr k} {
        if {![catch {arrange [expr {$k * $a}] [expr {$k * $b}] $rows} pattern]} {
            return $pattern
        }
    }
    error "balance: $a:$b cannot be balanced in $rows row(s) within $most units"
}

# mean slot position of one letter, in slots, as {x y}
proc naptile::centroid {pattern letter} {
    set sx 0
    set sy 0
    set n 0
    set y 0
    foreach row $pattern {
        set x 0
        foreach slot [split $row ""] {
            if {$slot eq $letter} {
                incr sx $x
                incr sy $y
                incr n
            }
            incr x
        }
        incr y
    }
    if {$n == 0} {
        error "centroid: no unit $letter in the pattern"
    }
    return [list [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
}

proc naptile::count {pattern letter} {
    return [regexp -all $letter [join $pattern ""]]
}

# cross-coupled quad, bottom row first: ABBA over BAAB
proc naptile::quad_pattern {} {
    return {BAAB ABBA}
}

# one row of columns for groups A, B, C... of the given counts, every
# group's mean position at the row's centre, or an error. Even counts are
# placed in mirror pairs; an odd count takes the centre column, and three
# odd counts take a Latin block of nine columns there.
proc naptile::interleave {counts} {
    set letters {A B C D E F}
    if {[llength $counts] < 2 || [llength $counts] > [llength $letters]} {
        error "interleave: give 2 to [llength $letters] groups, not [llength $counts]"
    }
    set groups [lrange $letters 0 [llength $counts]-1]
    set total 0
    set odd {}
    foreach count $counts letter $groups {
        if {![string is integer -strict $count] || $count < 1} {
            error "interleave: column counts must be whole numbers of at least 1, not '$count'"
        }
        incr total $count
        if {$count % 2} {
            lappend odd $letter
        }
    }
    set what "[join $counts :] columns"

    # centre
    set middle {}
    switch -- [llength $odd] {
        0 {}
        1 {
            set middle $odd
        }
        3 {
            lassign $odd x y z
            foreach letter $odd {
                if {[lindex $counts [lsearch $groups $letter]] < 3} {
                    error "interleave: $what cannot be balanced in one row, because three odd groups need three columns each at the centre"
                }
            }
            set middle [list $x $y $z $y $z $x $z $x $y]
        }
        default {
            error "interleave: $what cannot be balanced in one row, because [llength $odd] groups have an odd count"
        }
    }
    if {$total % 2 == 0 && [llength $odd]} {
        error "interleave: $what cannot be balanced in one row of an even count"
    }

    # left half, in rounds of one pair each that run forwards and back
    set pairs {}
    foreach count $counts letter $groups {
        set used [llength [lsearch -all $middle $letter]]
        lappend pairs [expr {($count - $used) / 2}]
    }
    set left {}
    if {[llength [lsort -unique $pairs]] == 1} {
        set round $groups
        for {set k 0} {$k < [lindex $pairs 0]} {incr k} {
            lappend left {*}$round
            set round [lreverse $round]
        }
    } else {
        set half [tcl::mathop::+ {*}$pairs]
        set placed [lrepeat [llength $groups] 0]
        for {set i 1} {$i <= $half} {incr i} {
            set best -1
            for {set g 0} {$g < [llength $groups]} {incr g} {
                set lag [expr {[lindex $pairs $g] * $i - [lindex $placed $g] * $half}]
                if {[lindex $placed $g] < [lindex $pairs $g] && ($best < 0 || $lag > $most)} {
                    set best $g
                    set most $lag
                }
            }
            lappend left [lindex $groups $best]
            lset placed $best [expr {[lindex $placed $best] + 1}]
        }
    }
    return [join [list {*}$left {*}$middle {*}[lreverse $left]] ""]
}
