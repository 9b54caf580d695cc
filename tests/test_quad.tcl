# input quad

t::check "quad: ABBA over BAAB balances both groups" {
    set pattern [naptile::quad_pattern]
    t::expect {[lindex $pattern 1] eq "ABBA" && [lindex $pattern 0] eq "BAAB"} "pattern $pattern"
    t::balanced $pattern
}

t::check "quad: quad_plvt devices and connections" {
    set row [dict get $t::plan quad_plvt]
    set text [naptile::schematic::quad quad_plvt $row]
    t::expect {[regexp -line {^\.subckt quad_plvt DA DB GA GB S B$} $text]} "port line"
    set devices [t::devices $text]
    t::expect {[llength $devices] == 12} "[llength $devices] devices"
    set seen {}
    foreach device $devices {
        t::expect {[dict get $device model] eq "sky130_fd_pr__pfet_01v8_lvt"} "model"
        t::expect {[dict get $device w] == 10.0 && [dict get $device l] == 2.0} "size"
        t::expect {[dict get $device b] eq "B"} "body of [dict get $device name]"
        set terminals [list [dict get $device d] [dict get $device g] [dict get $device s]]
        switch -- $terminals {
            {DA GA S} {dict lappend seen A [dict get $device name]}
            {DB GB S} {dict lappend seen B [dict get $device name]}
            {B B B} {dict lappend seen D [dict get $device name]}
            default {error "[dict get $device name] on $terminals"}
        }
    }
    # by hand: bottom row D B A A B D, top row D A B B A D
    t::expect {[dict get $seen A] eq {Xu0_2_1 Xu0_3_1 Xu1_1_1 Xu1_4_1}} "A units [dict get $seen A]"
    t::expect {[dict get $seen D] eq {Xu0_0_1 Xu0_5_1 Xu1_0_1 Xu1_5_1}} "dummies [dict get $seen D]"
}

foreach {name row pattern} {
    "quad of 3:5"            "quad_x quad pfet_01v8_lvt 10.0 2.0 1 3:5 2 100n" "*a quad row takes ratio 4:4 and 2 rows*"
    "quad in one row"        "quad_x quad pfet_01v8_lvt 10.0 2.0 1 4:4 1 100n" "*a quad row takes ratio 4:4 and 2 rows*"
    "quad unit just too narrow" "quad_x quad pfet_01v8_lvt 0.995 2.0 1 4:4 2 100n" "*W 0.995 um is too narrow for a quad unit*"
    "quad of a capacitor"    "quad_x quad cap_mim_m3_1 10.0 2.0 1 4:4 2 100n" "*device 'cap_mim_m3_1' is not one of*"
} {
    t::check "sizes: $name is refused" [list t::refuses \
        [list naptile::sizes::parse [t::table $row]] $pattern]
}

t::check "sizes: a quad unit of exactly 1.0 um reads" {
    naptile::sizes::parse [t::table "quad_x quad pfet_01v8_lvt 1.0 2.0 1 4:4 2 100n"]
}

# a 1 mV source in series with GA of quad_plvt must read as an offset of
# -1 mV, since GA - GB = -1 mV then balances the drains
t::check "quad: bench offset against a 1 mV source in series with GA" {
    set channel [open benches/quad.sp r]
    set text [read $channel]
    close $channel
    set count [regsub {Xplvt da_plvt db_plvt ga_plvt } $text "Vshift ga_shift ga_plvt 1m\nXplvt da_plvt db_plvt ga_shift " text]
    t::expect {$count == 1} "quad_plvt instance not found in the bench"
    set deck [file join [t::tempdir] quad_shift.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set values [t::bench $deck]
    foreach name {plvt_offset_mv p_offset_mv vos_mv offset_mv} {
        t::expect {[dict exists $values $name]} "no $name printed"
    }
    set plvt [dict get $values plvt_offset_mv]
    t::expect {abs($plvt + 1.0) < 0.01} "plvt offset $plvt mV, by hand -1 mV"
    t::expect {abs([dict get $values p_offset_mv]) < 0.01} "p offset [dict get $values p_offset_mv] mV, by hand 0"
    t::expect {abs([dict get $values vos_mv] - 1.0) < 0.01} "vos [dict get $values vos_mv] mV, by hand 1 mV"
    t::expect {[dict get $values offset_mv] == $plvt} "offset_mv is not the quad_plvt figure"
}
