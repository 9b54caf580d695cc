# mirror bench on the schematic netlists at tt, against hand values

t::check "mirrors: bench ratios against the unit counts" {
    set values [t::bench benches/mirrors.sp]
    # output units over input units of each reference pattern
    foreach {key ratio} {n1to1 1.0 n1to4 4.0 n3to5 1.6666667 p1to1 1.0 p1to4 4.0 p3to5 1.6666667} {
        t::expect {[dict exists $values ${key}_ratio]} "no ${key}_ratio printed"
        set printed [dict get $values ${key}_ratio]
        t::expect {abs($printed / $ratio - 1) < 1e-3} "$key ratio $printed, by hand $ratio"
        set error [expr {abs($printed / $ratio - 1) * 100}]
        t::expect {abs([dict get $values ${key}_err_pct] - $error) < 1e-4} \
            "$key error [dict get $values ${key}_err_pct] %, by hand $error %"
    }
}
