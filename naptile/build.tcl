# writing the views of planned cells, and the one-call builder

# views maps each of mag, gds, lef, spice and xschem, and optionally ext
# (flat extraction for the layout checks), to the folder that takes it
proc naptile::views {plan views} {
    foreach view {mag gds lef spice xschem} {
        if {![dict exists $views $view]} {
            error "views: no folder for $view"
        }
    }
    dict for {cell row} $plan {
        if {[dict get $row kit] ne [tech name]} {
            error "$cell is drawn for [dict get $row kit], but magic has [tech name] loaded"
        }
    }
    dict for {view folder} $views {
        dict set views $view [file normalize $folder]
        file mkdir [dict get $views $view]
    }

    dict for {cell row} $plan {
        set netlist [schematic::[dict get $row kind] $cell $row]
        schematic::write [file join [dict get $views spice] $cell.spice] $netlist
        schematic::write [file join [dict get $views xschem] $cell.sym] [symbol::text $cell $row $netlist]
    }

    set here [pwd]
    cd [dict get $views mag]
    try {
        dict for {cell row} $plan {
            if {[catch {[dict get $row kind]::build $cell $row} message]} {
                error "[dict get $row where]: $cell: $message"
            }
            load $cell
            gds write [file join [dict get $views gds] $cell.gds]
            lef write [file join [dict get $views lef] $cell.lef]
            if {[dict exists $views ext]} {
                extract_flat $cell [dict get $views ext]
            }
        }
    } finally {
        cd $here
    }
}

# flat extraction for the layout checks; Magic's warnings are read back from
# its feedback and written as notes, one line a cell, in place of its bare count
proc naptile::extract_flat {cell folder} {
    set units [lindex [units] 0]
    units internal
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract path $folder
    extract no all
    set first [feedback count]
    set said [output_of {extract all}]
    set warnings {}
    for {set i [expr {$first + 1}]} {$i <= [feedback count]} {incr i} {
        set text [output_of [list feedback find $i]]
        regsub {^\s*Feedback #\d+:\s*} $text "" text
        lappend warnings [list {*}[lrange [box values] 0 1] [regsub -all {\s+} [string trim $text] " "]]
    }
    load $cell
    cellname delete ${cell}_flat
    units $units
    set path [file join $folder $cell.ext]
    file rename -force [file join $folder ${cell}_flat.ext] $path

    foreach line [split [string trimright $said \n] \n] {
        if {![regexp {^(\S+_flat: \d+ warnings?|Total of \d+ warnings?\.)$} $line]} {
            puts $line
        }
    }
    set channel [open $path r]
    set ext [read $channel]
    close $channel
    set notes [extraction_notes $cell $ext $warnings]
    foreach note $notes {
        puts $note
    }
    return $notes
}

# what Magic prints while a script runs, kept out of the session's output
namespace eval naptile::caught {
    variable text ""
    proc initialize {handle mode} {
        return {initialize finalize write flush}
    }
    proc finalize {handle} {}
    proc write {handle data} {
        variable text
        append text $data
        return ""
    }
    proc flush {handle} {
        return ""
    }
    namespace export initialize finalize write flush
    namespace ensemble create -command ::naptile::caught_channel
}

proc naptile::output_of {script} {
    set naptile::caught::text ""
    flush stdout
    flush stderr
    chan push stdout naptile::caught_channel
    chan push stderr naptile::caught_channel
    try {
        uplevel 1 $script
    } finally {
        chan pop stderr
        chan pop stdout
    }
    return $naptile::caught::text
}

# nets of a device record of a .ext file: the gate and both ends of a MOS
# device, the two ends of a resistor, whose own body takes the gate's place
proc naptile::device_nets {record} {
    if {[catch {llength $record}] || [llength $record] < 8} {
        return {}
    }
    set fields [lrange $record 7 end]
    while {[llength $fields] && [string match *=* [lindex $fields 0]]} {
        set fields [lrange $fields 1 end]
    }
    set terminals [lrange $fields 1 end]
    if {[llength $terminals] < 9 || [llength $terminals] % 3 != 0} {
        return {}
    }
    set nets {}
    foreach {net length attributes} $terminals {
        lappend nets $net
    }
    switch -- [lindex $record 1] {
        msubckt {
            return $nets
        }
        rsubckt {
            return [lrange $nets 1 end]
        }
    }
    return {}
}

# Magic gathers the ends of a device by net, so a device whose two ends are
# one net extracts with one end and a warning that the other is missing. A
# dummy of one gate, or a dummy resistor segment, is such a device. That
# warning is explained when every net of the device at its place is the net
# that Magic names; any other is written out as unexplained.
proc naptile::extraction_notes {cell ext warnings} {
    set devices {}
    foreach record [split $ext \n] {
        if {[regexp {^device (\S+) \S+ (-?\d+) (-?\d+) } $record -> class x y]} {
            dict set devices "$x $y" [list $class [device_nets $record]]
        }
    }

    set dummies {}
    set notes {}
    foreach warning $warnings {
        lassign $warning x y text
        if {[regexp {^device missing 1 terminal; connecting remainder to node (\S+)$} $text -> net]
                && [dict exists $devices "$x $y"]} {
            lassign [dict get $devices "$x $y"] class nets
            if {[llength $nets] >= 2 && [lsort -unique $nets] eq [list $net]} {
                dict incr dummies [list $class $net]
                continue
            }
        }
        lappend notes "$cell: unexplained extraction warning at $x $y: $text"
    }

    dict for {key count} $dummies {
        lassign $key class net
        set many [expr {$count != 1}]
        if {$class eq "msubckt"} {
            set what [expr {$many ? "$count dummies of one gate have" : "1 dummy of one gate has"}]
            set note "$cell: $what gate, source and drain on $net, and Magic extracts\
                [expr {$many ? "each" : "it"}] with one diffusion terminal and a warning that the other is missing"
        } else {
            set what [expr {$many ? "$count dummy segments have" : "1 dummy segment has"}]
            set note "$cell: $what both ends on $net, and Magic extracts\
                [expr {$many ? "each" : "it"}] with one terminal and a warning that the other is missing"
        }
        lappend notes $note
    }
    return $notes
}

# Magic's full rule deck on a flattened copy of each cell, in a second magic
# that loads the saved .mag files, so that the check reads what was written
# and leaves the drawing session as it was. Flattened, because leaf cells
# alone break the latch-up rules that their ring satisfies in context.
# Returns a dict of cell to error count and reasons.
proc naptile::check_rules {cells folder} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic drc: magic is not on the PATH"
    }
    set tech [tech name]
    set rc [file join $::PDK_ROOT $tech libs.tech magic $tech.magicrc]
    set script [file join [file normalize $folder] naptile_drc[pid].tcl]
    set channel [open $script w]
    puts $channel [string map [list @CELLS@ [join $cells]] {
        drc style drc(full)
        drc off
        foreach cell {@CELLS@} {
            load $cell
            flatten ${cell}_flat
            load ${cell}_flat
            select top cell
            drc on
            drc check
            drc catchup
            set count [drc listall count total]
            set why [string map {\n " "} [drc listall why]]
            drc off
            puts "naptile-drc $cell $count {$why}"
            load $cell
            cellname delete ${cell}_flat
        }
        quit -noprompt
    }]
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$magic -dnull -noconsole -rcfile $rc $script << "" 2>@1} log]
    cd $here
    file delete $script
    if {$failed} {
        error "magic drc: magic failed: [string range $log end-400 end]"
    }
    set results {}
    foreach line [split $log \n] {
        if {[regexp {^naptile-drc (\S+) (\S+) (.*)$} $line -> cell count why]} {
            dict set results $cell [list $count [lindex $why 0]]
        }
    }
    foreach cell $cells {
        if {![dict exists $results $cell] || ![string is integer -strict [lindex [dict get $results $cell] 0]]} {
            error "magic drc: no count for $cell: [string range $log end-400 end]"
        }
    }
    return $results
}

