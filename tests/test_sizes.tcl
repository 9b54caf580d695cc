# size table reader

set t::good "mirror_x mirror nfet_01v8 1.0 5.0 4 1:4 1 20n"

t::check "sizes: the reference table reads" {
    set table [naptile::sizes::read primitives/sizes.tbl]
    set kinds {}
    dict for {cell row} $table {
        dict incr kinds [dict get $row kind]
    }
    foreach {kind count} {mirror 10 strings 4 device 13 quad 4 mim 2 res 1} {
        t::expect {[dict get $kinds $kind] == $count} "[dict get $kinds $kind] cells of kind $kind"
    }
    t::expect {[dict get $table mirror_n3to5 a] == 3 && [dict get $table mirror_n3to5 b] == 5} "ratio"
    t::expect {[dict get $table mirror_p1to1 l_nm] == 5000} "l in nm"
}

t::check "sizes: a good row reads" {
    set row [dict get [naptile::sizes::parse [t::table $t::good]] mirror_x]
    t::expect {abs([dict get $row current] - 20e-9) < 1e-15} "current [dict get $row current]"
}

foreach {name row pattern} {
    "W off the grid"         "mirror_x mirror nfet_01v8 1.003 5.0 4 1:4 1 20n" "*table:2: mirror_x: W 1.003 um is off the 0.005 um grid*"
    "L off the grid"         "mirror_x mirror nfet_01v8 1.0 5.002 4 1:4 1 20n" "*L 5.002 um is off the 0.005 um grid*"
    "W just below 0.42"      "mirror_x mirror nfet_01v8 0.415 5.0 4 1:4 1 20n" "*W 0.415 um of nfet_01v8 is below 0.42 um*"
    "L just below 0.15"      "mirror_x mirror pfet_01v8 1.0 0.145 4 1:4 1 20n" "*L 0.145 um of pfet_01v8 is below 0.15 um*"
    "lvt L just below 0.35"  "mirror_x mirror pfet_01v8_lvt 1.0 0.345 4 1:4 1 20n" "*L 0.345 um of pfet_01v8_lvt is below 0.35 um*"
    "zero input units"       "mirror_x mirror nfet_01v8 1.0 5.0 4 0:4 1 20n" "*ratio 0:4 has zero units*"
    "zero output units"      "mirror_x mirror nfet_01v8 1.0 5.0 4 4:0 1 20n" "*ratio 4:0 has zero units*"
    "zero stack"             "mirror_x mirror nfet_01v8 1.0 5.0 0 1:4 1 20n" "*stack '0' is not a whole number*"
    "missing field"          "mirror_x mirror nfet_01v8 1.0 5.0 4 1:4 1" "*expected 9 fields*found 8*"
    "garbled width"          "mirror_x mirror nfet_01v8 1,0 5.0 4 1:4 1 20n" "*W '1,0' is not a number*"
    "garbled ratio"          "mirror_x mirror nfet_01v8 1.0 5.0 4 1/4 1 20n" "*ratio '1/4' is not written as A:B*"
    "garbled current"        "mirror_x mirror nfet_01v8 1.0 5.0 4 1:4 1 20x" "*unit current '20x'*"
    "device with a ratio"    "device_x device nfet_01v8 1.0 5.0 4 1:1 1 20n" "*a device row takes ratio - and 1 row*"
    "device in 2 rows"       "device_x device nfet_01v8 1.0 5.0 4 - 2 20n" "*a device row takes ratio - and 1 row*"
    "mirror without a ratio" "mirror_x mirror nfet_01v8 1.0 5.0 4 - 1 20n" "*ratio '-' is not written as A:B*"
    "unknown device"         "mirror_x mirror nfet_99v9 1.0 5.0 4 1:4 1 20n" "*device 'nfet_99v9'*"
    "W on the widest wmax"   "mirror_x mirror nfet_01v8 1010.0 5.0 1 1:4 1 20n" "*W 1010.0 um of nfet_01v8 is above 1009.995 um, the largest that its models cover (at tt, no bin holds it)*"
    "a mirror in two rows"   "mirror_x mirror nfet_01v8 1.0 5.0 4 2:2 2 20n" "*a mirror row takes 1 row, not '2'*"
    "MiM W just below 1.0"   "mim_x mim cap_mim_m3_1 0.995 5.0 - 2x2 - -" "*W 0.995 um of cap_mim_m3_1 is below 1.0 um*"
    "res L just below 0.51"  "res_x res res_xhigh_po 0.35 0.505 1 - - -" "*L 0.505 um of res_xhigh_po is below 0.51 um*"
} {
    t::check "sizes: $name is refused" [list t::refuses \
        [list naptile::sizes::parse [t::table $row]] $pattern]
}

