# layout checks on the built cells and on written cases

# a build folder holding the case as ext/CASE.ext or, from its rectangles, gds/CASE.gds
proc t::case_build {case} {
    set build [t::tempdir]
    file mkdir [file join $build ext] [file join $build gds]
    set ext [file join tests cases $case.ext]
    set rects [file join tests cases $case.rects]
    if {[file exists $ext]} {
        file copy $ext [file join $build ext $case.ext]
    }
    if {[file exists $rects]} {
        exec python3 tests/rects_to_gds.py $rects [file join $build gds $case.gds]
    }
    return $build
}

# one check on one case: exit status and its single line must match
proc t::judged {case check status pattern} {
    lassign [t::layout --build [t::case_build $case] --only $check $case] code lines
    t::expect {[llength $lines] == 1} "expected one line, got: [join $lines { | }]"
    set line [lindex $lines 0]
    t::expect {[string match "$check $status $case: $pattern" $line]} "got: $line"
    set expected [expr {$status eq "FAIL" ? 1 : 0}]
    t::expect {$code == $expected} "exit status $code, expected $expected"
}

t::check "checks: extraction scale is 5 nm a unit, mirror unit pitch 320 units" {
    set channel [open build/ext/mirror_n1to4.ext r]
    set text [read $channel]
    close $channel
    t::expect {[regexp -line {^scale \d+ \d+ (\d+)$} $text -> scale]} "no scale line"
    set nm [expr {$scale / 1e5}]
    t::expect {$nm == 5} "scale $scale gives $nm nm a unit"
    set xs {}
    foreach {-> x} [regexp -all -inline -line {^device msubckt \S+ (-?\d+) 66 } $text] {
        lappend xs $x
    }
    set xs [lsort -integer $xs]
    t::expect {$xs eq {0 320 640 960 1280 1600 1920}} "bottom gates at x $xs"
    # drawn pitch: unit width 1000 nm and the 600 nm gap of naptile/mirror.tcl
    t::expect {320 * $nm == 1000 + 600} "pitch [expr {320 * $nm}] nm"
}

t::check "checks: mirror_n1to4 centroids against a hand calculation" {
    # BBABB between two dummies at 1600 nm pitch; four 5 um gates per unit, the first
    # channel at 60 + 170 + 100 = 330 nm, then one every 5000 + 300 nm
    set a_x [expr {3 * 1600}]
    set b_x [expr {(1 + 2 + 4 + 5) * 1600 / 4}]
    set y [expr {(330 + 5630 + 10930 + 16230) / 4}]
    lassign [t::layout --only centroid mirror_n1to4] code lines
    set line [lindex $lines 0]
    t::expect {$code == 0} "exit status $code: $line"
    t::expect {[regexp {IN/VSS at \((\S+), (\S+)\) nm} $line -> x1 y1]} "no IN group in: $line"
    t::expect {[regexp {OUT/VSS at \((\S+), (\S+)\) nm} $line -> x2 y2]} "no OUT group in: $line"
    t::expect {$x1 == $a_x && $y1 == $y} "IN at $x1 $y1, by hand $a_x $y"
    t::expect {$x2 == $b_x && $y2 == $y} "OUT at $x2 $y2, by hand $b_x $y"
}

