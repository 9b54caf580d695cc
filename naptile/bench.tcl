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

# figure prefix of one output of a string mirror: a row of two groups prints
# as a mirror does, and one of three groups prints each output on its own
proc naptile::bench::output_figure {cell row output} {
    set outputs [lindex [naptile::strings::measured $row] 1]
    return [expr {[llength $outputs] == 1 ? $cell : "${cell}_[string tolower $output]"}]
}

# each output held at the voltage of IN; in a gated row OUT1 takes the
# input current and G follows OUT1's voltage through a unity source, so
# that OUT1 acts as the diode and the other outputs are held at its voltage
proc naptile::bench::strings {cell row} {
    set fingers [dict get $row fingers]
    set a [lindex $fingers 0]
    lassign [naptile::strings::measured $row] reference outputs
    set lines [list "* $cell: [dict get $row ratio] string mirror, $a input fingers at [dict get $row iunit] each, every output held at the voltage of $reference"]
    set supply [expr {[ptype $row] ? "vdd" : "0"}]
    if {[ptype $row]} {
        lappend lines "Iin_$cell sin_$cell 0 dc [expr {$a * [dict get $row current]}]" "Vin_$cell in_$cell sin_$cell 0"
    } else {
        lappend lines "Iin_$cell vdd sin_$cell dc [expr {$a * [dict get $row current]}]" "Vin_$cell sin_$cell in_$cell 0"
    }
    lappend lines "Ehold_$cell hold_$cell 0 in_$cell 0 1"
    set gate ""
    if {[naptile::strings::gated $row]} {
        lappend lines "Egate_$cell g_$cell 0 in_$cell 0 1"
        set gate " g_$cell"
    }
    set nodes {}
    set op {}
    foreach output $outputs b [lrange $fingers 1 end] {
        set name [string tolower $output]
        set figure [output_figure $cell $row $output]
        lappend nodes ${name}_$cell
        if {[ptype $row]} {
            lappend lines "V${name}_$cell ${name}_$cell hold_$cell 0"
        } else {
            lappend lines "V${name}_$cell hold_$cell ${name}_$cell 0"
        }
        lappend op "let ${figure}_ratio = i(v${name}_$cell) / i(vin_$cell)" \
            "let ${figure}_dev_pct = (${figure}_ratio / ($b / $a) - 1) * 100" \
            "let ${figure}_err_pct = abs(${figure}_dev_pct)" \
            "print ${figure}_ratio" "print ${figure}_dev_pct" "print ${figure}_err_pct"
    }
    lappend lines "X$cell in_$cell [join $nodes]$gate $supply $cell"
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

# drain current with gate and drain at half the supply from the source, and
# the same of a stack of kit devices of the row's size beside it
proc naptile::bench::device {cell row} {
    set lines [list "* $cell: one unit against a kit stack, |VGS| = |VDS| = VDD / 2" \
        "Vd_$cell d_$cell 0 {vdd / 2}" "Vk_$cell k_$cell 0 {vdd / 2}"]
    set rail [expr {[ptype $row] ? "vdd" : "0"}]
    lappend lines "X$cell d_$cell half $rail $rail $cell" \
        {*}[naptile::schematic::stack k_$cell k_$cell half $rail $rail [dict get $row device] \
            [dict get $row w] [dict get $row l] [dict get $row stack]]
    set op [list "let ${cell}_id_ua = abs(i(vd_$cell)) * 1e6" \
        "let ${cell}_kit_ua = abs(i(vk_$cell)) * 1e6" \
        "let ${cell}_id_err_pct = abs(${cell}_id_ua / ${cell}_kit_ua - 1) * 100" \
        "print ${cell}_id_ua" "print ${cell}_id_err_pct"]
    return [dict create circuit $lines op $op]
}

proc naptile::bench::active {row} {
    lassign [dict get $row array] across up
    return [expr {$across * $up}]
}

# plate to plate, with BOT held by a source that carries only that current,
# against one kit unit of the same plate
proc naptile::bench::mim {cell row} {
    set lines [list "* $cell: [dict get $row ratio] MiM array against one kit unit, plate to plate" \
        "Vtop_$cell top_$cell 0 dc {vdd} ac 1" \
        "Vbot_$cell bot_$cell 0 0" \
        "X$cell top_$cell bot_$cell $cell" \
        "Vutop_$cell utop_$cell 0 dc {vdd} ac 1" \
        "Vubot_$cell ubot_$cell 0 0" \
        "Xu_$cell utop_$cell ubot_$cell [naptile::schematic::model [dict get $row device]] W=[dict get $row w] L=[dict get $row l]"]
    set ac [list "let ${cell}_c_pf = imag(i(vbot_$cell)) / omega * 1e12" \
        "let ${cell}_unit_pf = imag(i(vubot_$cell)) / omega * 1e12" \
        "let ${cell}_units = ${cell}_c_pf / ${cell}_unit_pf" \
        "let ${cell}_wiring_pct = (${cell}_units / [active $row] - 1) * 100" \
        "print ${cell}_c_pf" "print ${cell}_units" "print ${cell}_wiring_pct"]
    return [dict create circuit $lines ac $ac]
}

# 0.1 V across the string, and 0.1 V over the count of segments across one
# kit segment at the same head voltage
proc naptile::bench::res {cell row} {
    set segments [dict get $row stack]
    set lines [list "* $cell: 0.1 V from R0 to R1 against one kit segment, SUB at ground" \
        "Vr0_$cell r0_$cell 0 0.9" \
        "Vr1_$cell r1_$cell 0 0.8" \
        "X$cell r0_$cell r1_$cell 0 $cell" \
        "Vs0_$cell s0_$cell 0 0.9" \
        "Vs1_$cell s1_$cell 0 [expr {0.9 - 0.1 / $segments}]" \
        "Xs_$cell s0_$cell s1_$cell 0 [naptile::schematic::res_model $row] L=[dict get $row l]"]
    set op [list "let ${cell}_r_kohm = 0.1 / i(vr1_$cell) / 1000" \
        "let ${cell}_segment_kohm = [expr {0.1 / $segments}] / i(vs1_$cell) / 1000" \
        "let ${cell}_segments = ${cell}_r_kohm / ${cell}_segment_kohm" \
        "print ${cell}_r_kohm" "print ${cell}_segments"]
    return [dict create circuit $lines op $op]
}

# benches of a table by name, each with its part of the plan. String mirrors
# take a deck of their own, because beside them every point of the quads' DC
# sweep falls back to gmin stepping once mismatch is drawn, which took a
# sample of the reference table from 8 s to between 1 and 3 minutes.
proc naptile::bench::parts {name plan} {
    set parts {}
    dict for {cell row} $plan {
        set bench [expr {[dict get $row kind] eq "strings" ? "${name}_strings" : $name}]
        dict set parts $bench $cell $row
    }
    return $parts
}

proc naptile::bench::deck {title plan} {
    set lines [list "* $title" "* written by naptile::bench from the size table" "" \
        ".options reltol=1e-6 abstol=1e-16 vntol=1e-9" "" "Vdd vdd 0 {vdd}" "Vhalf half 0 {vdd / 2}"]
    set analyses {op {} dc {} ac {}}
    set quads 0
    dict for {cell row} $plan {
        set kind [dict get $row kind]
        if {$kind ni {mirror strings quad device mim res}} {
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

# sign-off rows of a table: each mirror held to its own ratio, each string
# mirror's outputs to their finger ratios within the 0.1 % systematic share
# of the reference mirrors, each quad to the reference quad's offset, each
# device to a kit stack of its size, each resistor to its count of kit
# segments and each array to at least its count of kit units, within half of
# one, with the spread over samples and the values printed for the
# datasheet; an array's wiring only adds to it, and at small units adds most
# of a unit, so an array has no upper bound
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
            strings {
                set fingers [dict get $row fingers]
                lassign [naptile::strings::measured $row] reference outputs
                foreach output $outputs b [lrange $fingers 1 end] {
                    set figure [output_figure $cell $row $output]
                    lappend printed ${figure}_dev_pct ${figure}_err_pct
                    lappend rows [spec ${figure}_ratio $name.${figure}_err_pct max 0.1 unit {"%"} \
                        about [quote "abs(I($output) / I($reference) / ($b/[lindex $fingers 0]) - 1), $output held at the voltage of $reference"]]
                    lappend rows [spec ${figure}_ratio_sigma $name.${figure}_dev_pct unit {"%"} \
                        samples $samples statistic {"sigma"} stretch true]
                }
            }
            quad {
                lappend printed ${cell}_offset_mv ${cell}_vos_mv
                lappend rows [spec ${cell}_offset $name.${cell}_vos_mv max 0.2 unit {"mV"} \
                    about [quote "abs offset of the quad as a differential pair, no mismatch"]]
                lappend rows [spec ${cell}_offset_sigma $name.${cell}_offset_mv unit {"mV"} \
                    samples $samples statistic {"sigma"} stretch true]
            }
            device {
                lappend printed ${cell}_id_err_pct
                lappend rows [spec ${cell}_stack $name.${cell}_id_err_pct max 0.5 unit {"%"} \
                    about [quote "abs(ID / ID of a stack of [dict get $row stack] kit devices of W/L [dict get $row w]/[dict get $row l] um - 1)"]]
                lappend rows [spec ${cell}_current $name.${cell}_id_ua unit {"uA"} stretch true \
                    about [quote "drain current at |VGS| = |VDS| = VDD / 2"]]
            }
            mim {
                set units [active $row]
                lappend rows [spec ${cell}_units $name.${cell}_units min [expr {$units - 0.5}] unit {"units"} \
                    about [quote "C between the plates over C of one kit unit, at least $units less half a unit"]]
                lappend rows [spec ${cell}_capacitance $name.${cell}_c_pf unit {"pF"} stretch true]
                lappend rows [spec ${cell}_wiring $name.${cell}_wiring_pct unit {"%"} stretch true \
                    about [quote "C above $units kit units, which the wiring adds"]]
            }
            res {
                set segments [dict get $row stack]
                lappend rows [spec ${cell}_segments $name.${cell}_segments min [expr {$segments - 0.5}] max [expr {$segments + 0.5}] \
                    unit {"segments"} about [quote "R over R of one kit segment, $segments within half a segment"]]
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
