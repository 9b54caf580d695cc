# string mirrors: placement, series links, tracks, netlists and benches

set t::strings [naptile::plan primitives/sweep.tbl]
dict for {cell row} $t::plan {
    if {[dict get $row kind] eq "strings"} {
        dict set t::strings $cell $row
    }
}
dict for {cell row} $t::strings {
    if {[dict get $row kind] ne "strings"} {
        dict unset t::strings $cell
    }
}

# mean slot of the columns of one letter against the row's centre, in slots
proc t::offset {pattern letter} {
    set sum 0
    set count 0
    set slot 0
    foreach unit [split $pattern ""] {
        if {$unit eq $letter} {
            incr sum $slot
            incr count
        }
        incr slot
    }
    return [expr {double($sum) / $count - ([string length $pattern] - 1) / 2.0}]
}

foreach counts {{80 80} {33 33 33} {40 80} {3 3 3} {5 10} {2 4 6} {5 4} {3 4 4} {2 2}} {
    t::check "interleave: [join $counts :] columns balance" [list apply {{counts} {
        set pattern [naptile::interleave $counts]
        t::expect {[string length $pattern] == [tcl::mathop::+ {*}$counts]} "$pattern"
        foreach count $counts letter {A B C} {
            if {$count eq ""} {
                break
            }
            t::expect {[regexp -all $letter $pattern] == $count} "$letter in $pattern"
            t::expect {abs([t::offset $pattern $letter]) < 1e-9} "$letter off by [t::offset $pattern $letter] slots in $pattern"
        }
    }} $counts]
}

t::check "interleave: equal even groups repeat ABBA and ABCCBA" {
    t::expect {[naptile::interleave {8 8}] eq [string repeat ABBA 4]} [naptile::interleave {8 8}]
    t::expect {[naptile::interleave {4 4 4}] eq [string repeat ABCCBA 2]} [naptile::interleave {4 4 4}]
}

t::check "interleave: three odd groups take a Latin block at the centre" {
    set pattern [naptile::interleave {5 5 5}]
    t::expect {$pattern eq "ABCABCBCACABCBA"} $pattern
}

foreach {name counts pattern} {
    "two odd groups in an even row" {3 3}       "*3:3 columns cannot be balanced in one row, because 2 groups have an odd count*"
    "three odd groups of one column" {1 1 1}    "*1:1:1 columns cannot be balanced in one row, because three odd groups need three columns each*"
    "one odd group in an even row"   {3 4 5}    "*3:4:5 columns cannot be balanced in one row, because 2 groups have an odd count*"
    "one group"                      {4}        "*give 2 to 6 groups, not 1*"
    "zero columns"                   {0 4}      "*at least 1, not '0'*"
    "a garbled count"                {4 x}      "*at least 1, not 'x'*"
} {
    t::check "interleave: $name is refused" [list t::refuses [list naptile::interleave $counts] $pattern]
}

