# size table reader

set t::good "mirror_x mirror nfet_01v8 1.0 5.0 4 1:4 1 20n"

t::check "sizes: the reference table reads" {
    set table [naptile::sizes::read primitives/sizes.tbl]
    set kinds {}
    dict for {cell row} $table {
        dict incr kinds [dict get $row kind]
    }
    foreach {kind count} {mirror 6 device 2 quad 2 mim 2 res 1} {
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
    "W off the grid"         "mirror_x mirror nfet_01v8 1.003 5.0 4 1:4 1 20n" "*W 1.003 um is off the 0.005 um grid*"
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
} {
    t::check "sizes: $name table writes nothing" [list apply {{file} {
        set folder [file join [t::tempdir] spice]
        if {![catch {naptile::schematics [naptile::plan $file] $folder} message]} {
            error "accepted $file"
        }
        t::expect {![file exists $folder]} "$folder was written before the error: $message"
    }} $file]
}
