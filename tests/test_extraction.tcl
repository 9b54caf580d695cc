# flat extraction: every warning of Magic's feedback is a dummy on one net or is reported

proc t::feedback_case {} {
    set channel [open tests/cases/feedback_dummies.ext r]
    set text [read $channel]
    close $channel
    return $text
}

proc t::missing {net} {
    return "device missing 1 terminal; connecting remainder to node $net"
}

# faults of a build log against the planned cells: a cell not extracted, a
# bare warning count, an unexplained warning, or dummies other than the
# row's own (two a row of one-gate units, two a resistor)
proc t::extraction_faults {log plan} {
    set faults {}
    foreach line [split $log \n] {
        if {[regexp {^\S+_flat: \d+ warnings?$|^Total of \d+ warnings?\.$|unexplained extraction warning} $line]} {
            lappend faults "log: $line"
        }
    }
    dict for {cell row} $plan {
        if {![regexp -line "^Extracting ${cell}_flat into " $log]} {
            lappend faults "$cell: not extracted"
            continue
        }
        set expected ""
        switch -- [dict get $row kind] {
            mirror - quad {
                if {[dict get $row stack] == 1} {
                    set count [expr {2 * [llength [dict get $row pattern]]}]
                    set net [expr {[dict get $row kind] eq "quad" ? "B" : [naptile::kit::fact [dict get $row device] rail]}]
                    set expected "$cell: $count dummies of one gate have gate, source and drain on $net, *"
                }
            }
            strings {
                set net [naptile::kit::fact [dict get $row device] rail]
                set expected "$cell: 2 dummies of one gate have gate, source and drain on $net, *"
            }
            res {
                set expected "$cell: 2 dummy segments have both ends on SUB, *"
            }
        }
        set notes [regexp -all -inline -line "^$cell: .*" $log]
        if {$expected eq ""} {
            if {[llength $notes]} {
                lappend faults "$cell: unexpected note: [join $notes { | }]"
            }
        } elseif {[llength $notes] != 1 || ![string match $expected [lindex $notes 0]]} {
            lappend faults "$cell: expected one note '$expected', got: [join $notes { | }]"
        }
    }
    return $faults
}

proc t::built_plan {} {
    set channel [open build/sizes.list r]
    set tables [string trim [read $channel]]
    close $channel
    set plan {}
    foreach table $tables {
        set plan [dict merge $plan [naptile::plan $table]]
    }
    return $plan
}

t::check "extraction: a dummy with every terminal on one net is explained, one at a time and counted" {
    set ext [t::feedback_case]
    set notes [naptile::extraction_notes cell $ext [list [list 0 66 [t::missing VDD]]]]
    t::expect {$notes eq {{cell: 1 dummy of one gate has gate, source and drain on VDD, and Magic extracts it with one diffusion terminal and a warning that the other is missing}}} "notes: $notes"
    set notes [naptile::extraction_notes cell $ext [list [list 0 66 [t::missing VDD]] [list 640 66 [t::missing VDD]]]]
    t::expect {[llength $notes] == 1 && [string match "cell: 2 dummies of one gate have gate, source and drain on VDD, *" [lindex $notes 0]]} "notes: $notes"
    t::expect {[naptile::extraction_notes cell $ext {}] eq {}} "notes without warnings"
}

t::check "extraction: a dummy resistor segment with both ends on one net is explained" {
    set notes [naptile::extraction_notes cell [t::feedback_case] [list [list 0 432 [t::missing SUB]]]]
    t::expect {[llength $notes] == 1 && [string match "cell: 1 dummy segment has both ends on SUB, *" [lindex $notes 0]]} "notes: $notes"
    set notes [naptile::extraction_notes cell [t::feedback_case] [list [list 170 432 [t::missing R0]]]]
    t::expect {[llength $notes] == 1 && [string match "cell: 1 dummy segment has both ends on R0, *" [lindex $notes 0]]} "notes: $notes"
}