dict for {cell row} $t::strings {
    t::check "strings: $cell chains follow the pattern" [list apply {{cell row} {
        set pattern [split [lindex [dict get $row pattern] 0] ""]
        set stack [dict get $row stack]
        set seen {}
        foreach strings [naptile::strings::chains $row] fingers [dict get $row fingers] letter {A B C} {
            if {$fingers eq ""} {
                break
            }
            t::expect {[llength $strings] == $fingers} "[llength $strings] fingers of $letter"
            foreach string $strings {
                t::expect {[llength $string] == $stack} "a finger of [llength $string] columns"
                t::expect {$string eq [lsort -integer $string]} "columns out of order: $string"
                foreach slot $string {
                    t::expect {[lindex $pattern $slot-1] eq $letter} "slot $slot is not $letter"
                    t::expect {$slot ni $seen} "slot $slot in two strings"
                    lappend seen $slot
                }
            }
        }
        t::expect {[llength $seen] == [llength $pattern]} "[llength $seen] of [llength $pattern] columns in strings"
    }} $cell $row]

    t::check "strings: $cell links join neighbours of one string, drains at the top" [list apply {{cell row} {
        set ends [naptile::strings::ends $row]
        set stack [dict get $row stack]
        set joined {}
        dict for {slot terminals} $ends {
            t::expect {[dict size $terminals] == 2} "slot $slot has ends [dict keys $terminals]"
            dict for {side terminal} $terminals {
                if {[lindex $terminal 0] eq "link"} {
                    dict lappend joined [lindex $terminal 1] $slot
                }
            }
        }
        set group 0
        foreach strings [naptile::strings::chains $row] {
            foreach string $strings {
                set first [lindex $string 0]
                set rail [expr {$stack % 2 ? "bottom" : "top"}]
                t::expect {[dict get $ends $first $rail] eq "rail"} "rail end of $string"
                t::expect {[dict get $ends [lindex $string end] top] eq [list drain $group]} "drain of $string"
                for {set k 1} {$k < $stack} {incr k} {
                    set pair [lsort -integer [lrange $string $k-1 $k]]
                    t::expect {$pair in [lmap slots [dict values $joined] {lsort -integer $slots}]} "no link $pair"
                }
            }
            incr group
        }
        dict for {link slots} $joined {
            t::expect {[llength $slots] == 2} "link $link joins $slots"
        }
    }} $cell $row]

    t::check "strings: $cell tracks hold no two links at once" [list apply {{cell row} {
        set frame [naptile::strings::frame $row]
        foreach side {top_links bottom_links} {
            set reach {}
            foreach span [lsort -integer -index 1 [dict get $frame $side]] {
                lassign $span link left right track
                t::expect {$left < $right} "link $link from $left to $right"
                if {[dict exists $reach $track]} {
                    t::expect {[dict get $reach $track] < $left} "$side track $track: link $link from $left overlaps"
                }
                dict set reach $track $right
            }
        }
    }} $cell $row]

    t::check "strings: $cell netlist lists every series gate and both dummies" [list apply {{cell row} {
        set text [naptile::schematic::strings $cell $row]
        set devices [t::devices $text]
        set rail [naptile::kit::fact [dict get $row device] rail]
        set fingers [dict get $row fingers]
        set stack [dict get $row stack]
        t::expect {[regexp -line "^\\.subckt $cell [join [naptile::port_names $row]]\$" $text]} "port line"
        t::expect {[llength $devices] == 2 + [tcl::mathop::+ {*}$fingers] * $stack} "[llength $devices] devices"
        set strings {}
        foreach device $devices {
            t::expect {[dict get $device w] == [dict get $row w] && [dict get $device l] == [dict get $row l]} "size"
            t::expect {[dict get $device b] eq $rail} "body of [dict get $device name]"
            if {[dict get $device d] eq $rail} {
                t::expect {[dict get $device g] eq $rail && [dict get $device s] eq $rail} "dummy [dict get $device name]"
                continue
            }
            set gate [expr {[naptile::strings::gated $row] ? "G" : "IN"}]
            t::expect {[dict get $device g] eq $gate} "gate of [dict get $device name]"
            dict lappend strings [regsub {_\d+$} [dict get $device name] ""] $device
        }

        # each string from the rail through its own nets to one drain
        set drains {}
        dict for {name members} $strings {
            t::expect {[llength $members] == $stack} "$name has [llength $members] gates"
            set below $rail
            foreach device $members {
                t::expect {[dict get $device s] eq $below} "[dict get $device name] source [dict get $device s], not $below"
                set below [dict get $device d]
            }
            dict incr drains $below
        }
        foreach port [lrange [naptile::port_names $row] 0 [llength $fingers]-1] count $fingers {
            t::expect {[dict exists $drains $port] && [dict get $drains $port] == $count} "drains $drains"
        }
    }} $cell $row]
}

t::check "strings: string_n1to1 ring and latch-up reach by hand" {
    # a column of 20 um is 20.66 um tall; 4 link tracks and 2 port tracks
    # above it, 4 link tracks below, at a pitch of 0.5 um and 0.1 um from
    # the column, 0.5 um to the ring, which grows to whole 1 um pieces
    set frame [naptile::strings::frame [dict get $t::plan string_n1to1]]
    t::expect {[llength [dict get $frame tracks]] == 6 && [llength [dict get $frame below]] == 4} \
        "[llength [dict get $frame tracks]] tracks above, [llength [dict get $frame below]] below"
    set top [expr {20660 + 100 + 5 * 500 + 300 + 500}]
    set bottom [expr {-100 - 300 - 3 * 500 - 500}]
    lassign [dict get $frame ring_box] -> y1 -> y2
    t::expect {$y1 == $bottom && $y2 == $top} "ring box [dict get $frame ring_box]"
    set inside [expr {int(ceil(($top - $bottom) / 1000.0)) * 1000}]
    set reach [expr {$inside / 2 + 85}]
    t::expect {[dict get $t::plan string_n1to1 reach_nm] == $reach} "[dict get $t::plan string_n1to1 reach_nm] nm, by hand $reach nm"
}

