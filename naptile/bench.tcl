# testbench and sign-off rows of a size table, so that a table of one's own
# is simulated and signed off like the reference cells

namespace eval naptile::bench {
    variable samples 40
}

proc naptile::bench::units {row group} {
    return [llength [lsearch -all [split [join [dict get $row pattern] ""] ""] $group]]
}

proc naptile::bench::ptype {row} {
    return [expr {[naptile::kit::fact [dict get $row device] rail] eq "VDD"}]
}

# the circuit around each cell, with the figures it prints
proc naptile::bench::mirror {cell row} {
    set a [units $row A]
    set b [units $row B]
    set lines [list "* $cell: [dict get $row ratio] mirror, $a input units at [dict get $row iunit] each, OUT held at the voltage of IN"]
    if {[ptype $row]} {
        lappend lines "Iin_$cell sin_$cell 0 dc [expr {$a * [dict get $row current]}]" \
            "Vin_$cell in_$cell sin_$cell 0" \
            "X$cell in_$cell out_$cell vdd $cell" \
            "Ehold_$cell hold_$cell 0 in_$cell 0 1" \
            "Vout_$cell out_$cell hold_$cell 0"
    } else {
        lappend lines "Iin_$cell vdd sin_$cell dc [expr {$a * [dict get $row current]}]" \
            "Vin_$cell sin_$cell in_$cell 0" \
            "X$cell in_$cell out_$cell 0 $cell" \
            "Ehold_$cell hold_$cell 0 in_$cell 0 1" \
            "Vout_$cell hold_$cell out_$cell 0"
    }
    set op [list "let ${cell}_ratio = i(vout_$cell) / i(vin_$cell)" \
        "let ${cell}_dev_pct = (${cell}_ratio / ($b / $a) - 1) * 100" \
        "let ${cell}_err_pct = abs(${cell}_dev_pct)" \
        "print ${cell}_ratio" "print ${cell}_dev_pct" "print ${cell}_err_pct"]
    return [dict create circuit $lines op $op]
}

# a quad as a differential pair, with both drains held at one voltage
proc naptile::bench::quad {cell row} {
    set tail [expr {8 * [dict get $row current]}]
    set lines [list "* $cell: quad as a differential pair, tail of 8 units at [dict get $row iunit] each"]
    if {[ptype $row]} {
        lappend lines "Vcm_$cell cm_$cell 0 0.5" \
            "Itail_$cell vdd s_$cell dc $tail" \
            "X$cell da_$cell db_$cell ga_$cell gb_$cell s_$cell vdd $cell" \
            "Vda_$cell da_$cell hold_p 0" \
            "Vdb_$cell db_$cell hold_p 0"
    } else {
        lappend lines "Vcm_$cell cm_$cell 0 1.3" \
            "Itail_$cell s_$cell 0 dc $tail" \
            "X$cell da_$cell db_$cell ga_$cell gb_$cell s_$cell 0 $cell" \
            "Vda_$cell hold_n da_$cell 0" \
            "Vdb_$cell hold_n db_$cell 0"
    }
    lappend lines "Ega_$cell ga_$cell cm_$cell vd 0 0.5" "Egb_$cell gb_$cell cm_$cell vd 0 -0.5"
    set dc [list "let idiff_$cell = i(vda_$cell) - i(vdb_$cell)" \
        "meas dc ${cell}_offset when idiff_$cell=0" \
        "let ${cell}_offset_mv = ${cell}_offset * 1000" \
        "let ${cell}_vos_mv = abs(${cell}_offset_mv)" \
        "print ${cell}_offset_mv" "print ${cell}_vos_mv"]
    return [dict create circuit $lines dc $dc]
}

# drain current with gate and drain at half the supply from the source
proc naptile::bench::device {cell row} {
    set lines [list "* $cell: one unit, |VGS| = |VDS| = VDD / 2"]
    if {[ptype $row]} {
        lappend lines "Vd_$cell d_$cell 0 {vdd / 2}" "X$cell d_$cell half vdd vdd $cell"
    } else {
        lappend lines "Vd_$cell d_$cell 0 {vdd / 2}" "X$cell d_$cell half 0 0 $cell"
    }
    set op [list "let ${cell}_id_ua = abs(i(vd_$cell)) * 1e6" "print ${cell}_id_ua"]
    return [dict create circuit $lines op $op]
}

# plate to plate, with BOT held by a source that carries only that current
proc naptile::bench::mim {cell row} {
    set lines [list "* $cell: [dict get $row ratio] MiM array, plate to plate" \
        "Vtop_$cell top_$cell 0 dc {vdd} ac 1" \
        "Vbot_$cell bot_$cell 0 0" \
        "X$cell top_$cell bot_$cell $cell"]
    set ac [list "let ${cell}_c_pf = imag(i(vbot_$cell)) / omega * 1e12" "print ${cell}_c_pf"]
    return [dict create circuit $lines ac $ac]
}

