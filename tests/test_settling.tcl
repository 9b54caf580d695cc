# settling error of the input buffer's frames

proc t::settling {arguments {environment {}}} {
    set names {settling_lsb}
    for {set frame 1} {$frame <= [llength $arguments] / 3} {incr frame} {
        lappend names frame_${frame}_lsb
    }
    return [t::post settling.tcl $arguments $names $environment]
}

# a triangle of peak LSB/s over 0 to 2 us holds peak * 1e-6 LSB
proc t::pulse {peak} {
    return [t::wrdata pulse.data [list 0 0 1e-6 $peak 2e-6 0]]
}

foreach {side peak expected} {
    "just past 0.5"  500000.1 0.5000001
    "at 0.5"         500000   0.5
    "just under 0.5" 499999.9 0.4999999
} {
    t::check "settling: a frame $side LSB reads on its side" [list apply {{side peak expected} {
        set figures [t::settling [list [t::pulse $peak] 0 2e-6]]
        set value [dict get $figures frame_1_lsb]
        t::expect {abs($value - $expected) < 1e-15} "read $value, exact $expected"
        t::expect {[dict get $figures settling_lsb] == $value} "settling [dict get $figures settling_lsb], frame $value"
        switch -- $side {
            "just past 0.5"  {t::expect {$value > 0.5} "read $value"}
            "just under 0.5" {t::expect {$value < 0.5} "read $value"}
        }
    }} $side $peak $expected]
}

# e = 1e11 t LSB/s from 0 to 4 us integrates to 5e10 (end^2 - start^2) LSB
foreach {name start end} {
    "both edges between samples"          1.25e-6 3.5e-6
    "both edges in one step"              1.25e-6 1.75e-6
    "edges on the first and last samples" 0       4e-6
    "an edge on a sample"                 2e-6    2.5e-6
} {
    t::check "settling: a ramp over a window with $name reads its integral" [list apply {{start end} {
        set path [t::wrdata ramp.data {0 0 1e-6 1e5 2e-6 2e5 3e-6 3e5 4e-6 4e5}]
        set exact [expr {5e10 * ($end ** 2 - $start ** 2)}]
        set figures [t::settling [list $path $start $end]]
        t::expect {abs([dict get $figures frame_1_lsb] - $exact) < 1e-15} "read [dict get $figures frame_1_lsb], exact $exact"
    }} $start $end]
}

foreach {order first second worst} {
    "larger second"   300000 400000  0.4
    "larger first"    400000 300000  0.4
    "negative second" 300000 -450000 0.45
    "negative first"  -450000 300000 0.45
} {
    t::check "settling: the largest of two frames, $order" [list apply {{first second worst} {
        set figures [t::settling [list [t::pulse $first] 0 2e-6 [t::pulse $second] 0 2e-6]]
        foreach frame {1 2} peak [list $first $second] {
            set value [dict get $figures frame_${frame}_lsb]
            t::expect {abs($value - $peak * 1e-6) < 1e-15} "frame $frame read $value for a peak of $peak"
        }
        t::expect {abs([dict get $figures settling_lsb] - $worst) < 1e-15} "read [dict get $figures settling_lsb], expected $worst"
    }} $first $second $worst]
}

t::check "settling: lobes of both signs are summed with their signs" {
    set path [t::wrdata ring.data {0 0 1e-6 4e5 2e-6 0 3e-6 -4e5 4e-6 0}]
    set figures [t::settling [list $path 0 4e-6 $path 0 2e-6 $path 2e-6 4e-6]]
    t::expect {abs([dict get $figures frame_1_lsb]) < 1e-15} "read [dict get $figures frame_1_lsb]"
    t::expect {abs([dict get $figures frame_2_lsb] - 0.4) < 1e-15} "read [dict get $figures frame_2_lsb]"
    t::expect {abs([dict get $figures frame_3_lsb] + 0.4) < 1e-15} "read [dict get $figures frame_3_lsb]"
    t::expect {abs([dict get $figures settling_lsb] - 0.4) < 1e-15} "read [dict get $figures settling_lsb]"
}

# ngspice picks its own time steps, on which the trapezoids of a ramp are still exact
t::check "settling: an ngspice wrdata file of a transient reads" {
    set folder [t::tempdir]
    set deck [file join $folder ramp.sp]
    set path [file join $folder ramp.data]
    set out [open $deck w]
    puts $out [join [list "* error current ramp" \
        "vt t 0 pwl(0 0 1u 1)" "rt t 0 1" "b1 e 0 v = 1e6 * v(t)" "re e 0 1" \
        ".control" "set num_threads=1" "tran 10n 1u" "wrdata $path v(e)" ".endc" ".end"] \n]
    close $out
    exec ngspice -b $deck 2>@1
    set figures [t::settling {ramp.data 0.25e-6 0.75e-6} [list SIGNOFF_DIR=$folder]]
    t::expect {abs([dict get $figures frame_1_lsb] - 0.25) < 1e-9} "read [dict get $figures frame_1_lsb]"
}