t::check "strings: each finger of string_n1to1 keeps the row's centre" {
    set row [dict get $t::plan string_n1to1]
    set centre [expr {(1 + 160) / 2.0}]
    foreach strings [naptile::strings::chains $row] {
        foreach string $strings {
            set mean [expr {[tcl::mathop::+ {*}$string] / double([llength $string])}]
            t::expect {$mean == $centre} "finger at slot $mean, centre $centre"
        }
    }
}

t::check "strings: links packed in either order of their spans take the fewest tracks" {
    # three links: slots 1-4 and 5-6 can share a track, 3-8 cannot
    foreach order {{0 1 2} {2 1 0}} {
        set spans {{1 4} {5 6} {3 8}}
        set ends {}
        foreach k $order {
            lassign [lindex $spans $k] a b
            dict set ends $a top [list link $k]
            dict set ends $b top [list link $k]
        }
        lassign [naptile::strings::links $ends top] packed count
        t::expect {$count == 2} "$count tracks for order $order"
        set tracks [dict create]
        foreach span $packed {
            dict set tracks [lindex $span 0] [lindex $span 3]
        }
        t::expect {[dict get $tracks 0] == [dict get $tracks 1] && [dict get $tracks 2] != [dict get $tracks 0]} \
            "tracks $tracks for order $order"
    }
}

foreach {name fields pattern} {
    "a strings row in two rows"   "s strings nfet_01v8 2.0 20.0 40 2:2 2 10n"   "*a strings row takes 1 row, not '2'*"
    "four groups"                 "s strings nfet_01v8 2.0 20.0 4 1:1:1:1 1 10n" "*ratio '1:1:1:1' is not written as A:B or A:B:C*"
    "a group without fingers"     "s strings nfet_01v8 2.0 20.0 40 2:0 1 10n"   "*ratio 2:0 has a group without fingers*"
    "a single group"              "s strings nfet_01v8 2.0 20.0 40 2 1 10n"     "*ratio '2' is not written as A:B or A:B:C*"
    "odd strings of 1:1"          "s strings nfet_01v8 2.0 20.0 33 1:1 1 10n"   "*s: interleave: 33:33 columns cannot be balanced in one row*"
    "a gate past the models"      "s strings nfet_01v8 2.0 20.2 40 2:2 1 10n"   "*L 20.2 um of nfet_01v8 at W 2.0 um is above 20.195 um, the largest that its models cover*"
    "a narrow pfet gate of 20 um" "s strings pfet_01v8 0.42 20.0 4 1:1 1 10n"   "*L 20.0 um of pfet_01v8 at W 0.42 um is above 19.965 um*"
    "nine strings of 20 um gates" "s strings nfet_01v8 2.0 20.0 40 3:3:3 1 10n" "*s: diffusion lies 16.085 um from the nearest ring contact, past the 14.915 um latch-up limit*"
    "a gated row of one group"    "s strings pfet_01v8 10.0 20.0 14 G:2 1 10n"   "*ratio 'G:2' is not written as A:B or A:B:C*"
    "a gated group without fingers" "s strings pfet_01v8 10.0 20.0 14 G:0:2 1 10n" "*ratio G:0:2 has a group without fingers*"
    "a gate letter not first"     "s strings pfet_01v8 10.0 20.0 14 2:G:2 1 10n" "*ratio '2:G:2' is not written as A:B or A:B:C*"
    "a gate letter in lower case" "s strings pfet_01v8 10.0 20.0 14 g:2:2 1 10n" "*ratio 'g:2:2' is not written as A:B or A:B:C*"
} {
    t::check "strings: $name is refused" [list t::refuses \
        [list apply {{fields} {naptile::arranged [naptile::sizes::parse $fields call sky130A]}} $fields] $pattern]
}