t::check "checks: every built cell passes every check" {
    set cells {}
    foreach line [split [string trim [exec awk {$1 !~ /^#/ && $1 != "kit" && NF {print $1}} primitives/sizes.tbl]] \n] {
        lappend cells $line
    }
    lassign [t::layout {*}$cells] code lines
    t::expect {[llength $lines] == 3 * [llength $cells]} "[llength $lines] lines for [llength $cells] cells"
    foreach line $lines {
        t::expect {[regexp {^\S+ (pass|n/a) } $line]} $line
        if {[string match "* n/a *" $line]} {
            # single devices have no row, and MiM arrays carry no ring
            t::expect {[string match "row-ends n/a device_*: single device*" $line]
                || [string match "ring n/a mim_*: no guard ring and no diffusion device*" $line]} $line
        }
    }
    t::expect {$code == 0} "exit status $code"
}

foreach {name case check status pattern} {
    "centroid 5 nm off passes"          centroid_one_step       centroid pass "*dx 5 nm, dy 0 nm"
    "centroid 6 nm off fails"           centroid_past_step      centroid FAIL "*6 nm apart in x, more than one 5 nm grid step*"
    "centroid 3 nm in x, 7 nm in y"     centroid_dx3_dy7        centroid FAIL "*7 nm apart in y*dx 3 nm, dy 7 nm"
    "centroid 7 nm in x, 3 nm in y"     centroid_dx7_dy3        centroid FAIL "*7 nm apart in x*dx 7 nm, dy 3 nm"
    "MiM frame against its 2x2 block"   mim_frame               centroid pass "cap_mim_m3_1 BOT/TOP at (9500, 9500) nm, all units at (9500, 9500) nm*"
    "resistor string in series"         res_string              centroid pass "res_xhigh_po_0p35 A/B at (3000, 2000) nm, all units*"
    "row without its left dummy"        row_left_dummy_missing  row-ends FAIL "row at y 330 nm has nfet_01v8 IN/VSS at its left end, not a dummy"
    "row without its right dummy"       row_right_dummy_missing row-ends FAIL "row at y 330 nm has nfet_01v8 IN/VSS at its right end, not a dummy"
    "MiM frame rows and columns"        mim_frame               row-ends pass "dummies at both ends of 4 rows and 4 columns"
    "closed ring"                       ring_closed             ring     pass "one closed loop around 1 device shape, contacts bottom 3, top 3, left 2, right 2"
    "ring with one gap"                 ring_gap                ring     FAIL "tap is not one closed loop: 1 piece, 0 holes"
    "ring in two pieces"                ring_two_pieces         ring     FAIL "tap is not one closed loop: 2 pieces, 0 holes"
    "ring without left contacts"        ring_no_contacts_left   ring     FAIL "no tap contacts on the left side of the ring"
    "device outside the ring"           ring_device_outside     ring     FAIL "1 device shape outside the ring, within (11.8, 3; 12.2, 4) um"
    "diffusion without a ring"          no_ring_diffusion       ring     FAIL "diffusion devices and no guard ring"
    "MiM plates without a ring"         no_ring_mim             ring     n/a  "no guard ring and no diffusion device*nothing to judge"
    "garbled extraction, centroid"      garbled                 centroid FAIL "*garbled.ext line 16 is not read: device msubckt*"
    "garbled extraction, row ends"      garbled                 row-ends FAIL "*garbled.ext line 16 is not read: device msubckt*"
    "no devices, centroid"              no_devices              centroid FAIL "no devices in *no_devices.ext"
    "no devices, row ends"              no_devices              row-ends FAIL "no devices in *no_devices.ext"
    "no devices, ring"                  no_devices              ring     FAIL "no device shapes (gates, resistor bodies, capacitor plates) in *no_devices.gds"
    "missing cell, centroid"            missing                 centroid FAIL "no extraction file *missing.ext"
    "missing cell, row ends"            missing                 row-ends FAIL "no extraction file *missing.ext"
    "missing cell, ring"                missing                 ring     FAIL "no GDS file *missing.gds"
} {
    t::check "checks: $name" [list t::judged $case $check $status $pattern]
}

# string mirrors: single-gate columns linked in series, groups interleaved along a row
foreach {name case check status pattern} {
    "string of three gates"                        string_three_gates                    centroid pass "pfet_01v8 IN/VDD at (18000, 500) nm, all units at (18000, 500) nm, dx 0 nm, dy 0 nm"
    "string of three gates, row ends"              string_three_gates                    row-ends pass "dummies at both ends of 1 row"
    "string centroids 5 nm off pass"               string_two_groups_one_step            centroid pass "pfet_01v8 IN/VDD at (36000, 500) nm, pfet_01v8 OUT/VDD at (36005, 500) nm, dx 5 nm, dy 0 nm"
    "string centroids 6 nm off fail"               string_two_groups_past_step           centroid FAIL "pfet_01v8 IN/VDD and pfet_01v8 OUT/VDD are 6 nm apart in x, more than one 5 nm grid step*dx 6 nm, dy 0 nm"
    "three string groups, worst pair first"        string_three_groups_first_worst       centroid FAIL "pfet_01v8 IN/VDD and pfet_01v8 OUT1/VDD are 10 nm apart in x*dx 10 nm, dy 0 nm"
    "three string groups, worst pair last"         string_three_groups_last_worst        centroid FAIL "pfet_01v8 OUT1/VDD and pfet_01v8 OUT2/VDD are 9 nm apart in x*dx 9 nm, dy 0 nm"
    "Latin row of three strings"                   string_latin_row                      centroid pass "pfet_01v8 IN/VDD at (126000, 500) nm, pfet_01v8 OUT1/VDD at (126000, 500) nm, dx 0 nm, dy 0 nm"
    "Latin row with two columns swapped"           string_latin_row_swapped              centroid FAIL "pfet_01v8 IN/VDD and pfet_01v8 OUT1/VDD are 2000 nm apart in x*dx -2000 nm, dy 0 nm"
    "Latin row of three strings, row ends"         string_latin_row                      row-ends pass "dummies at both ends of 1 row"
    "strings over two rows"                        string_two_rows                       centroid pass "nfet_01v8 IN/VSS at (22500, 15250) nm, nfet_01v8 OUT/VSS at (22500, 15250) nm, dx 0 nm, dy 0 nm"
    "strings over two rows, row ends"              string_two_rows                       row-ends pass "dummies at both ends of 2 rows"
    "string row without its right dummy"           string_row_right_dummy_missing        row-ends FAIL "row at y 500 nm has pfet_01v8 OUT1/VDD at its right end, not a dummy"
    "string row with a middle dummy, no right one" string_two_groups_right_dummy_missing row-ends FAIL "row at y 500 nm has pfet_01v8 OUT/VDD at its right end, not a dummy"
    "upper string row without its right dummy"     string_two_rows_right_dummy_missing   row-ends FAIL "row at y 30000 nm has nfet_01v8 OUT/VSS at its right end, not a dummy"
    "string ending on a gate, row ends"            string_end_on_gate                    row-ends pass "dummies at both ends of 1 row"
    "broken series link, centroid"                 string_broken_link                    centroid FAIL "garbled group: a series chain of 2 pfet_01v8 devices from VDD ends at net a_18000_20500#, which is no port and touches nothing else (a broken series link)"
    "broken series link, row ends"                 string_broken_link                    row-ends FAIL "garbled group: a series chain of 2 pfet_01v8 devices from VDD ends at net a_18000_20500#, which is no port and touches nothing else (a broken series link)"
    "broken first link of a string"                string_broken_first_link              centroid FAIL "garbled group: a lone pfet_01v8 device from VDD ends at net a_9000_20500#, which is no port and touches nothing else (a broken series link)"
} {
    t::check "checks: $name" [list t::judged $case $check $status $pattern]
}

t::check "checks: string_latin_row_swapped centroids against a hand calculation" {
    # 27 equal columns at 9000 nm pitch follow the left dummy at x 0, all at y 500 nm, in
    # blocks ABC BCA CAB. IN holds slots 0 5 7 9 14 16 18 23 25 and OUT1 holds slots 1 3 8 10
    # 12 17 19 21 26 before the swap, which trades slot 0 of IN for slot 1 of OUT1.
    set in_x [expr {9000 + 9000 * (1 + 5 + 7 + 9 + 14 + 16 + 18 + 23 + 25) / 9}]
    set out_x [expr {9000 + 9000 * (0 + 3 + 8 + 10 + 12 + 17 + 19 + 21 + 26) / 9}]
    set y 500
    set case string_latin_row_swapped
    lassign [t::layout --build [t::case_build $case] --only centroid $case] code lines
    set line [lindex $lines 0]
    t::expect {$code == 1} "exit status $code: $line"
    t::expect {[regexp {IN/VDD at \((\S+), (\S+)\) nm} $line -> x1 y1]} "no IN group in: $line"
    t::expect {[regexp {OUT1/VDD at \((\S+), (\S+)\) nm} $line -> x2 y2]} "no OUT1 group in: $line"
    t::expect {$x1 == $in_x && $y1 == $y} "IN at $x1 $y1, by hand $in_x $y"
    t::expect {$x2 == $out_x && $y2 == $y} "OUT1 at $x2 $y2, by hand $out_x $y"
    t::expect {[regexp {dx (\S+) nm} $line -> dx] && $dx == $out_x - $in_x} "dx in: $line"
}

t::check "checks: an unknown check name is refused" {
    lassign [t::layout --only symmetry mirror_n1to4] code lines
    t::expect {$code == 2} "exit status $code"
    t::expect {[string match "*no check named symmetry*" [join $lines]]} [join $lines]
}
