# schematic netlists written from the size table, apart from the layout code

namespace eval naptile::schematic {}

proc naptile::schematic::model {device} {
    return sky130_fd_pr__$device
}

# supply of the rail that a mirror's sources, dummies and body sit on
proc naptile::schematic::rail {device} {
    if {[string match nfet* $device]} {
        return VSS
    }
    return VDD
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

# mirror: IN is the diode (group A), OUT the output (group B), and a dummy stack
# at both ends of every row with its gates and both ends on the rail
proc naptile::schematic::mirror {cell row pattern} {
    set device [dict get $row device]
    set rail [rail $device]
    set w [dict get $row w]
    set l [dict get $row l]
    set stack [dict get $row stack]
    set lines [list "* $cell: [dict get $row ratio] mirror, pattern $pattern" \
        ".subckt $cell IN OUT $rail"]
    set r 0
    foreach slots $pattern {
        set units [list D {*}[split $slots ""] D]
        set x 0
        foreach unit $units {
            switch -- $unit {
                A {set drain IN; set gate IN}
                B {set drain OUT; set gate IN}
                D {set drain $rail; set gate $rail}
            }
            lappend lines {*}[stack "u${r}_$x" $drain $gate $rail $rail $device $w $l $stack]
            incr x
        }
        incr r
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# single unit with its body as a port
proc naptile::schematic::device {cell row} {
    set lines [list "* $cell: one unit of [dict get $row stack] series gates" ".subckt $cell D G S B"]
    lappend lines {*}[stack u D G S B [dict get $row device] [dict get $row w] [dict get $row l] [dict get $row stack]]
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
        if {[dict get $row kind] eq "device"} {
            set text [schematic::device $cell $row]
        } else {
            set text [schematic::mirror $cell $row [dict get $row pattern]]
        }
        schematic::write [file join $folder $cell.spice] $text
    }
}
