# SIZES="primitives/sizes.tbl primitives/sweep.tbl" magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc primitives/build.tcl
# builds every primitive of the size tables into build/, or into $BUILD; a
# table of one's own may not reuse a cell of the tables in $REFERENCE (by
# default the reference tables) and prefixes its leaf cells with its name

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile
units internal
snap internal
drc off

source [file join $root primitives plan.tcl]

proc build {root tables reference build} {
    lassign [tables $tables $reference] plan plans own
    if {$own} {
        set naptile::leaf_prefix [file rootname [file tail [lindex $tables 0]]]_
    }

    set views {}
    foreach view {mag gds lef spice xschem ext bench} {
        dict set views $view [file join $build $view]
        file delete -force [dict get $views $view]
    }
    naptile::views $plan [dict remove $views bench]

    # benches and sign-off rows, with paths from the project's root
    set bench [dict get $views bench]
    file mkdir $bench
    set relative [file normalize $bench]
    if {[string first $root/ $relative] == 0} {
        set relative [string range $relative [string length $root/] end]
    }
    dict for {name table} $plans {
        set rows {}
        dict for {part cells} [naptile::bench::parts $name $table] {
            naptile::schematic::write [file join $bench $part.sp] [naptile::bench::deck "size table $name: one test circuit a cell" $cells]
            lappend rows [naptile::bench::rows $part [file join $relative $part.sp] $cells]
        }
        naptile::schematic::write [file join $bench $name.toml] [join $rows \n]
    }
    naptile::schematic::write [file join $bench cells.toml] [naptile::bench::cells $plan]

    set results [naptile::check_rules [dict keys $plan] [dict get $views mag]]
    set failed {}
    dict for {cell row} $plan {
        lassign [dict get $results $cell] count why
        if {$count != 0} {
            lappend failed "$cell has $count magic drc errors: $why"
            continue
        }
        puts [naptile::built $cell $row $count]
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
}

# magic would stay at its prompt after an error, so leave with a status
set reference [expr {[info exists env(REFERENCE)] ? $env(REFERENCE)
    : [list [file join $root primitives sizes.tbl] [file join $root primitives sweep.tbl]]}]
set tables [expr {[info exists env(SIZES)] ? $env(SIZES) : $reference}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
if {[catch {build $root $tables $reference $build} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
