# block assembly: built primitives placed as subcells, joined on metal 3 and
# metal 4, which no primitive but the MiM array uses, inside the block's own
# closed p-tap ring; coordinates are integer nm

namespace eval naptile::block {
    # wire width on metal 3 and metal 4, and the square pads of a via stack
    variable wire 500
    variable pads {metal1 320 metal2 400 metal3 500 metal4 500}
    variable cuts {via1 260 via2 280 via3 320}
    # space between the placed cells and the block's ring
    variable margin 1500
    # the block being drawn: instance -> {cell x y}, cell -> {box pins}
    variable placed {}
    variable cells {}
    # the net that the shapes drawn next belong to ("" for none), and every
    # shape drawn with a net as {layer x1 y1 x2 y2 net}, for the clash check
    variable net ""
    variable shapes {}
    # least space between two shapes of different nets on the metals that a
    # block draws, nm (the kit's met1.2, met2.2, met3.2 and met4.2)
    variable space {metal1 140 metal2 140 metal3 300 metal4 300}
    namespace export put path net
}

# the net of the shapes drawn from here on
proc naptile::block::net {name} {
    variable net
    set net $name
}

# a rectangle of the block's own wiring, kept with its net
proc naptile::block::draw {layer x1 y1 x2 y2} {
    variable net
    variable shapes
    naptile::rect $layer $x1 $y1 $x2 $y2
    if {$net ne ""} {
        lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
    }
}

# pairs of the block's own shapes on one metal that belong to different nets
# and overlap or lie closer than the metal's least space; a wire drawn onto a
# foreign net would join the two nets without any rule error, which only LVS
# would show, so the build stops on the first such pair here
proc naptile::block::clashes {} {
    variable shapes
    variable space
    set found {}
    set by_layer {}
    foreach shape $shapes {
        dict lappend by_layer [lindex $shape 0] $shape
    }
    dict for {layer list} $by_layer {
        # a cut lies inside the pads of its own stack, which are checked
        if {![dict exists $space $layer]} {
            continue
        }
        set gap [dict get $space $layer]
        set list [lsort -integer -index 1 $list]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] - ax1 ay1 ax2 ay2 anet
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] - bx1 by1 bx2 by2 bnet
                if {$bx1 >= $ax2 + $gap} {
                    break
                }
                if {$anet eq $bnet} {
                    continue
                }
                if {$by1 < $ay2 + $gap && $ay1 < $by2 + $gap} {
                    # closer than the space in both axes: corners count by their distance
                    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
                    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
                    if {$dx * $dx + $dy * $dy < $gap * $gap} {
                        lappend found "$layer $anet ($ax1 $ay1 $ax2 $ay2) and $bnet ($bx1 $by1 $bx2 $by2)"
                    }
                }
            }
        }
    }
    return $found
}

# bounding box and pin shapes of a built cell, read from its LEF view:
# {box {x1 y1 x2 y2} pins {NAME {{layer x1 y1 x2 y2} ...} ...}} in the cell's
# own nm; the LEF's RECT coordinates are the cell's own, and its ORIGIN
# places the box's lower left
proc naptile::block::view {path} {
    if {![file readable $path]} {
        error "block: no LEF view $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {ORIGIN\s+(\S+)\s+(\S+)\s*;} $text -> ox oy]
            || ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} {
        error "block: $path has no ORIGIN or SIZE"
    }
    set nm {value {expr {round($value * 1000)}}}
    set box [list [apply $nm -$ox] [apply $nm -$oy] [apply $nm [expr {$w - $ox}]] [apply $nm [expr {$h - $oy}]]]
    set pins {}
    set pin ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict set pins $pin {}
        } elseif {[regexp {^\s*OBS\s*$} $line]
                || ([regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $pin)} {
            set pin ""
        } elseif {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
        } elseif {$pin ne "" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> a b c d]} {
            dict lappend pins $pin [list $layer [apply $nm $a] [apply $nm $b] [apply $nm $c] [apply $nm $d]]
        }
    }
    if {![dict size $pins]} {
        error "block: $path has no pins"
    }
    return [dict create box $box pins $pins]
}

