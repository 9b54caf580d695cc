# INL share of the input buffer

proc t::inl_share {file {environment {}}} {
    return [t::post inl_share.tcl [list $file] {inl_share_lsb inl_share_at} $environment]
}

# ends at -127.5 and 127.5 LSB over -50 to 50 nA put the line at exactly 0 LSB at 0 A and
# 0.5 times its span away from the ends, so the middle row's value is its deviation
foreach {side middle} {
    "just past 0.2"  0.20000000000000004
    "at 0.2"         0.2
    "just under 0.2" 0.19999999999999998
} {
    t::check "inl_share: a middle row $side LSB off the line reads it in full" [list apply {{side middle} {
        set path [t::wrdata inl.data [list -5e-8 -127.5 0 $middle 5e-8 127.5]]
        set figures [t::inl_share $path]
        set share [dict get $figures inl_share_lsb]
        t::expect {$share == $middle} "read $share, exact $middle"
        t::expect {$share eq $middle} "printed $share for $middle"
        t::expect {[dict get $figures inl_share_at] == 0} "at [dict get $figures inl_share_at]"
        switch -- $side {
            "just past 0.2"  {t::expect {$share > 0.2} "read $share"}
            "at 0.2"         {t::expect {$share == 0.2} "read $share"}
            "just under 0.2" {t::expect {$share < 0.2} "read $share"}
        }
    }} $side $middle]
}

# the rows sit at 0, 1/8, 1/4, 1/2 and 1 of the span from 0 to 80 nA, where a line from 0 to
# 256 LSB is exact in binary, so the deviations below are read back exactly
proc t::bowed {deviations} {
    set rows {}
    foreach x {0 1e-8 2e-8 4e-8 8e-8} fraction {0 0.125 0.25 0.5 1} deviation $deviations {
        lappend rows $x [expr {256 * $fraction + $deviation}]
    }
    return $rows
}

foreach {order deviations worst at} {
    "largest first"    {0 0.15625 0.0625 0.109375 0}   0.15625 1e-8
    "largest last"     {0 0.109375 0.0625 0.15625 0}   0.15625 4e-8
    "largest negative" {0 0.109375 -0.1875 0.15625 0}  0.1875 2e-8
    "a tie of opposite signs" {0 -0.125 0.0625 0.125 0} 0.125 1e-8
} {
    t::check "inl_share: the largest deviation is picked, $order" [list apply {{deviations worst at} {
        set figures [t::inl_share [t::wrdata inl.data [t::bowed $deviations]]]
        t::expect {[dict get $figures inl_share_lsb] == $worst} "read [dict get $figures inl_share_lsb], expected $worst"
        t::expect {[dict get $figures inl_share_at] == $at} "at [dict get $figures inl_share_at] A, expected $at A"
    }} $deviations $worst $at]
}

t::check "inl_share: a descending output reads its deviation" {
    set rows {}
    foreach {x y} [t::bowed {0 0.0625 -0.140625 0.0625 0}] {
        lappend rows $x [expr {-$y}]
    }
    set figures [t::inl_share [t::wrdata inl.data $rows]]
    t::expect {[dict get $figures inl_share_lsb] == 0.140625} "read [dict get $figures inl_share_lsb]"
    t::expect {[dict get $figures inl_share_at] == 2e-8} "at [dict get $figures inl_share_at] A"
}

# a bow of 1e14 x^2 LSB lies 0.25 LSB below its chord at 0 A
t::check "inl_share: an ngspice wrdata file of a DC sweep reads" {
    set folder [t::tempdir]
    set deck [file join $folder bow.sp]
    set path [file join $folder bow.data]
    set out [open $deck w]
    puts $out [join [list "* bowed transfer" \
        "vx x 0 dc 0" "rx x 0 1" "b1 y 0 v = 1e8 * v(x) + 1e14 * v(x) * v(x)" "ry y 0 1" \
        ".control" "set num_threads=1" "dc vx -5e-8 5e-8 1e-8" "wrdata $path v(y)" ".endc" ".end"] \n]
    close $out
    exec ngspice -b $deck 2>@1
    set figures [t::inl_share bow.data [list SIGNOFF_DIR=$folder]]
    t::expect {abs([dict get $figures inl_share_lsb] - 0.25) < 1e-6} "read [dict get $figures inl_share_lsb]"
    t::expect {abs([dict get $figures inl_share_at]) < 1e-15} "at [dict get $figures inl_share_at] A"
}

t::check "inl_share: a leading zero is read as a decimal number" {
    set path [file join [t::tempdir] inl.data]
    set out [open $path w]
    puts $out " -5.0e-08 -010.0\n 0.0 00.5\n 5.0e-08 010.0"
    close $out
    set figures [t::inl_share $path]
    t::expect {[dict get $figures inl_share_lsb] == 0.5} "read [dict get $figures inl_share_lsb]"
}

t::check "inl_share: a relative name is read from SIGNOFF_DIR" {
    set figures [t::inl_share inl_share_bowed.data [list SIGNOFF_DIR=[file join $::root tests cases]]]
    t::expect {[dict get $figures inl_share_lsb] == 0.125} "read [dict get $figures inl_share_lsb]"
    t::expect {[dict get $figures inl_share_at] == 0} "at [dict get $figures inl_share_at]"
}

t::check "inl_share: a relative name is read from the current folder without SIGNOFF_DIR" {
    set figures [t::inl_share tests/cases/inl_share_bowed.data]
    t::expect {[dict get $figures inl_share_lsb] == 0.125} "read [dict get $figures inl_share_lsb]"
}

foreach {name arguments} {
    "no file"   {}
    "two files" {tests/cases/inl_share_bowed.data tests/cases/inl_share_bowed.data}
} {
    t::check "inl_share: $name is refused" [list t::refuses [list t::post inl_share.tcl $arguments {}] "*usage:*"]
}

foreach {name file pattern} {
    "a missing file"              no_such_inl.data           "*no_such_inl.data: cannot be read*"
    "a garbled token"             inl_share_garbled.data     "*inl_share_garbled.data:2: '1.27500000e+02,' is not a number*"
    "a row of three numbers"      inl_share_three_fields.data "*inl_share_three_fields.data:3: expected 2 numbers*found 3 fields*"
    "a row of one number"         inl_share_one_field.data   "*inl_share_one_field.data:2: expected 2 numbers*found 1 fields*"
    "two rows"                    inl_share_two_rows.data    "*inl_share_two_rows.data: needs at least 3 rows of data, found 2*"
    "an empty file"               inl_share_empty.data       "*inl_share_empty.data: needs at least 3 rows of data, found 0*"
    "a falling current"           inl_share_descending.data  "*inl_share_descending.data:3: electrode current -5e-8 does not rise above 5e-8 of the row before*"
    "a repeated current"          inl_share_repeated.data    "*inl_share_repeated.data:3: electrode current 0.0 does not rise*"
    "a flat output"               inl_share_flat.data        "*inl_share_flat.data:3: endpoint span is zero*"
    "a nan"                       inl_share_nan.data         "*inl_share_nan.data:2: value 'nan' is not finite*"
    "an infinity"                 inl_share_inf.data         "*inl_share_inf.data:1: value '-inf' is not finite*"
    "an overflow"                 inl_share_overflow.data    "*inl_share_overflow.data:3: value '1e400' is not finite*"
    "an endpoint span past range" inl_share_wide.data        "*inl_share_wide.data:3: endpoint span of * is not finite*"
} {
    t::check "inl_share: $name is refused" [list t::refuses [list t::inl_share tests/cases/$file] $pattern]
}
