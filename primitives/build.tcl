# SIZES="primitives/sizes.tbl primitives/sweep.tbl" magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc primitives/build.tcl
# builds every primitive of the size tables into build/, or into $BUILD

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile
units internal
snap internal
drc off

proc build {tables build} {
    set plan {}
    foreach path $tables {
        dict for {cell row} [naptile::plan $path] {
            if {[dict exists $plan $cell]} {
                error "size table [dict get $row where]: cell $cell is also in [dict get $plan $cell where]"
            }
            dict set plan $cell $row
        }
    }

    set views {}
    foreach view {mag gds lef spice xschem ext} {
        dict set views $view [file join $build $view]
        file delete -force [dict get $views $view]
    }
    naptile::views $plan $views

    set results [naptile::check_rules [dict keys $plan] [dict get $views mag]]
    set failed {}
    dict for {cell row} $plan {
        lassign [dict get $results $cell] count why
        if {$count != 0} {
            lappend failed "$cell has $count magic drc errors: $why"
            continue
        }
        set line "built $cell"
        if {[dict get $row pattern] ne ""} {
            append line " ([join [dict get $row pattern] /])"
        }
        if {[dict get $row reach_nm] > 0} {
            append line [format ", diffusion within %.3f um of a ring contact" [expr {[dict get $row reach_nm] / 1000.0}]]
        }
        puts $line
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
}

# magic would stay at its prompt after an error, so leave with a status
set tables [expr {[info exists env(SIZES)] ? $env(SIZES) : [file join $root primitives sizes.tbl]}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
if {[catch {build $tables $build} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
