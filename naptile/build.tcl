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

    schematics $plan [dict get $views spice]
    dict for {cell row} $plan {
        set netlist [schematic::[dict get $row kind] $cell $row]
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

proc naptile::extract_flat {cell folder} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract path $folder
    extract no all
    extract all
    file rename -force [file join $folder ${cell}_flat.ext] [file join $folder $cell.ext]
    load $cell
    cellname delete ${cell}_flat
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

# one primitive from the fields of one size-table row, all of its views
# written into folder and checked with Magic's full rule deck; for example
#   naptile::primitive {mirror_n2to3 mirror nfet_01v8 1.0 2.0 2 2:3 1 20n} mine
proc naptile::primitive {fields folder} {
    set plan [arranged [sizes::parse [join $fields] naptile::primitive [tech name]]]
    set cell [lindex [dict keys $plan] 0]

    set units [lindex [units] 0]
    set snap [snap]
    set checking [drc status]
    units internal
    snap internal
    drc off
    try {
        views $plan [dict create mag $folder gds $folder lef $folder spice $folder xschem $folder]
        lassign [dict get [check_rules [list $cell] $folder] $cell] count why
    } finally {
        units $units
        snap $snap
        if {$checking} {
            drc on
        }
    }
    if {$count != 0} {
        error "$cell has $count magic drc errors: $why"
    }
    load $cell
    return [file normalize [file join $folder $cell.mag]]
}