t::check "sizes: a line with an open brace is refused" {
    set row "mirror_x mirror \{nfet_01v8 1.0 5.0 4 1:4 1 20n"
    t::refuses [list naptile::sizes::parse [t::table $row]] "*unreadable line*"
}

t::check "sizes: W and L exactly at the smallest sizes read" {
    naptile::sizes::parse [t::table "mirror_x mirror nfet_01v8 0.42 0.15 4 1:4 1 20n"]
    naptile::sizes::parse [t::table "mirror_x mirror pfet_01v8_lvt 0.42 0.35 4 1:4 1 20n"]
}

t::check "sizes: kit nokit is refused" {
    t::refuses {naptile::sizes::parse "kit nokit\n$t::good\n"} "*kit 'nokit' is not one of sky130A*"
}

t::check "sizes: a table without a kit is refused" {
    t::refuses {naptile::sizes::parse "$t::good\n"} "*must name its kit*"
}

t::check "sizes: a table without cells is refused" {
    t::refuses {naptile::sizes::parse "kit sky130A\n"} "*no cells*"
}

t::check "sizes: a missing table is refused" {
    t::refuses {naptile::sizes::read tests/cases/no_such_table.tbl} "*cannot be read*"
}

# a bad row anywhere stops the build before its first file
foreach {name file} {
    "off-grid W" tests/cases/sizes_off_grid.tbl
    "kit nokit"  tests/cases/sizes_nokit.tbl
    "garbled"    tests/cases/sizes_garbled.tbl
    "zero units" tests/cases/sizes_zero_units.tbl
    "strings past the latch-up reach" tests/cases/sizes_strings_latchup.tbl
} {
    t::check "sizes: $name table writes nothing" [list apply {{file} {
        set folder [file join [t::tempdir] spice]
        if {![catch {naptile::schematics [naptile::plan $file] $folder} message]} {
            error "accepted $file"
        }
        t::expect {![file exists $folder]} "$folder was written before the error: $message"
    }} $file]
}

t::check "sizes: a caller's kit takes rows alone" {
    set row [dict get [naptile::sizes::parse $t::good call sky130A] mirror_x]
    t::expect {[dict get $row kit] eq "sky130A" && [dict get $row where] eq "call:1"} "$row"
    t::refuses {naptile::sizes::parse $t::good call nokit} "*kit 'nokit' is not one of sky130A*"
    t::refuses {naptile::sizes::parse "kit sky130A\n$t::good" call sky130A} "*call:1: kit given twice*"
    t::refuses {naptile::sizes::parse "mirror_x mirror nfet_01v8 1.0 5.0 4 1:4 1" call sky130A} "*call:1: expected 9 fields*"
}

# a ring of 10 um inside and boxes whose nearest points to its centre lie
# 1500 nm and 5000 nm from its inner edge
set t::ring {0 0 10000 10000 -340 -340 10340 10340}
set t::near {1000 1000 1500 1500}
set t::middle {4000 4000 6000 6000}

t::check "sizes: the farthest diffusion point is found in either order of the boxes" {
    foreach boxes [list [list $t::near $t::middle] [list $t::middle $t::near]] {
        set distance [naptile::ring::farthest $t::ring $boxes]
        t::expect {$distance == 5085} "$distance nm for $boxes"
    }
}

t::check "sizes: a point exactly at the latch-up reach passes, 5 nm past it fails" {
    # a box reaching 14830 nm in from the left side of a 40 um ring lies
    # 14915 nm from the contacts there, and farther from the other sides
    set ring {0 0 40000 40000 -340 -340 40340 40340}
    set distance [naptile::sizes::latchup [dict create ring $ring diffusion {{5000 5000 14830 35000}}]]
    t::expect {$distance == 14915} "$distance"
    t::refuses {naptile::sizes::latchup [dict create ring $ring diffusion {{5000 5000 14835 35000}}]} \
        "*diffusion lies 14.920 um from the nearest ring contact, past the 14.915 um latch-up limit*"
}

