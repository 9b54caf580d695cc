# tclsh scripts/size_draw.tcl ?count? ?seed?
# prints a size table of random rows within the reader's limits, for a
# build of many sizes at once; rows that the reader refuses are left out
# and counted on stderr

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile

lassign [list {*}$argv 24 1230559402] count seed
if {![string is integer -strict $count] || ![string is integer -strict $seed] || $count < 1} {
    puts stderr "usage: tclsh scripts/size_draw.tcl ?count? ?seed?"
    exit 2
}
expr {srand($seed)}

proc pick {items} {
    return [lindex $items [expr {int(rand() * [llength $items])}]]
}

# a length on the 5 nm grid, spread evenly in its logarithm
proc length {least most} {
    set value [expr {exp(log($least) + rand() * (log($most) - log($least)))}]
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc draw {index} {
    set kind [pick {mirror mirror mirror device quad mim res}]
    set device [pick [dict get $naptile::sizes::kinds $kind]]
    lassign [naptile::kit::fact $device smallest] wmin lmin
    set name ${kind}_$index
    switch -- $kind {
        mirror {
            set ratio "[expr {1 + int(rand() * 4)}]:[expr {1 + int(rand() * 8)}]"
            return [list $name mirror $device [length $wmin 10] [length $lmin 10] [expr {1 + int(rand() * 4)}] $ratio 1 20n]
        }
        device {
            return [list $name device $device [length $wmin 20] [length $lmin 10] [expr {1 + int(rand() * 4)}] - 1 20n]
        }
        quad {
            return [list $name quad $device [length 1.0 20] [length $lmin 5] [expr {1 + int(rand() * 2)}] 4:4 2 100n]
        }
        mim {
            set array "[expr {1 + int(rand() * 4)}]x[expr {1 + int(rand() * 4)}]"
            return [list $name mim $device [length $wmin 20] [length $lmin 20] - $array - -]
        }
        res {
            set width [pick [naptile::kit::fact $device widths]]
            return [list $name res $device $width [length $lmin 20] [expr {1 + int(rand() * 6)}] - - -]
        }
    }
}

set refused 0
puts "# $count rows drawn by scripts/size_draw.tcl with seed $seed"
puts "kit sky130A"
for {set index 1} {$index <= $count} {incr index} {
    set fields [draw $index]
    if {[catch {naptile::arranged [naptile::sizes::parse [join $fields] draw sky130A]} message]} {
        incr refused
        puts stderr "refused: $message"
        continue
    }
    puts [join $fields]
}
puts stderr "$refused of $count rows refused"