proc naptile::block::start {name lef_folder} {
    variable placed
    variable cells
    variable folder
    variable net
    variable shapes
    set placed {}
    set cells {}
    set net ""
    set shapes {}
    set folder $lef_folder
    # the ring pieces of the primitives' build serve the block's ring too
    foreach piece [lmap part {edge_h edge_v corner} {naptile::ring::piece_name ptap $part}] {
        if {![file exists $piece.mag]} {
            error "block $name: no ring piece $piece.mag in [pwd]"
        }
        if {[file join [pwd] $piece] ni $naptile::made} {
            lappend naptile::made [file join [pwd] $piece]
        }
    }
    naptile::newcell $name
}

# a subcell with the lower left of its box at x y
proc naptile::block::put {instance cell x y} {
    variable placed
    variable cells
    variable folder
    if {[dict exists $placed $instance]} {
        error "block: instance $instance placed twice"
    }
    if {![dict exists $cells $cell]} {
        dict set cells $cell [view [file join $folder $cell.lef]]
    }
    lassign [dict get $cells $cell box] bx1 by1
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    naptile::place $cell $ox $oy
    identify $instance
    dict set placed $instance [list $cell $ox $oy]
    return [box_of $instance]
}

proc naptile::block::box_of {instance} {
    variable placed
    variable cells
    lassign [dict get $placed $instance] cell ox oy
    lassign [dict get $cells $cell box] x1 y1 x2 y2
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}

# a point on a pin of an instance, on the given layer: the rectangle of the
# pin that lies nearest to x y (either may be "" for the centre of the first
# rectangle), with the point pulled inside it by half a pad
proc naptile::block::at {instance pin layer {x ""} {y ""}} {
    set lef [dict get {metal1 met1 metal2 met2 metal3 met3 metal4 met4} $layer]
    variable placed
    variable cells
    variable pads
    if {![dict exists $placed $instance]} {
        error "block: no instance $instance"
    }
    lassign [dict get $placed $instance] cell ox oy
    if {![dict exists $cells $cell pins $pin]} {
        error "block: $cell has no pin $pin"
    }
    set inset [expr {[dict get $pads $layer] / 2}]
    set best ""
    foreach shape [dict get $cells $cell pins $pin] {
        lassign $shape on x1 y1 x2 y2
        if {$on ne $lef} {
            continue
        }
        set x1 [expr {$x1 + $ox}]
        set x2 [expr {$x2 + $ox}]
        set y1 [expr {$y1 + $oy}]
        set y2 [expr {$y2 + $oy}]
        set px [expr {$x eq "" ? ($x1 + $x2) / 2 : $x}]
        set py [expr {$y eq "" ? ($y1 + $y2) / 2 : $y}]
        # pulled inside, or onto the centre line where the shape is narrower than the pad
        set cx [expr {$x2 - $x1 >= 2 * $inset ? min(max($px, $x1 + $inset), $x2 - $inset) : ($x1 + $x2) / 2}]
        set cy [expr {$y2 - $y1 >= 2 * $inset ? min(max($py, $y1 + $inset), $y2 - $inset) : ($y1 + $y2) / 2}]
        set cx [expr {$cx - $cx % 5}]
        set cy [expr {$cy - $cy % 5}]
        set distance [expr {abs($cx - $px) + abs($cy - $py)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $cx $cy]
        }
    }
    if {$best eq ""} {
        error "block: pin $pin of $cell has no $layer shape"
    }
    return [lrange $best 1 2]
}