t::check "sizes: the longest gate of the sweep's long mirror reads, 5 nm more is refused" {
    set table [naptile::arranged [naptile::sizes::parse "m mirror nfet_01v8 4.0 20.195 1 2:3 1 20n" call sky130A]]
    t::expect {[dict get $table m reach_nm] == 12085} "[dict get $table m reach_nm] nm"
    t::refuses {naptile::sizes::parse "m mirror nfet_01v8 4.0 20.2 1 2:3 1 20n" call sky130A} \
        "*call:1: m: L 20.2 um of nfet_01v8 at W 4.0 um is above 20.195 um, the largest that its models cover (at tt, no bin holds it)*"
}

t::check "sizes: W on the widest bin's last grid point reads, 5 nm more is refused" {
    naptile::sizes::parse "m device nfet_01v8 1009.995 5.0 1 - 1 20n" call sky130A
    t::refuses {naptile::sizes::parse "m device nfet_01v8 1010 5.0 1 - 1 20n" call sky130A} \
        "*W 1010 um of nfet_01v8 is above 1009.995 um, the largest that its models cover (at tt, no bin holds it)*"
}

# model limits of the MOS devices, at every process corner
foreach {name row pattern} {
    "nfet_01v8 at W 50 um"
        "m mirror nfet_01v8 50.0 20.195 1 1:1 1 20n"
        "*L 20.2 um of nfet_01v8 at W 50.0 um is above 20.195 um, the largest that its models cover (at tt, no bin holds it)*"
    "pfet_01v8 at W 1 um"
        "m mirror pfet_01v8 1.0 5.555 1 1:1 1 20n"
        "*L 5.56 um of pfet_01v8 at W 1.0 um is above 5.555 um, the largest that its models cover (at ss, bin pshort_model.26 gives pclm*"
    "pfet_01v8 at W 0.42 um"
        "m mirror pfet_01v8 0.42 19.965 1 1:1 1 20n"
        "*L 19.97 um of pfet_01v8 at W 0.42 um is above 19.965 um, the largest that its models cover (at ss, bin pshort_model.41 gives pclm -9.25e-05, which the parameter check of BSIM4 refuses)*"
    "nfet_01v8 at W 0.42 um"
        "m device nfet_01v8 0.42 18.8 1 - 1 20n"
        "*L 18.805 um of nfet_01v8 at W 0.42 um is above 18.8 um, the largest that its models cover (at ss, bin nshort_model.41 gives pclm*"
} {
    t::check "sizes: $name takes the longest gate that its models cover and refuses 5 nm more" [list apply {{row pattern} {
        naptile::sizes::parse $row call sky130A
        lassign $row cell kind device w l
        set longer [format %.3f [expr {$l + 0.005}]]
        regsub {\.?0+$} $longer "" longer
        set past [lreplace $row 4 4 $longer]
        t::refuses [list naptile::sizes::parse $past call sky130A] $pattern
    }} $row $pattern]
}

t::check "sizes: pfet_01v8_lvt at W 0.545 um takes L up to 0.89 um and refuses 0.895 um" {
    naptile::sizes::parse "m mirror pfet_01v8_lvt 0.545 0.89 1 1:1 1 20n" call sky130A
    t::refuses {naptile::sizes::parse "m mirror pfet_01v8_lvt 0.545 0.895 1 1:1 1 20n" call sky130A} \
        "*L 0.895 um of pfet_01v8_lvt at W 0.545 um is above 0.89 um, the largest that its models cover (at ff, bin plowvt_model.41 gives pclm*"
}

t::check "sizes: a length in the gap of pfet_01v8 at W 0.545 um is refused with the lengths covered" {
    naptile::sizes::parse "m mirror pfet_01v8 0.545 6.31 1 1:1 1 20n" call sky130A
    naptile::sizes::parse "m mirror pfet_01v8 0.545 19.555 1 1:1 1 20n" call sky130A
    foreach l {6.315 10.0 19.55} {
        t::refuses [list naptile::sizes::parse "m mirror pfet_01v8 0.545 $l 1 1:1 1 20n" call sky130A] \
            "*L $l um of pfet_01v8 at W 0.545 um lies in a gap of its models, which cover L of 0.15 to 6.31 um and 19.555 to 20.175 um at this W (at ff, bin pshort_model.4? gives pclm*"
    }
}

