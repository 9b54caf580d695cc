# schematic netlists written from the size table, apart from the layout code

namespace eval naptile::schematic {}

proc naptile::schematic::model {device} {
    return [naptile::kit::fact $device model]
}

proc naptile::schematic::header {cell row} {
    return ".subckt $cell [naptile::port_names $row]"
}

# series stack from the rail (source end) to drain; returns device lines
proc naptile::schematic::stack {prefix drain gate rail body device w l stack} {
    set lines {}
    set below $rail
    for {set s 1} {$s <= $stack} {incr s} {
        set above [expr {$s == $stack ? $drain : "${prefix}_$s"}]
        lappend lines [format "X%s_%d %s %s %s %s %s W=%s L=%s" \
            $prefix $s $above $gate $below $body [model $device] $w $l]
        set below $above
    }
    return $lines
}

# stacks of every row of the pattern between a dummy at each end; nets maps
# each slot letter to the drain, gate and source of its stack
proc naptile::schematic::rows {row nets body} {
    set lines {}
    set r 0
    foreach slots [dict get $row pattern] {
        set x 0
        foreach unit [list D {*}[split $slots ""] D] {
            lassign [dict get $nets $unit] drain gate source
            lappend lines {*}[stack "u${r}_$x" $drain $gate $source $body [dict get $row device] \
                [dict get $row w] [dict get $row l] [dict get $row stack]]
            incr x
        }
        incr r
    }
    return $lines
}

# mirror: IN is the diode (group A), OUT the output (group B), and a dummy stack
# at both ends of every row with its gates and both ends on the rail
proc naptile::schematic::mirror {cell row} {
    set pattern [dict get $row pattern]
    set rail [naptile::kit::fact [dict get $row device] rail]
    set lines [list "* $cell: [dict get $row ratio] mirror, pattern $pattern" [header $cell $row]]
    lappend lines {*}[rows $row [list A [list IN IN $rail] B [list OUT IN $rail] D [list $rail $rail $rail]] $rail]
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# string mirror: every finger of group A runs from the rail to IN, of the
# other groups to their outputs, each a series string of single gates on IN,
# with a dummy gate at both ends of the row wholly on the rail; in a gated
# row each group runs to its own OUT and every gate is on G
proc naptile::schematic::strings {cell row} {
    set rail [naptile::kit::fact [dict get $row device] rail]
    set ports [naptile::port_names $row]
    set gate [expr {[naptile::strings::gated $row] ? "G" : "IN"}]
    set lines [list "* $cell: [dict get $row ratio] string mirror, strings of [dict get $row stack] gates" [header $cell $row]]
    set dummy [list $rail $rail $rail $rail [dict get $row device] [dict get $row w] [dict get $row l] 1]
    lappend lines {*}[stack dl {*}$dummy]
    set group 0
    set groups [llength [dict get $row fingers]]
    foreach fingers [dict get $row fingers] drain [lrange $ports 0 $groups-1] {
        set letter [format %c [expr {97 + $group}]]
        for {set f 1} {$f <= $fingers} {incr f} {
            lappend lines {*}[stack $letter$f $drain $gate $rail $rail [dict get $row device] \
                [dict get $row w] [dict get $row l] [dict get $row stack]]
        }
        incr group
    }
    lappend lines {*}[stack dr {*}$dummy]
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# single unit with its body as a port
proc naptile::schematic::device {cell row} {
    set lines [list "* $cell: one unit of [dict get $row stack] series gates" [header $cell $row]]
    lappend lines {*}[stack u D G S B [dict get $row device] [dict get $row w] [dict get $row l] [dict get $row stack]]
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# cross-coupled quad: A units drive DA from GA, B units DB from GB, all
# sources on S; dummies at both ends of each row with every terminal on B
proc naptile::schematic::quad {cell row} {
    set pattern [dict get $row pattern]
    set lines [list "* $cell: cross-coupled quad, rows [join $pattern /]" [header $cell $row]]
    lappend lines {*}[rows $row {A {DA GA S} B {DB GB S} D {B B B}} B]
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# MiM array: active units between TOP and BOT, fringed by one ring of dummy
# units whose plates are both tied to BOT; the top plate comes first
proc naptile::schematic::mim {cell row} {
    lassign [dict get $row array] across up
    set lines [list "* $cell: [dict get $row ratio] MiM array with a ring of dummy units" [header $cell $row]]
    for {set y 0} {$y < $up + 2} {incr y} {
        for {set x 0} {$x < $across + 2} {incr x} {
            set active [expr {$x > 0 && $x <= $across && $y > 0 && $y <= $up}]
            lappend lines [format "XC%d_%d %s BOT %s W=%s L=%s" $y $x \
                [expr {$active ? "TOP" : "BOT"}] [model [dict get $row device]] \
                [dict get $row w] [dict get $row l]]
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# res_xhigh_po segments in series from R0 to R1 over the substrate SUB, in the
# order of the layout row, with a dummy segment at each end wholly on SUB
proc naptile::schematic::res_model {row} {
    return [format "%s_%dp%02d" [model [dict get $row device]] \
        [expr {int([dict get $row w])}] [expr {round(fmod([dict get $row w], 1.0) * 100)}]]
}

proc naptile::schematic::res {cell row} {
    set segments [dict get $row stack]
    set model [res_model $row]
    set lines [list "* $cell: $segments res_xhigh_po segments in series between two dummies" [header $cell $row]]
    set below R0
    for {set s 0} {$s <= $segments + 1} {incr s} {
        if {$s == 0 || $s > $segments} {
            lassign {SUB SUB} head tail
        } else {
            set head $below
            set tail [expr {$s == $segments ? "R1" : "n$s"}]
            set below $tail
        }
        lappend lines "XR$s $head $tail SUB $model L=[dict get $row l]"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

proc naptile::schematic::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc naptile::schematics {plan folder} {
    file mkdir $folder
    dict for {cell row} $plan {
        set text [schematic::[dict get $row kind] $cell $row]
        schematic::write [file join $folder $cell.spice] $text
    }
}