proc naptile::block::square {layer x y size} {
    set h [naptile::half $size]
    draw $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from layer up to layer top at x y, with pads that meet every
# enclosure rule of the stack
proc naptile::block::up {layer x y {top metal4}} {
    variable pads
    variable cuts
    set order {metal1 metal2 metal3 metal4}
    set from [lsearch $order $layer]
    set to [lsearch $order $top]
    if {$from < 0 || $to < $from} {
        error "block: no via stack from $layer to $top"
    }
    foreach metal [lrange $order $from $to] {
        square $metal $x $y [dict get $pads $metal]
    }
    foreach cut [lrange {via1 via2 via3} $from [expr {$to - 1}]] {
        square $cut $x $y [dict get $cuts $cut]
    }
}

# a path of points joined by horizontal runs on metal 3 and vertical runs on
# metal 4; each point is {x y}, {x y layer} for a point on a wire of the
# block's own on that layer, or a pin {instance pin layer ?x? ?y?}. A pin or
# a point with a layer takes a via stack from its layer up to the runs that
# meet it; a point where
# the path turns, and a point at either end, which joins the runs of another
# path, take a via between metal 3 and metal 4.
proc naptile::block::path {args} {
    variable wire
    set points {}
    set layers {}
    foreach end $args {
        if {[llength $end] == 2} {
            lappend points $end
            lappend layers ""
        } elseif {[llength $end] == 3 && [string is integer -strict [lindex $end 0]]} {
            lappend points [lrange $end 0 1]
            lappend layers [lindex $end 2]
        } else {
            lappend points [at {*}$end]
            lappend layers [lindex $end 2]
        }
    }
    if {[llength $points] < 2} {
        error "block: a path needs two points"
    }
    set h [naptile::half $wire]
    set runs {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x1 y1
        lassign [lindex $points $i] x2 y2
        if {$y1 == $y2 && $x1 != $x2} {
            draw metal3 [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
            lappend runs metal3
        } elseif {$x1 == $x2 && $y1 != $y2} {
            draw metal4 [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
            lappend runs metal4
        } else {
            error "block: path step from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
        }
    }
    for {set i 0} {$i < [llength $points]} {incr i} {
        set meeting [lsort -unique [lrange $runs [expr {max($i - 1, 0)}] [expr {min($i, [llength $runs] - 1)}]]]
        set top [expr {"metal4" in $meeting ? "metal4" : "metal3"}]
        set layer [lindex $layers $i]
        if {$layer eq ""} {
            # a turn, or an end that joins another path's run on either metal
            set end [expr {$i == 0 || $i == [llength $points] - 1}]
            set layer [expr {[llength $meeting] == 2 || $end ? "metal3" : ""}]
            if {$end} {
                set top metal4
            }
        }
        if {$layer ne ""} {
            up $layer {*}[lindex $points $i] $top
        }
    }
    return $points
}

# the block's own p-tap ring around every placed cell; returns the ring's
# edges, and the block's script ties the ring to its ground port
proc naptile::block::ring {} {
    variable placed
    variable margin
    set boxes [lmap instance [dict keys $placed] {box_of $instance}]
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    return [naptile::ring::around ptap [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# a port of the block: a square of metal 4 at x y, labelled, numbered in the
# order of the schematic's subcircuit
proc naptile::block::pin {name index direction use x y} {
    set size 1000
    set h [naptile::half $size]
    net $name
    draw metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [naptile::iu [expr {$x - $h}]] [naptile::iu [expr {$y - $h}]] [naptile::iu [expr {$x + $h}]] [naptile::iu [expr {$y + $h}]]
    label $name c metal4
    port $name make $index
    port $name use $use
    port $name class $direction
}

# the views of the finished block: mag, gds, lef, and the flat extraction
# that the layout checks read
proc naptile::block::finish {name views} {
    naptile::finish $name
    load $name
    gds write [file join [dict get $views gds] $name.gds]
    lef write [file join [dict get $views lef] $name.lef]
    if {[dict exists $views ext]} {
        naptile::extract_flat $name [dict get $views ext]
    }
}

# one block drawn by the procedure draw into the build folder's mag, gds,
# lef and ext views, and checked with Magic's full rule deck; the primitives
# that it places must be built there first
proc naptile::block::build {name build draw} {
    set views {}
    foreach view {mag gds lef ext} {
        dict set views $view [file normalize [file join $build $view]]
        if {![file isdirectory [dict get $views $view]]} {
            error "block $name: no folder [dict get $views $view]; build the primitives first"
        }
    }
    set here [pwd]
    cd [dict get $views mag]
    try {
        start $name [dict get $views lef]
        uplevel #0 $draw
        set found [clashes]
        if {[llength $found]} {
            error "$name: [llength $found] pairs of wires of different nets touch or lie too close, first [lindex $found 0]"
        }
        finish $name $views
        lassign [dict get [naptile::check_rules [list $name] [dict get $views mag]] $name] count why
    } finally {
        cd $here
    }
    if {$count != 0} {
        error "$name has $count magic drc errors: $why"
    }
    lassign [box_of_cell $name] x1 y1 x2 y2
    puts [format "built %s, %d magic drc errors, %.2f x %.2f um" $name $count \
        [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
}

proc naptile::block::box_of_cell {name} {
    load $name
    select top cell
    set units [lindex [units] 0]
    units internal
    set values [box values]
    units $units
    return [lmap v $values {expr {$v * $naptile::grid}}]
}
