# building in magic: the one-call builder, the table build and its refusals

# fields of every row of a size table, in column order
proc t::rows_of {path} {
    set rows {}
    dict for {cell row} [naptile::sizes::read $path] {
        lappend rows [lmap key $naptile::sizes::columns {dict get $row $key}]
    }
    return $rows
}

t::check "build: rows with W an odd number of grid steps build clean" {
    set folder [file join [t::tempdir] odd]
    set calls {}
    foreach fields [t::rows_of tests/cases/sizes_odd_grid.tbl] {
        lappend calls [list naptile::primitive $fields $folder]
    }
    t::magic [join $calls \n]
    foreach cell {odd_p2to3 odd_device} {
        foreach {view suffix} {mag mag gds gds spice spice lef lef xschem sym ext ext} {
            t::expect {[file size [file join $folder $view $cell.$suffix]] > 0} "no $view/$cell.$suffix"
        }
    }
}

t::check "build: a mirror in two rows stops the table build before it writes" {
    set build [file join [t::tempdir] build]
    set table tests/cases/sizes_mirror_two_rows.tbl
    if {![catch {exec env SIZES=$table BUILD=$build magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            primitives/build.tcl << "" 2>@1} log]} {
        error "the build passed"
    }
    t::expect {[string match "*$table:4: two_rows: a mirror row takes 1 row*" $log]} "message: [string range $log end-300 end]"
    t::expect {![file exists $build]} "$build was written"
}

t::check "build: a long gate past the latch-up reach is refused, naming its row" {
    t::refuses {naptile::plan tests/cases/sizes_long_gate.tbl} \
        "*sizes_long_gate.tbl:4: long_gate: diffusion lies 18.585 um from the nearest ring contact, past the 14.915 um latch-up limit*"
}

t::check "build: a refused call writes nothing" {
    set folder [file join [t::tempdir] refused]
    set call [list naptile::primitive {lg mirror nfet_01v8 4.0 8.0 4 1:8 1 20n} $folder]
    set log [t::magic [format {
        if {![catch {%s} message]} {
            error "accepted"
        }
        puts "refused: $message"
    } $call]]
    t::expect {[string match "*refused: size table naptile::primitive:1: lg: diffusion lies*" $log]} "log: [string range $log end-300 end]"
    t::expect {![file exists $folder]} "$folder was written"
}

t::check "build: the README's example call builds its mirror" {
    set channel [open README.md r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*% (naptile::primitive \{(\S+) .*\} (\S+))$} $text -> call cell folder]} {
        error "no example call in README.md"
    }
    set here [t::tempdir]
    set log [t::magic "cd [list $here]\n$call"]
    foreach {view suffix} {mag mag gds gds spice spice lef lef xschem sym ext ext} {
        t::expect {[file size [file join $here $folder $view $cell.$suffix]] > 0} "no $view/$cell.$suffix"
    }

    # the line that make prints for a cell
    t::expect {[regexp -line "^built $cell \\(\[AB/\]+\\), 0 magic drc errors, diffusion within \[0-9.\]+ um of a ring contact\$" $log]} \
        "no built line in: [string range $log end-400 end]"

    # the layout checks read the one-call folder as they read build/
    if {[catch {exec python3 checks/layout.py --build [file join $here $folder] $cell 2>@1} output]} {
        error "layout checks failed: $output"
    }
    foreach check {centroid row-ends ring} {
        t::expect {[regexp -line "^$check pass $cell: " $output]} "no pass of $check in: $output"
    }
}

t::check "build: magic drc counts the errors of a bad cell" {
    set folder [t::tempdir]
    set log [t::magic [list apply {{folder} {
        cd $folder
        units internal
        naptile::newcell close_poly
        naptile::rect poly 0 0 500 1000
        naptile::rect poly 600 0 1100 1000
        naptile::finish close_poly
        lassign [dict get [naptile::check_rules close_poly $folder] close_poly] count why
        puts "counted $count: $why"
    }} $folder]]
    if {![regexp {counted (\d+): (.*)} $log -> count why]} {
        error "no count: [string range $log end-300 end]"
    }
    t::expect {$count == 1 && [string match "*poly.2*" $why]} "count $count: $why"
}

# Magic's latch-up check, on rows drawn past the reader's refusal
t::check "build: magic flags the long-gate row and passes one that the reader also refuses" {
    set folder [t::tempdir]
    set log [t::magic [list apply {{folder} {
        cd $folder
        units internal
        snap internal
        # the models end at L 20.2 um, so the longer gate is set after reading
        foreach {cell fields l} {
            long_gate {mirror nfet_01v8 4.0 8.0 4 1:8 1 20n} 8.0
            long_single {mirror nfet_01v8 4.0 20.0 1 2:3 1 20n} 30.0
        } {
            set row [dict get [naptile::sizes::parse "$cell $fields" probe sky130A] $cell]
            dict set row l $l
            dict set row l_nm [expr {round($l * 1000)}]
            dict set row pattern [naptile::balance [dict get $row a] [dict get $row b] 1]
            set frame [naptile::mirror::frame $row]
            puts "reach $cell [naptile::ring::farthest [dict get $frame ring] [dict get $frame diffusion]]"
            naptile::mirror::build $cell $row
        }
        dict for {cell result} [naptile::check_rules {long_gate long_single} $folder] {
            puts "drc $cell [lindex $result 0] [lindex $result 1 0]"
        }
    }} $folder]]
    t::expect {[regexp {reach long_gate 18585} $log] && [regexp {reach long_single 17085} $log]} \
        "distances: [regexp -all -inline {reach \S+ \S+} $log]"
    t::expect {[regexp {drc long_gate [1-9][0-9]* N-diff distance to P-tap must be < 15.0um \(LU.2\)} $log]} \
        "long_gate: [regexp -inline {drc long_gate [^\n]*} $log]"
    t::expect {[regexp {drc long_single 0 } $log]} "long_single: [regexp -inline {drc long_single [^\n]*} $log]"
}

t::check "build: resistors built one after another in a session keep their URPM implant" {
    set folder [t::tempdir]
    set calls {}
    foreach fields {
        {res_a res res_xhigh_po 0.35 4.0 2 - - -}
        {res_b res res_xhigh_po 0.35 4.0 3 - - -}
        {res_a res res_xhigh_po 0.35 4.0 2 - - -}
    } {
        lappend calls [list naptile::primitive $fields $folder]
    }
    t::magic [join $calls \n]
    foreach cell {res_a res_b} {
        set layers [exec python3 -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(" ".join(sorted(str(layout.get_info(i)) for i in layout.layer_indexes())))
} [file join $folder gds $cell.gds]]
        t::expect {"79/20" in $layers} "$cell.gds has no URPM (79/20): $layers"
    }
}
