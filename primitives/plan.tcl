# tclsh primitives/plan.tcl "REFERENCE TABLES" TABLE...
# reads the size tables as the build will, and prints the refusal alone

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile

# the plan of every table, the plan of each by its name, and whether the
# tables are one's own; a table of one's own may not reuse a cell name of the
# reference tables, and its name, which names its folder and prefixes its
# leaf cells, is a cell name too
proc tables {tables reference} {
    set ours [lmap table $tables {file normalize $table}]
    set own [expr {[lsort $ours] ne [lsort [lmap table $reference {file normalize $table}]]}]
    set taken {}
    foreach path $reference {
        if {[file normalize $path] ni $ours} {
            dict for {cell row} [naptile::sizes::read $path] {
                dict set taken $cell [dict get $row where]
            }
        }
    }
    if {$own} {
        foreach path $tables {
            set name [file rootname [file tail $path]]
            if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                error "size table $path: its name '$name' is not a lower-case identifier, which it must be because it names the build folder and prefixes the leaf cells"
            }
        }
    }
    set plan {}
    set plans {}
    foreach path $tables {
        set table [naptile::plan $path]
        dict for {cell row} $table {
            if {[dict exists $plan $cell]} {
                error "size table [dict get $row where]: cell $cell is also in [dict get $plan $cell where]"
            }
            if {[dict exists $taken $cell]} {
                error "size table [dict get $row where]: cell $cell is a reference cell ([dict get $taken $cell]); give it a name of its own"
            }
            dict set plan $cell $row
        }
        set name [file rootname [file tail $path]]
        if {[dict exists $plans $name]} {
            error "size table $path: a second table named $name in one build"
        }
        dict set plans $name $table
    }
    return [list $plan $plans $own]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh primitives/plan.tcl \"REFERENCE TABLES\" TABLE..."
        exit 2
    }
    if {[catch {tables [lrange $argv 1 end] [lindex $argv 0]} message]} {
        puts $message
        exit 1
    }
}