# on the shared edge at W 0.55 um the bin that starts there is taken
t::check "sizes: pfet_01v8 at W 0.55 um takes every L up to 20.195 um" {
    t::expect {[naptile::models::lengths pfet_01v8 550] eq {{150 20195}}} "[naptile::models::lengths pfet_01v8 550]"
    foreach l {6.195 10.0 19.59 20.195} {
        naptile::sizes::parse "m mirror pfet_01v8 0.55 $l 1 1:1 1 20n" call sky130A
    }
}

t::check "sizes: the covered lengths agree with the check of each length" {
    foreach {device w_nm} {pfet_01v8 545 pfet_01v8 550 pfet_01v8 1000 pfet_01v8 7000 pfet_01v8_lvt 545 nfet_01v8 420} {
        set spans [naptile::models::lengths $device $w_nm]
        set least [expr {round([lindex [naptile::kit::fact $device smallest] 1] * 1000)}]
        for {set l_nm $least} {$l_nm <= 20300} {incr l_nm 5} {
            set fault [naptile::models::fault $device [expr {$w_nm / 1000.0}] [expr {$l_nm / 1000.0}]]
            set inside 0
            foreach span $spans {
                if {$l_nm >= [lindex $span 0] && $l_nm <= [lindex $span 1]} {
                    set inside 1
                }
            }
            t::expect {($fault eq "") == $inside} "$device W $w_nm nm L $l_nm nm: spans $spans, check '$fault'"
        }
    }
}

# the limit of nfet_01v8 at W 0.42 um is set by ss alone
t::check "sizes: the limit that holds at every corner is taken in either order of the corners" {
    set corners $naptile::kit::corners
    try {
        foreach order {{tt ss} {ss tt}} {
            set naptile::kit::corners $order
            t::expect {[naptile::models::longest nfet_01v8 420] == 18800} "$order: [naptile::models::longest nfet_01v8 420]"
        }
        set naptile::kit::corners tt
        t::expect {[naptile::models::longest nfet_01v8 420] == 20195} "tt: [naptile::models::longest nfet_01v8 420]"
    } finally {
        set naptile::kit::corners $corners
    }
}

proc t::pdk {root script} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $root
    try {
        uplevel 1 $script
    } finally {
        set env(PDK_ROOT) $saved
    }
}

t::check "sizes: the models are found through magic's PDK_ROOT when the environment has none" {
    global env
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        set ::PDK_ROOT $saved
        naptile::sizes::parse $t::good call sky130A
        unset ::PDK_ROOT
        t::refuses {naptile::sizes::parse $t::good call sky130A} \
            "*call:1: mirror_x: PDK_ROOT is not set, so the MOS models cannot be read*"
    } finally {
        set env(PDK_ROOT) $saved
        unset -nocomplain ::PDK_ROOT
    }
}

foreach {name tree pattern} {
    "a PDK_ROOT without the kit"
        tests/cases/no_such_pdk "*model library *no_such_pdk/sky130A/libs.tech/combined/sky130.lib.spice cannot be read*"
    "a missing model file"
        tests/cases/models_missing_file "*model file *models_missing_file/sky130A/libs.tech/combined/continuous/models_fet.spice cannot be read*"
    "a device without bins"
        tests/cases/models_no_bins "*sky130_fd_pr__nfet_01v8 has no model bins (nshort_model.N cards with lmin, lmax, wmin and wmax) at corner tt*"
    "a card without lmax"
        tests/cases/models_no_lmax "*card nshort_model.1 of sky130_fd_pr__nfet_01v8 at corner tt has no lmax*"
    "a card whose lmax is a parameter"
        tests/cases/models_parameter_lmax "*card nshort_model.1 of sky130_fd_pr__nfet_01v8 at corner tt gives lmax as 'top_l', not as a number that ngspice's binning reads*"
    "a library without the ss corner"
        tests/cases/models_no_corner "*models_no_corner/sky130A/libs.tech/combined/sky130.lib.spice has no section ss*"
} {
    t::check "sizes: $name is refused" [list t::pdk [file normalize $tree] [list t::refuses \
        {naptile::sizes::parse $t::good call sky130A} $pattern]]
}

t::check "sizes: the library without the ss corner serves a reader that asks for tt alone" {
    set corners $naptile::kit::corners
    set naptile::kit::corners tt
    try {
        t::pdk [file normalize tests/cases/models_no_corner] {
            naptile::sizes::parse $t::good call sky130A
        }
    } finally {
        set naptile::kit::corners $corners
    }
}