t::check "settling: a relative name is read from SIGNOFF_DIR" {
    set figures [t::settling {settling_ramp.data 0 4e-6} [list SIGNOFF_DIR=[file join $::root tests cases]]]
    t::expect {abs([dict get $figures settling_lsb] - 0.8) < 1e-15} "read [dict get $figures settling_lsb]"
}

t::check "settling: a relative name is read from the current folder without SIGNOFF_DIR" {
    set figures [t::settling {tests/cases/settling_ramp.data 0 4e-6}]
    t::expect {abs([dict get $figures settling_lsb] - 0.8) < 1e-15} "read [dict get $figures settling_lsb]"
}

set t::ramp tests/cases/settling_ramp.data
foreach {name arguments pattern} {
    "no arguments"             {}                                    "*usage:*found 0 arguments*"
    "two arguments"            {$t::ramp 0}                          "*usage:*found 2 arguments*"
    "four arguments"           {$t::ramp 0 1e-6 $t::ramp}            "*usage:*found 4 arguments*"
    "a START that is not a number" {$t::ramp 0,5e-6 1e-6}            "*argument 2 (START): '0,5e-6' is not a number*"
    "an END that is not a number"  {$t::ramp 0 1e-6 $t::ramp 0 end}  "*argument 6 (END): 'end' is not a number*"
    "an END of nan"            {$t::ramp 0 nan}                      "*argument 3 (END): value 'nan' is not finite*"
    "a START past range"       {$t::ramp -1e999 1e-6}                "*argument 2 (START): value '-1e999' is not finite*"
    "START equal to END"       {$t::ramp 1e-6 1e-6}                  "*arguments 2 and 3: START 1e-6 is not below END 1e-6*"
    "START above END"          {$t::ramp 0 1e-6 $t::ramp 3e-6 1e-6}  "*arguments 5 and 6: START 3e-6 is not below END 1e-6*"
    "a window before the data" {$t::ramp -1e-9 1e-6}                 "*settling_ramp.data: window -1e-9 to 1e-6 s lies outside the data, 0.0 to 4e-6 s*"
    "a window after the data"  {$t::ramp 1e-6 4.000001e-6}           "*settling_ramp.data: window 1e-6 to 4.000001e-6 s lies outside the data*"
    "a window past both ends"  {$t::ramp -1e-6 5e-6}                 "*settling_ramp.data: window -1e-6 to 5e-6 s lies outside the data*"
    "a missing file"           {tests/cases/no_such_settling.data 0 1e-6} "*no_such_settling.data: cannot be read*"
    "a missing second file"    {$t::ramp 0 1e-6 tests/cases/no_such_settling.data 0 1e-6} "*no_such_settling.data: cannot be read*"
} {
    t::check "settling: $name is refused" [list t::refuses [list t::post settling.tcl [subst $arguments] {}] $pattern]
}

foreach {name file pattern} {
    "a garbled line"          settling_garbled.data      "*settling_garbled.data:3: '2.00000000e+05;' is not a number*"
    "a header line"           settling_header.data       "*settling_header.data:1: 'time' is not a number*"
    "a row of three numbers"  settling_three_fields.data "*settling_three_fields.data:2: expected 2 numbers*found 3 fields*"
    "a row of one number"     settling_one_field.data    "*settling_one_field.data:4: expected 2 numbers*found 1 fields*"
    "a single row"            settling_one_row.data      "*settling_one_row.data: needs at least 2 rows of data, found 1*"
    "an empty file"           settling_empty.data        "*settling_empty.data: needs at least 2 rows of data, found 0*"
    "a falling time"          settling_descending.data   "*settling_descending.data:3: time 1e-6 does not rise above 2e-6 of the row before*"
    "a repeated time"         settling_repeated.data     "*settling_repeated.data:3: time 1e-6 does not rise above 1e-6 of the row before*"
    "a nan"                   settling_nan.data          "*settling_nan.data:2: value 'nan' is not finite*"
    "an overflow"             settling_overflow.data     "*settling_overflow.data:2: value '1e999' is not finite*"
    "an integral past range"  settling_huge.data         "*settling_huge.data: integral from 0.0 to 10000000000.0 s is not finite*"
} {
    set arguments [list tests/cases/$file 0 [expr {$file eq "settling_huge.data" ? "1e10" : "1e-6"}]]
    t::check "settling: $name is refused" [list t::refuses [list t::settling $arguments] $pattern]
}
