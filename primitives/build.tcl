# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc primitives/build.tcl
# builds every primitive of the size table into build/

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile
units internal
snap internal
drc style drc(full)
drc off

proc build {root} {
    set plan [naptile::plan [file join $root primitives sizes.tbl]]

    set build [file join $root build]
    naptile::schematics $plan [file join $build spice]
    foreach folder {mag gds lef ext} {
        file mkdir [file join $build $folder]
    }
    cd [file join $build mag]

    dict for {cell row} $plan {
        naptile::[dict get $row kind]::build $cell $row
        load $cell
        flatten ${cell}_flat

        # flat extraction for the layout checks
        load ${cell}_flat
        extract path [file join $build ext]
        extract no all
        extract all
        file rename -force [file join $build ext ${cell}_flat.ext] [file join $build ext $cell.ext]

        load $cell
        gds write [file join $build gds $cell.gds]
        lef write [file join $build lef $cell.lef]
    }

    # checked only after every cell is written, because a cell that has been
    # through Magic's drc check loses its poly resistors from later extraction
    # and its URPM implant from later GDS; flattened, because leaf cells alone
    # break the latch-up rules that their ring satisfies in context
    dict for {cell row} $plan {
        load ${cell}_flat
        select top cell
        drc on
        drc check
        drc catchup
        set count [drc listall count total]
        set why [drc listall why]
        drc off
        if {![string is integer -strict $count] || $count != 0} {
            error "$cell has $count magic drc errors: $why"
        }
        load $cell
        cellname delete ${cell}_flat
        set pattern [dict get $row pattern]
        puts "built $cell[expr {$pattern eq {} ? {} : " ([join $pattern /])"}]"
    }
}

# magic would stay at its prompt after an error, so leave with a status
if {[catch {build $root} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