# runs one kit device in ngspice by itself, with the start-up setting of
# sign-off; returns the log
proc t::simulate {device w l corner} {
    global env
    set folder [t::tempdir]
    t::spiceinit $folder
    set path [file join $folder device.sp]
    set channel [open $path w]
    puts $channel [join [list "* $device W=$w L=$l at $corner" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        "X1 d g 0 0 sky130_fd_pr__$device W=$w L=$l" \
        "Vd d 0 0.9" "Vg g 0 0.9" \
        ".control" "set num_threads=1" "op" "print i(Vd)" ".endc" ".end"] \n]
    close $channel
    # ngspice reads .spiceinit and writes its BSIM4 check log in the folder it runs in
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $path 2>@1} log
    cd $here
    return $log
}

t::check "sizes: ngspice simulates nfet_01v8 at the reader's limit and finds no bin 5 nm past it" {
    set most [naptile::sizes::um [naptile::models::longest nfet_01v8 4000]]
    foreach corner $naptile::kit::corners {
        set log [t::simulate nfet_01v8 4.0 $most $corner]
        t::expect {[regexp -line {^i\(vd\) = } $log]} "L $most um at $corner: [string range $log end-400 end]"
    }
    set past [naptile::sizes::um [expr {[naptile::models::longest nfet_01v8 4000] + 5}]]
    set log [t::simulate nfet_01v8 4.0 $past tt]
    t::expect {[string match "*could not find a valid modelname*" $log] && ![regexp -line {^i\(vd\) = } $log]} \
        "L $past um: [string range $log end-400 end]"
}
t::check "kit: every device of every kind has its facts" {
    dict for {kind devices} $naptile::sizes::kinds {
        foreach device $devices {
            naptile::kit::fact $device model
            lassign [naptile::kit::fact $device smallest] w l
            t::expect {$w > 0 && $l > 0} "$device smallest $w $l"
            if {$kind in {mirror device quad}} {
                foreach key {diff contact fet well tap rail rail_use} {
                    naptile::kit::fact $device $key
                }
            }
        }
    }
    t::refuses {naptile::kit::fact nfet_99v9 model} "*no device nfet_99v9*"
}

t::check "sizes: the latch-up distance of mirror_n3to5 matches a hand calculation" {
    # strip 2 (60 + 170 + 100) + 4 x 5000 + 3 x 300 = 21560 nm tall; the ring
    # asks for -500 to 21560 + 900 + 600 + 300 + 500 = 23860 and grows to 25
    # pieces, 320 nm more at each end, so the strip's middle row lies
    # 12500 nm from the bottom and top bands, 85 nm more from their contacts
    set frame [naptile::mirror::frame [dict get $t::plan mirror_n3to5]]
    set distance [naptile::sizes::latchup $frame]
    t::expect {$distance == 12585} "$distance nm"
}

t::check "size draw: one seed gives one table, and the reader takes every row" {
    set first [exec tclsh scripts/size_draw.tcl 30 5 2>/dev/null]
    set second [exec tclsh scripts/size_draw.tcl 30 5 2>/dev/null]
    set other [exec tclsh scripts/size_draw.tcl 30 6 2>/dev/null]
    t::expect {$first eq $second && $first ne $other} "draws differ for one seed or agree for two"
    set table [naptile::arranged [naptile::sizes::parse $first draw]]
    t::expect {[dict size $table] > 20} "[dict size $table] rows"
}

t::check "size draw: a garbled count is refused" {
    t::expect {[catch {exec tclsh scripts/size_draw.tcl 3x 5 2>@1} message]} "accepted"
    t::expect {[string match "*usage:*" $message]} $message
}

t::check "sizes: ngspice stops pfet_01v8 at W 0.42 um at ss 5 nm past the reader's limit, on pclm" {
    set most [naptile::models::longest pfet_01v8 420]
    set log [t::simulate pfet_01v8 0.42 [naptile::sizes::um $most] ss]
    t::expect {[regexp -line {^i\(vd\) = } $log]} "L $most nm: [string range $log end-400 end]"
    set log [t::simulate pfet_01v8 0.42 [naptile::sizes::um [expr {$most + 5}]] ss]
    t::expect {[string match "*Fatal: Pclm = * is not positive*" $log] && ![regexp -line {^i\(vd\) = } $log]} \
        "L [expr {$most + 5}] nm: [string range $log end-400 end]"
}