proc naptile::bench::res {cell row} {
    set lines [list "* $cell: 0.1 V from R0 to R1, SUB at ground" \
        "Vr0_$cell r0_$cell 0 0.9" \
        "Vr1_$cell r1_$cell 0 0.8" \
        "X$cell r0_$cell r1_$cell 0 $cell"]
    set op [list "let ${cell}_r_kohm = 0.1 / i(vr1_$cell) / 1000" "print ${cell}_r_kohm"]
    return [dict create circuit $lines op $op]
}

proc naptile::bench::deck {title plan} {
    set lines [list "* $title" "* written by naptile::bench from the size table" "" \
        ".options reltol=1e-6 abstol=1e-16 vntol=1e-9" "" "Vdd vdd 0 {vdd}" "Vhalf half 0 {vdd / 2}"]
    set analyses {op {} dc {} ac {}}
    set quads 0
    dict for {cell row} $plan {
        set kind [dict get $row kind]
        if {$kind ni {mirror quad device mim res}} {
            error "$cell: no bench for kind $kind"
        }
        set part [$kind $cell $row]
        lappend lines "" {*}[dict get $part circuit]
        foreach analysis {op dc ac} {
            if {[dict exists $part $analysis]} {
                dict lappend analyses $analysis {*}[dict get $part $analysis]
            }
        }
        if {$kind eq "quad"} {
            set quads 1
        }
    }
    if {$quads} {
        lappend lines "" "* quad drains near the gate of a mirror load" "Vdiff vd 0 0" \
            "Vhold_p hold_p 0 0.3" "Vhold_n hold_n 0 {vdd - 0.3}"
    }

    lappend lines "" ".control" "set num_threads=1"
    if {[llength [dict get $analyses op]]} {
        lappend lines "op" {*}[dict get $analyses op]
    }
    if {[llength [dict get $analyses dc]]} {
        lappend lines "dc Vdiff -20m 20m 0.1m" {*}[dict get $analyses dc]
    }
    if {[llength [dict get $analyses ac]]} {
        lappend lines "ac lin 1 100k 100k" "let omega = 2 * pi * real(frequency)" {*}[dict get $analyses ac]
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

proc naptile::bench::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc naptile::bench::spec {name figure args} {
    set lines [list {[[spec]]} "name = [quote $name]" "figure = [quote $figure]"]
    foreach {key value} $args {
        lappend lines "$key = $value"
    }
    return [join $lines \n]
}

# sign-off rows of a table: each mirror held to its own ratio and each quad to
# the reference quad's offset, with the spread over samples and the values of
# devices, arrays and resistors printed for the datasheet
proc naptile::bench::rows {name deck plan} {
    variable samples
    set printed {}
    set rows {}
    dict for {cell row} $plan {
        switch -- [dict get $row kind] {
            mirror {
                lappend printed ${cell}_dev_pct ${cell}_err_pct
                lappend rows [spec ${cell}_ratio $name.${cell}_err_pct max 0.5 unit {"%"} \
                    about [quote "abs(I(OUT) / I(IN) / ([dict get $row b]/[dict get $row a]) - 1), OUT held at the voltage of IN"]]
                lappend rows [spec ${cell}_ratio_sigma $name.${cell}_dev_pct unit {"%"} \
                    samples $samples statistic {"sigma"} stretch true]
            }
            quad {
                lappend printed ${cell}_offset_mv ${cell}_vos_mv
                lappend rows [spec ${cell}_offset $name.${cell}_vos_mv max 0.2 unit {"mV"} \
                    about [quote "abs offset of the quad as a differential pair, no mismatch"]]
                lappend rows [spec ${cell}_offset_sigma $name.${cell}_offset_mv unit {"mV"} \
                    samples $samples statistic {"sigma"} stretch true]
            }
            device {
                lappend rows [spec ${cell}_current $name.${cell}_id_ua unit {"uA"} stretch true \
                    about [quote "drain current at |VGS| = |VDS| = VDD / 2"]]
            }
            mim {
                lappend rows [spec ${cell}_capacitance $name.${cell}_c_pf unit {"pF"} stretch true]
            }
            res {
                lappend rows [spec ${cell}_resistance $name.${cell}_r_kohm unit {"kohm"} stretch true \
                    about [quote "R0 at 0.9 V, R1 at 0.8 V, SUB at ground"]]
            }
        }
    }
    set lines [list "# written by naptile::bench from the size table" "" {[[bench]]} \
        "name = [quote $name]" "deck = [quote $deck]"]
    if {[llength $printed]} {
        lappend lines "# without mismatch the groups are alike, so these figures are at the solver's precision"
        lappend lines "as_printed = \[[join [lmap figure $printed {quote $figure}] {, }]\]"
    }
    foreach row $rows {
        lappend lines "" $row
    }
    return [join $lines \n]\n
}

proc naptile::bench::cells {plan} {
    return "# written by naptile::bench from the size tables\n\n\[library\]\ncells = \[[join [lmap cell [dict keys $plan] {quote $cell}] {, }]\]\n"
}