t::check "strings: a gated row numbers every group, takes G before its rail and no IN" {
    set row [dict get $t::plan string_p_ib]
    t::expect {[naptile::port_names $row] eq {OUT1 OUT2 G VDD}} "ports [naptile::port_names $row]"
    t::expect {[naptile::strings::measured $row] eq {OUT1 OUT2}} "measured [naptile::strings::measured $row]"
    set row [dict get $t::plan string_n_ib]
    t::expect {[naptile::port_names $row] eq {IN OUT VSS}} "ungated ports [naptile::port_names $row]"
    t::expect {[naptile::strings::measured $row] eq {IN OUT}} "ungated measured [naptile::strings::measured $row]"
}

t::check "strings: a gated row's gate track lies one pitch beyond its outermost drain, an ungated row's on IN" {
    set frame [naptile::strings::frame [dict get $t::plan string_p_ib]]
    set outer [tcl::mathfunc::max {*}[dict get $frame drains]]
    t::expect {[dict get $frame gate_track] == $outer + 500} "gate [dict get $frame gate_track], drains [dict get $frame drains]"
    t::expect {[dict get $frame gate_track] == [lindex [dict get $frame tracks] end]} "not the last track"
    set frame [naptile::strings::frame [dict get $t::plan string_n_ib]]
    t::expect {[dict get $frame gate_track] == [lindex [dict get $frame drains] 0]} "ungated gate [dict get $frame gate_track]"
}

t::check "strings: a gated row's bench drives G from OUT1 and judges OUT2 against it" {
    set part [naptile::bench::strings string_p_ib [dict get $t::plan string_p_ib]]
    set circuit [dict get $part circuit]
    t::expect {[lsearch $circuit "Egate_string_p_ib g_string_p_ib 0 in_string_p_ib 0 1"] >= 0} "no gate source: $circuit"
    t::expect {[lsearch -glob $circuit "Xstring_p_ib in_string_p_ib out2_string_p_ib g_string_p_ib vdd string_p_ib"] >= 0} \
        "instance: $circuit"
    t::expect {[lsearch [dict get $part op] "let string_p_ib_ratio = i(vout2_string_p_ib) / i(vin_string_p_ib)"] >= 0} \
        "ratio: [dict get $part op]"
}

t::check "strings: string_p_ib's OUT2 against OUT1 in its bench, to within the 0.1 % row" {
    set values [t::bench build/bench/sizes_strings.sp]
    t::expect {[dict exists $values string_p_ib_ratio]} "no string_p_ib_ratio printed"
    set printed [dict get $values string_p_ib_ratio]
    t::expect {abs($printed - 1) < 1e-6} "ratio $printed, by hand 1"
}

t::check "strings: six strings of 20 um gates lie within the latch-up reach" {
    set table [naptile::arranged [naptile::sizes::parse "s strings nfet_01v8 2.0 20.0 40 2:2:2 1 10n" call sky130A]]
    t::expect {[dict get $table s reach_nm] == 14585} "[dict get $table s reach_nm] nm"
}

t::check "strings: bench ratios against the finger counts" {
    set values [t::bench build/bench/sweep_strings.sp]
    foreach {figure ratio} {sweep_string_n3_out1 1.0 sweep_string_n3_out2 1.0 sweep_string_plvt 2.0
            sweep_string_single 1.0 sweep_string_p_long 0.5} {
        t::expect {[dict exists $values ${figure}_ratio]} "no ${figure}_ratio printed"
        set printed [dict get $values ${figure}_ratio]
        t::expect {abs($printed / $ratio - 1) < 1e-6} "$figure ratio $printed, by hand $ratio"
    }
}

t::check "strings: string_n1to1 centroids against a hand calculation" {
    # ABBA over 160 columns from slot 1 at a pitch of 2000 + 600 nm, so that
    # both groups' mean slot is 80.5; every gate starts 60 + 170 + 100 nm up
    set x [expr {80.5 * 2600}]
    set line [exec python3 checks/layout.py --only centroid string_n1to1]
    t::expect {[regexp {IN/VSS at \((\S+), (\S+)\) nm} $line -> x1 y1]} "no IN group in: $line"
    t::expect {[regexp {OUT/VSS at \((\S+), (\S+)\) nm} $line -> x2 y2]} "no OUT group in: $line"
    t::expect {$x1 == $x && $x2 == $x && $y1 == 330 && $y2 == 330} "IN at $x1 $y1, OUT at $x2 $y2, by hand $x 330"
}