# the line that the build prints for each cell
proc naptile::built {cell row count} {
    set line "built $cell"
    if {[dict get $row pattern] ne ""} {
        append line " ([join [dict get $row pattern] /])"
    }
    append line ", $count magic drc errors"
    if {[dict get $row reach_nm] > 0} {
        append line [format ", diffusion within %.3f um of a ring contact" [expr {[dict get $row reach_nm] / 1000.0}]]
    }
    return $line
}

# one primitive from the fields of one size-table row, all of its views
# written into the subfolders of folder that a build has (mag, gds, lef,
# spice, xschem and ext) and checked with Magic's full rule deck; for example
#   naptile::primitive {mirror_n2to3 mirror nfet_01v8 1.0 2.0 2 2:3 1 20n} mine
proc naptile::primitive {fields folder} {
    set plan [arranged [sizes::parse [join $fields] naptile::primitive [tech name]]]
    set cell [lindex [dict keys $plan] 0]

    set units [lindex [units] 0]
    set snap [snap]
    set checking [drc status]
    set prefix $naptile::leaf_prefix
    regsub -all {[^a-z0-9_]} [string tolower [file tail [file normalize $folder]]] _ naptile::leaf_prefix
    if {![regexp {^[a-z]} $naptile::leaf_prefix]} {
        set naptile::leaf_prefix l$naptile::leaf_prefix
    }
    append naptile::leaf_prefix _
    units internal
    snap internal
    drc off
    try {
        set views {}
        foreach view {mag gds lef spice xschem ext} {
            dict set views $view [file join $folder $view]
        }
        views $plan $views
        lassign [dict get [check_rules [list $cell] [dict get $views mag]] $cell] count why
    } finally {
        set naptile::leaf_prefix $prefix
        units $units
        snap $snap
        if {$checking} {
            drc on
        }
    }
    if {$count != 0} {
        error "$cell has $count magic drc errors: $why"
    }
    puts [built $cell [dict get $plan $cell] $count]
    load $cell
    return [file normalize [file join $folder mag $cell.mag]]
}