t::check "extraction: a missing terminal is unexplained when the gate or the named net differs" {
    set ext [t::feedback_case]
    foreach {x y net} {960 66 VSS 0 66 VSS 0 432 VDD} {
        set notes [naptile::extraction_notes cell $ext [list [list $x $y [t::missing $net]]]]
        t::expect {$notes eq [list "cell: unexplained extraction warning at $x $y: [t::missing $net]"]} "at $x $y on $net: $notes"
    }
}

t::check "extraction: another warning, a place with no device and a garbled record are unexplained" {
    set ext [t::feedback_case]
    foreach {x y text} [list 0 66 "Could not determine device boundary" \
            0 66 "device missing 2 terminals; connecting remainder to node VDD" \
            5 66 [t::missing VDD] 1280 66 [t::missing VSS]] {
        set notes [naptile::extraction_notes cell $ext [list [list $x $y $text]]]
        t::expect {$notes eq [list "cell: unexplained extraction warning at $x $y: $text"]} "at $x $y, $text: $notes"
    }
    set notes [naptile::extraction_notes cell "" [list [list 0 66 [t::missing VDD]]]]
    t::expect {[string match "cell: unexplained *" [lindex $notes 0]]} "no records: $notes"
}

t::check "extraction: magic's feedback of a one-gate dummy is explained and of a MOS capacitor is not" {
    set folder [t::tempdir]
    set log [t::magic [list apply {{folder} {
        cd $folder
        units internal
        snap internal
        set height [naptile::leaf::height 1000 1]
        naptile::leaf::mos probe_unit nfet_01v8 1000 1000 1
        foreach cell {probe_dummy probe_capacitor} {
            naptile::newcell $cell
            naptile::place probe_unit 0 0
            naptile::rect locali 60 0 940 $height
            if {$cell eq "probe_dummy"} {
                naptile::rect poly -450 330 -130 1330
                naptile::mirror::gate_contact -375 [expr {$height + 290}]
                naptile::rect poly -450 330 -300 [expr {$height + 290}]
                naptile::rect locali -505 [expr {$height + 210}] 940 [expr {$height + 540}]
                naptile::rect locali 60 [expr {$height - 100}] 940 [expr {$height + 540}]
            }
            naptile::finish $cell
            foreach note [naptile::extract_flat $cell $folder] {
                puts "note $note"
            }
        }
    }} $folder]]
    set notes [regexp -all -inline -line {^note .*} $log]
    t::expect {[llength $notes] == 2} "notes: [join $notes { | }]"
    t::expect {[string match "note probe_dummy: 1 dummy of one gate has gate, source and drain on *" [lindex $notes 0]]} "dummy: [lindex $notes 0]"
    t::expect {[string match "note probe_capacitor: unexplained extraction warning at * device missing 1 terminal; connecting remainder to node *" [lindex $notes 1]]} \
        "capacitor: [lindex $notes 1]"
    t::expect {![regexp -line {^\S+_flat: \d+ warnings?$} $log]} "a bare count is left in the output"
}

t::check "extraction: the build log explains every warning of every built cell" {
    set channel [open build/primitives.log r]
    set log [read $channel]
    close $channel
    set faults [t::extraction_faults $log [t::built_plan]]
    t::expect {$faults eq {}} [join $faults \n]
}

t::check "extraction: a bare count, a lost note or an empty log is a fault of the build log" {
    set channel [open build/primitives.log r]
    set log [read $channel]
    close $channel
    set plan [t::built_plan]
    set faults [t::extraction_faults "$log\nmirror_p1to40_flat: 2 warnings\n" $plan]
    t::expect {$faults eq {{log: mirror_p1to40_flat: 2 warnings}}} "bare count: $faults"
    regsub -line {^quad_p: .*$} $log "" lost
    set faults [t::extraction_faults $lost $plan]
    t::expect {[llength $faults] == 1 && [string match "quad_p: expected one note*" [lindex $faults 0]]} "lost note: $faults"
    set faults [t::extraction_faults "" $plan]
    t::expect {[llength $faults] == [dict size $plan]} "empty log: [llength $faults] faults for [dict size $plan] cells"
}
