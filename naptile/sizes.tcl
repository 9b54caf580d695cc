# size table reader

namespace eval naptile::sizes {
    variable columns {cell kind device w l stack ratio rows iunit}
    # devices that each kind is tiled from
    variable kinds {
        mirror {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
        strings {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
        device {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
        quad   {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
        mim    {cap_mim_m3_1}
        res    {res_xhigh_po}
    }
}

proc naptile::sizes::fail {where message} {
    error "size table $where: $message"
}

# value of a SPICE-style number such as 20n
proc naptile::sizes::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        error "not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

proc naptile::sizes::on_grid {um} {
    set nm [expr {$um * 1000.0}]
    set whole [expr {round($nm)}]
    return [expr {abs($nm - $whole) < 1e-6 && $whole % 5 == 0}]
}

proc naptile::sizes::whole {where row key} {
    set value [dict get $row $key]
    if {![string is integer -strict $value] || $value < 1} {
        fail $where "$key '$value' is not a whole number of at least 1"
    }
    return $value
}

# a column that the row's kind does not use is written -
proc naptile::sizes::unused {where row keys} {
    foreach key $keys {
        if {[dict get $row $key] ne "-"} {
            fail $where "a [dict get $row kind] row takes - as its $key, not '[dict get $row $key]'"
        }
    }
}

proc naptile::sizes::current {where row} {
    if {[catch {number [dict get $row iunit]} current] || $current <= 0} {
        fail $where "unit current '[dict get $row iunit]' is not a positive number"
    }
    return $current
}

# nm as um without trailing zeros
proc naptile::sizes::um {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
}

# the W and L of a MOS row must simulate at every process corner; the l
# column is the L of each gate of a stack, so it is checked as it stands
proc naptile::sizes::modelled {where row} {
    dict with row {}
    if {[catch {naptile::models::fault $device $w $l} reason]} {
        fail $where $reason
    }
    if {$reason eq ""} {
        return
    }
    set widest [naptile::models::reach $device w]
    if {$w_nm > $widest} {
        fail $where "W $w um of $device is above [um $widest] um, the largest that its models cover ($reason)"
    }
    set spans [naptile::models::lengths $device $w_nm]
    if {![llength $spans]} {
        fail $where "W $w um of $device lies in a gap of its models, which cover no L at this W ($reason)"
    }
    set most [lindex $spans end 1]
    if {$l_nm > $most} {
        fail $where "L $l um of $device at W $w um is above [um $most] um, the largest that its models cover ($reason)"
    }
    set covered {}
    foreach span $spans {
        lappend covered "[um [lindex $span 0]] to [um [lindex $span 1]] um"
    }
    fail $where "L $l um of $device at W $w um lies in a gap of its models, which cover L of [join $covered { and }] at this W ($reason)"
}

proc naptile::sizes::entry {where fields} {
    variable columns
    variable kinds

    if {[llength $fields] != [llength $columns]} {
        fail $where "expected [llength $columns] fields ($columns), found [llength $fields]"
    }
    foreach key $columns value $fields {
        dict set row $key $value
    }
    set cell [dict get $row cell]
    if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
        fail $where "cell name '$cell' is not a lower-case identifier"
    }
    set where "$where: $cell"
    set kind [dict get $row kind]
    if {![dict exists $kinds $kind]} {
        fail $where "kind '$kind' is not one of [dict keys $kinds]"
    }
    set device [dict get $row device]
    if {$device ni [dict get $kinds $kind]} {
        fail $where "device '$device' is not one of [dict get $kinds $kind]"
    }
    foreach key {w l} least [naptile::kit::fact $device smallest] {
        set value [dict get $row $key]
        if {![string is double -strict $value]} {
            fail $where "[string toupper $key] '$value' is not a number"
        }
        if {$value < $least} {
            fail $where "[string toupper $key] $value um of $device is below $least um"
        }
        if {![on_grid $value]} {
            fail $where "[string toupper $key] $value um is off the 0.005 um grid"
        }
        dict set row ${key}_nm [expr {round($value * 1000.0)}]
    }
    if {$kind in {mirror strings device quad}} {
        modelled $where $row
    }

    switch -- $kind {
        mirror {
            whole $where $row stack
            if {[dict get $row rows] ne "1"} {
                fail $where "a mirror row takes 1 row, not '[dict get $row rows]'; mirrors are tiled as one row between two dummies"
            }
            if {![regexp {^([0-9]+):([0-9]+)$} [dict get $row ratio] -> a b]} {
                fail $where "ratio '[dict get $row ratio]' is not written as A:B"
            }
            set a [scan $a %d]
            set b [scan $b %d]
            if {$a == 0 || $b == 0} {
                fail $where "ratio [dict get $row ratio] has zero units on one side"
            }
            dict set row a $a
            dict set row b $b
            dict set row current [current $where $row]
        }
        strings {
            whole $where $row stack
            if {[dict get $row rows] ne "1"} {
                fail $where "a strings row takes 1 row, not '[dict get $row rows]'; its columns are tiled as one row between two dummies"
            }
            # G:A:B leaves the gate line a port of its own and no group a
            # diode, for strings whose gate comes from outside the row
            set ratio [dict get $row ratio]
            set gated [regexp {^G:} $ratio]
            if {$gated} {
                set ratio [string range $ratio 2 end]
            }
            if {![regexp {^[0-9]+(:[0-9]+){1,2}$} $ratio]} {
                fail $where "ratio '[dict get $row ratio]' is not written as A:B or A:B:C, the fingers of each group, or G:A:B for a gate of its own"
            }
            set fingers [lmap count [split $ratio :] {scan $count %d}]
            dict set row gated $gated
            if {0 in $fingers} {
                fail $where "ratio [dict get $row ratio] has a group without fingers"
            }
            dict set row fingers $fingers
            dict set row current [current $where $row]
        }
        device {
            whole $where $row stack
            if {[dict get $row ratio] ne "-" || [dict get $row rows] ne "1"} {
                fail $where "a device row takes ratio - and 1 row"
            }
            dict set row a 1
            dict set row b 0
            dict set row current [current $where $row]
        }
        quad {
            whole $where $row stack
            if {[dict get $row ratio] ne "4:4" || [dict get $row rows] ne "2"} {
                fail $where "a quad row takes ratio 4:4 and 2 rows (ABBA over BAAB)"
            }
            if {[dict get $row w_nm] < 1000} {
                fail $where "W [dict get $row w] um is too narrow for a quad unit, whose two drain stubs need 1.0 um"
            }
            dict set row a 4
            dict set row b 4
            dict set row current [current $where $row]
        }
        mim {
            unused $where $row {stack rows iunit}
            if {![regexp {^([0-9]+)x([0-9]+)$} [dict get $row ratio] -> across up]
                    || [scan $across %d] < 1 || [scan $up %d] < 1} {
                fail $where "active array '[dict get $row ratio]' is not written as CxR"
            }
            dict set row array [list [scan $across %d] [scan $up %d]]
        }
        res {
            unused $where $row {ratio rows iunit}
            whole $where $row stack
            set widths [naptile::kit::fact $device widths]
            if {[lsearch -real $widths [dict get $row w]] < 0} {
                fail $where "W [dict get $row w] um of $device is not one of the kit's widths $widths"
            }
        }
    }
    return $row
}

# whole table or an error; nothing is written by the reader. A caller that
# knows the kit passes it, and the text then holds rows only.
proc naptile::sizes::parse {text {source table} {kit ""}} {
    if {$kit ne "" && $kit ni $naptile::kit::names} {
        fail $source "kit '$kit' is not one of $naptile::kit::names"
    }
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source:$number"
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            fail $where "unreadable line"
        }
        if {[lindex $line 0] eq "kit"} {
            if {$kit ne ""} {
                fail $where "kit given twice"
            }
            if {[llength $line] != 2 || [lindex $line 1] ni $naptile::kit::names} {
                fail $where "kit '[lrange $line 1 end]' is not one of $naptile::kit::names"
            }
            set kit [lindex $line 1]
            continue
        }
        if {$kit eq ""} {
            fail $where "the table must name its kit before its first cell"
        }
        set row [entry $where $line]
        set cell [dict get $row cell]
        if {[dict exists $table $cell]} {
            fail $where "cell $cell given twice"
        }
        dict set row kit $kit
        dict set row where $where
        dict set table $cell $row
    }
    if {[dict size $table] == 0} {
        fail $source "no cells"
    }
    return $table
}

proc naptile::sizes::read {path} {
    if {[catch {open $path r} channel]} {
        error "size table $path: cannot be read"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# every diffusion point of a frame must lie within reach of the ring's
# contacts; returns the largest distance, nm
proc naptile::sizes::latchup {frame} {
    if {[dict get $frame diffusion] eq ""} {
        return 0
    }
    set distance [naptile::ring::farthest [dict get $frame ring] [dict get $frame diffusion]]
    set reach $naptile::kit::reach
    if {$distance > $reach} {
        error [format "diffusion lies %.3f um from the nearest ring contact, past the %.3f um latch-up limit (LU.2, LU.3); shorten L or the stack" \
            [expr {$distance / 1000.0}] [expr {$reach / 1000.0}]]
    }
    return $distance
}

# size table with the placement pattern of every cell, or an
# error before anything is written
proc naptile::plan {path} {
    return [arranged [sizes::read $path]]
}

proc naptile::arranged {table} {
    dict for {cell row} $table {
        set where [dict get $row where]
        switch -- [dict get $row kind] {
            device {set pattern A}
            quad {set pattern [quad_pattern]}
            mim - res {set pattern {}}
            strings {
                set counts [lmap fingers [dict get $row fingers] {expr {$fingers * [dict get $row stack]}}]
                if {[catch {list [interleave $counts]} pattern]} {
                    sizes::fail $where "$cell: $pattern"
                }
            }
            mirror {
                if {[catch {balance [dict get $row a] [dict get $row b] [dict get $row rows]} pattern]} {
                    sizes::fail $where "$cell: $pattern"
                }
            }
        }
        dict set row pattern $pattern

        if {[catch {sizes::latchup [[dict get $row kind]::frame $row]} distance]} {
            sizes::fail $where "$cell: $distance"
        }
        dict set row reach_nm $distance
        dict set table $cell $row
    }
    return $table
}
