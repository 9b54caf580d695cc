# MiM arrays: schematic, bench at tt and size-table rows

t::check "mim: schematic units and plates" {
    set plan [naptile::plan primitives/sizes.tbl]
    foreach cell {mim_2x2 mim_4x4} {
        set row [dict get $plan $cell]
        lassign [dict get $row array] across up
        set text [naptile::schematic::mim $cell $row]
        t::expect {[regexp -line "^\\.subckt $cell TOP BOT\$" $text]} "$cell port line"
        set active 0
        set dummy 0
        foreach line [split $text \n] {
            if {![string match X* $line]} {
                continue
            }
            lassign $line name top bottom model
            t::expect {$bottom eq "BOT" && $model eq "sky130_fd_pr__cap_mim_m3_1"} "$cell $name: $line"
            if {$top eq "TOP"} {
                incr active
            } else {
                incr dummy
            }
        }
        t::expect {$active == $across * $up} "$cell: $active active units"
        t::expect {$active + $dummy == ($across + 2) * ($up + 2)} "$cell: $dummy dummy units"
    }
}

# kit density 2 fF/um2 on the drawn plate grown by 0.15 um each way
t::check "mim: bench capacitances against the drawn area" {
    set plan [naptile::plan primitives/sizes.tbl]
    set values [t::bench benches/mimarrays.sp]
    foreach cell {mim_2x2 mim_4x4} key {c2x2_pf c4x4_pf} {
        set row [dict get $plan $cell]
        lassign [dict get $row array] across up
        set unit [expr {2e-3 * ([dict get $row w] + 0.15) * ([dict get $row l] + 0.15)}]
        set hand [expr {$unit * $across * $up}]
        t::expect {[dict exists $values $key]} "no $key printed"
        set printed [dict get $values $key]
        t::expect {abs($printed / $hand - 1) < 0.005} "$cell $printed pF, by hand $hand pF"
    }
    set error [expr {abs([dict get $values c4x4_pf] / (4 * [dict get $values c2x2_pf]) - 1) * 100}]
    t::expect {abs([dict get $values ratio_err_pct] - $error) < 1e-4} \
        "ratio error [dict get $values ratio_err_pct] %, by hand $error %"
}

t::check "mim: a good row reads" {
    set row [dict get [naptile::sizes::parse "kit sky130A\nmim_x mim cap_mim_m3_1 12.3 12.3 - 4x2 - -\n"] mim_x]
    t::expect {[dict get $row array] eq {4 2}} "array [dict get $row array]"
    t::expect {[dict get $row w_nm] == 12300} "w in nm"
}

foreach {name row pattern} {
    "array 4by4"          "mim_x mim cap_mim_m3_1 12.3 12.3 - 4by4 - -" "*active array '4by4' is not written as CxR*"
    "array 0x4"           "mim_x mim cap_mim_m3_1 12.3 12.3 - 0x4 - -"  "*active array '0x4' is not written as CxR*"
    "array missing"       "mim_x mim cap_mim_m3_1 12.3 12.3 - - - -"    "*active array '-' is not written as CxR*"
    "stack 1"             "mim_x mim cap_mim_m3_1 12.3 12.3 1 4x4 - -"  "*a mim row takes - as its stack, not '1'*"
    "rows 4"              "mim_x mim cap_mim_m3_1 12.3 12.3 - 4x4 4 -"  "*a mim row takes - as its rows, not '4'*"
    "unit current"        "mim_x mim cap_mim_m3_1 12.3 12.3 - 4x4 - 1u" "*a mim row takes - as its iunit, not '1u'*"
    "W just below 1.0"    "mim_x mim cap_mim_m3_1 0.995 12.3 - 4x4 - -" "*W 0.995 um of cap_mim_m3_1 is below 1.0 um*"
    "L just below 1.0"    "mim_x mim cap_mim_m3_1 12.3 0.995 - 4x4 - -" "*L 0.995 um of cap_mim_m3_1 is below 1.0 um*"
    "MOS device"          "mim_x mim nfet_01v8 12.3 12.3 - 4x4 - -"     "*device 'nfet_01v8' is not one of cap_mim_m3_1*"
} {
    t::check "mim: $name is refused" [list t::refuses \
        [list naptile::sizes::parse "kit sky130A\n$row\n"] $pattern]
}
