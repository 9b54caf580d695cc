# size table reader

namespace eval naptile::sizes {
    variable kits {sky130A}
    variable columns {cell kind device w l stack ratio rows iunit}
    variable kinds {mirror device}
    # smallest drawn W and L of each device, um
    variable smallest {
        nfet_01v8     {0.42 0.15}
        pfet_01v8     {0.42 0.15}
        pfet_01v8_lvt {0.42 0.35}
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

proc naptile::sizes::entry {where fields} {
    variable columns
    variable kinds
    variable smallest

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
    if {[dict get $row kind] ni $kinds} {
        fail $where "kind '[dict get $row kind]' is not one of $kinds"
    }
    set device [dict get $row device]
    if {![dict exists $smallest $device]} {
        fail $where "device '$device' is not one of [dict keys $smallest]"
    }
    foreach key {w l} least [dict get $smallest $device] {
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
    foreach key {stack rows} {
        set value [dict get $row $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail $where "$key '$value' is not a whole number of at least 1"
        }
    }
    # a single device has no ratio and one unit
    if {[dict get $row kind] eq "device"} {
        if {[dict get $row ratio] ne "-" || [dict get $row rows] != 1} {
            fail $where "a device row takes ratio - and 1 row"
        }
        dict set row a 1
        dict set row b 0
    } else {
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
    }
    if {[catch {number [dict get $row iunit]} current] || $current <= 0} {
        fail $where "unit current '[dict get $row iunit]' is not a positive number"
    }
    dict set row current $current
    return $row
}

# whole table or an error; nothing is written by the reader
proc naptile::sizes::parse {text {source table}} {
    variable kits
    set kit ""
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
            if {[llength $line] != 2 || [lindex $line 1] ni $kits} {
                fail $where "kit '[lrange $line 1 end]' is not one of $kits"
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
    return [parse $text [file tail $path]]
}

# size table with the placement pattern of every cell, or an error before
# anything is written
proc naptile::plan {path} {
    set table [sizes::read $path]
    dict for {cell row} $table {
        if {[dict get $row kind] eq "device"} {
            dict set table $cell pattern A
            continue
        }
        if {[catch {balance [dict get $row a] [dict get $row b] [dict get $row rows]} pattern]} {
            error "size table $path: $cell: $pattern"
        }
        dict set table $cell pattern $pattern
    }
    return $table
}
