# xschem symbols from the port list: inputs and other signals on the left,
# outputs on the right, power on top and ground below

namespace eval naptile::symbol {
    variable half_width 80
    variable pin_pitch 20
    variable stub 20
}

# pin positions as a list of name direction x y side, in port order
proc naptile::symbol::layout {row} {
    variable half_width
    variable pin_pitch
    variable stub
    set sides {left {} right {} top {} bottom {}}
    foreach port [naptile::port_list $row] {
        lassign $port name direction use
        if {$use eq "power"} {
            set side top
        } elseif {$use eq "ground"} {
            set side bottom
        } elseif {$direction eq "output"} {
            set side right
        } else {
            set side left
        }
        dict lappend sides $side $name
    }
    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 1)}]
    set half_height [expr {($rows + 1) * $pin_pitch / 2}]
    set across [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    if {$across * $pin_pitch * 2 > 2 * $half_width} {
        error "symbol of [dict get $row cell]: too many supply pins"
    }

    set places {}
    dict for {side names} $sides {
        set k 0
        foreach name $names {
            set offset [expr {$k * $pin_pitch * 2}]
            switch -- $side {
                left   {set xy [list [expr {-$half_width - $stub}] [expr {-$half_height + $pin_pitch + $k * $pin_pitch}]]}
                right  {set xy [list [expr {$half_width + $stub}] [expr {-$half_height + $pin_pitch + $k * $pin_pitch}]]}
                top    {set xy [list $offset [expr {-$half_height - $stub}]]}
                bottom {set xy [list $offset [expr {$half_height + $stub}]]}
            }
            dict set places $name [list {*}$xy $side]
            incr k
        }
    }
    set pins {}
    foreach port [naptile::port_list $row] {
        lassign $port name direction
        lappend pins [list $name $direction {*}[dict get $places $name]]
    }
    return [list $half_height $pins]
}

# xschem unescapes spice_sym_def three times: the file reader takes braces
# and backslashes, the attribute parser quotes and backslashes, and the
# netlister backslashes again and replaces @name with the instance name
proc naptile::symbol::quoted {text} {
    set text [string map {\\ \\\\ @ \\@ \" \\\"} $text]
    set text [string map {\\ \\\\ \" \\\"} $text]
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

# netlist is the cell's subcircuit, which xschem writes once into the deck
# of any schematic that places the symbol
proc naptile::symbol::text {cell row netlist} {
    variable half_width
    variable stub
    dict set row cell $cell
    lassign [layout $row] half_height pins
    set properties [list type=subcircuit {format="@name @pinlist @symname"} {template="name=x1"} \
        "spice_sym_def=\"[quoted $netlist]\""]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {[join $properties \n]\n}" \
        "V {}" "S {}" "E {}"]

    # body and stubs
    set x $half_width
    set y $half_height
    foreach edge [list [list -$x -$y $x -$y] [list -$x $y $x $y] [list -$x -$y -$x $y] [list $x -$y $x $y]] {
        lappend lines "L 4 [join $edge] {}"
    }
    foreach pin $pins {
        lassign $pin name direction px py side
        switch -- $side {
            left   {set inner [list [expr {$px + $stub}] $py]}
            right  {set inner [list [expr {$px - $stub}] $py]}
            top    {set inner [list $px [expr {$py + $stub}]]}
            bottom {set inner [list $px [expr {$py - $stub}]]}
        }
        lappend lines "L 7 $px $py [join $inner] {}"
    }

    # pins, whose order is the order of the subcircuit's nodes
    foreach pin $pins {
        lassign $pin name direction px py
        set dir [dict get {input in output out inout inout} $direction]
        lappend lines [format "B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" \
            [expr {$px - 2.5}] [expr {$py - 2.5}] [expr {$px + 2.5}] [expr {$py + 2.5}] $name $dir]
    }

    # labels
    foreach pin $pins {
        lassign $pin name direction px py side
        switch -- $side {
            left   {lappend lines "T {$name} [expr {$px + $stub + 5}] [expr {$py - 6}] 0 0 0.15 0.15 {}"}
            right  {lappend lines "T {$name} [expr {$px - $stub - 5}] [expr {$py - 6}] 0 1 0.15 0.15 {}"}
            top    {lappend lines "T {$name} [expr {$px + 4}] [expr {$py + $stub}] 0 0 0.15 0.15 {}"}
            bottom {lappend lines "T {$name} [expr {$px + 4}] [expr {$py - $stub - 12}] 0 0 0.15 0.15 {}"}
        }
    }
    lappend lines "T {@symname} -$x [expr {-$half_height - 16}] 0 0 0.2 0.2 {}"
    lappend lines "T {@name} -$x [expr {$half_height + 4}] 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}
