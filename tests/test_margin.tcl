# phase margin of loop-gain files

# frequencies at density points a decade from 10^from to 10^to Hz
proc t::frequencies {{from -2} {to 8} {density 20}} {
    set frequencies {}
    for {set step 0} {$step <= ($to - $from) * $density} {incr step} {
        lappend frequencies [expr {10 ** ($from + double($step) / $density)}]
    }
    return $frequencies
}

# magnitude and continuous phase in degrees of
# gain (j f / origin)^zeros / product over the poles of (1 + j f / pole)
proc t::response {gain zeros origin poles f} {
    set magnitude [expr {$gain * ($f / $origin) ** $zeros}]
    set phase [expr {90.0 * $zeros}]
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 45 / atan(1)}]
    }
    return [list $magnitude $phase]
}

# value at u of the line through the points u1 v1 u2 v2 ..., held flat outside them
proc t::piecewise {points u} {
    if {$u <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {u1 v1} [lrange $points 0 end-2] {u2 v2} [lrange $points 2 end] {
        if {$u <= $u2} {
            return [expr {$v1 + ($v2 - $v1) * ($u - $u1) / ($u2 - $u1)}]
        }
    }
    return [lindex $points end]
}

# magnitude and phase drawn by hand in dB and degrees against log10 of the frequency
proc t::drawn {gain_points phase_points f} {
    set u [expr {log10($f)}]
    return [list [expr {10 ** ([t::piecewise $gain_points $u] / 20.0)}] [t::piecewise $phase_points $u]]
}

# writes a loop file from a command that gives magnitude and phase at a frequency
proc t::loop {command {frequencies {}}} {
    if {![llength $frequencies]} {
        set frequencies [t::frequencies]
    }
    set path [file join [t::tempdir] loop.data]
    set out [open $path w]
    foreach f $frequencies {
        lassign [{*}$command $f] magnitude phase
        set radians [expr {$phase * atan(1) / 45}]
        puts $out [format "%.8e %.8e %.8e" $f [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    close $out
    return $path
}

# frequency where the magnitude falls through 1 between low and high, by bisection to double precision
proc t::unity {command low high} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [{*}$command $middle] 0] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

# frequency and margin of the two-pole loop gain / ((1 + j f / p1)(1 + j f / p2))
proc t::two_pole_margin {gain p1 p2} {
    set command [list t::response $gain 0 1 [list $p1 $p2]]
    set f [t::unity $command 1e-3 1e12]
    return [list $f [expr {180 + [lindex [{*}$command $f] 1]}]]
}

# the second pole that gives the two-pole loop the target margin
proc t::second_pole {gain p1 target} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [t::two_pole_margin $gain $p1 $middle] 1] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

# a gain of 100 dB and p1 = 10 Hz give 1 MHz of gain-bandwidth
foreach target {55.5 54.5} {
    t::check "margin: two-pole loop at $target degrees reads on its side of 55" [list apply {{target} {
        set p2 [t::second_pole 1e5 10 $target]
        lassign [t::two_pole_margin 1e5 10 $p2] fc exact
        set figures [t::margin [t::loop [list t::response 1e5 0 1 [list 10 $p2]]]]
        set read [dict get $figures pm_deg]
        t::expect {abs($read - $exact) < 0.05} "read $read degrees, exact $exact"
        t::expect {($read > 55) == ($target > 55)} "read $read degrees for $target"
        t::expect {abs([dict get $figures pm_hz] / $fc - 1) < 0.005} "crossing at [dict get $figures pm_hz] Hz, exact $fc Hz"
        t::expect {[dict get $figures crossings] == 1} "[dict get $figures crossings] crossings"
    }} $target]
}

# the phase passes -180 before the crossing, so it must be unwrapped
t::check "margin: a three-pole loop reads its negative margin" {
    set command {t::response 1e5 0 1 {10 1e4 1e5}}
    set fc [t::unity $command 1e-3 1e12]
    set exact [expr {180 + [lindex [{*}$command $fc] 1]}]
    set figures [t::margin [t::loop $command]]
    t::expect {$exact < -20} "exact $exact"
    t::expect {abs([dict get $figures pm_deg] - $exact) < 0.05} "read [dict get $figures pm_deg], exact $exact"
}

# gain 40 dB at 0.01 Hz, down to -5 dB at 3.16 Hz, up to 10 dB at 31.6 Hz, down to -30 dB at 10 kHz:
# downward crossings at 1.67 Hz and 133 Hz, with the phase flat around each
set t::dip {-2 40 0.5 -5 1.5 10 4 -30}
foreach {order phase first second} {
    "smaller first"  {-2 -5 0 -140 0.5 -140 1.5 -110 2.5 -110 4 -170} 40 70
    "smaller second" {-2 -5 0 -110 0.5 -110 1.5 -140 2.5 -140 4 -170} 70 40
} {
    t::check "margin: two downward crossings, $order" [list apply {{phase first second} {
        set figures [t::margin [t::loop [list t::drawn $t::dip $phase] [t::frequencies -2 4]]]
        set least [expr {min($first, $second)}]
        set f [expr {$first < $second ? 10 ** (2.0 / 9) : 10 ** 2.125}]
        t::expect {abs([dict get $figures pm_deg] - $least) < 1e-3} "read [dict get $figures pm_deg], expected $least"
        t::expect {abs([dict get $figures pm_hz] / $f - 1) < 1e-4} "crossing at [dict get $figures pm_hz] Hz, expected $f Hz"
        t::expect {[dict get $figures crossings] == 2} "[dict get $figures crossings] crossings"
    }} $phase $first $second]
}

# the integrating loop of the design review, "Phase margin at a rising crossing": a zero at
# the origin puts the rise through unity at 0.6 Hz and +89 degrees, which would read as 269
set t::rising {t::response 1 1 0.6 {60 200 30e3}}

t::check "margin: the rise through unity at 0.6 Hz is not read" {
    set rise [t::unity [list apply {{f} {
        lassign [{*}$t::rising $f] magnitude phase
        return [list [expr {1 / $magnitude}] $phase]
    }}] 0.01 10]
    set phase [lindex [{*}$t::rising $rise] 1]
    t::expect {abs($rise - 0.6) < 0.01 && abs($phase - 89) < 1} "rise at $rise Hz and $phase degrees"
    set fc [t::unity $t::rising 100 1e8]
    set exact [expr {180 + [lindex [{*}$t::rising $fc] 1]}]
    set figures [t::margin [t::loop $t::rising]]
    t::expect {abs([dict get $figures pm_deg] - $exact) < 0.2} "read [dict get $figures pm_deg], exact $exact"
    t::expect {[dict get $figures crossings] == 1} "[dict get $figures crossings] crossings"
}

foreach {name command} {
    "always below 1" {t::response 0.5 0 1 {10 1e6}}
    "always above 1" {t::response 1e5 0 1 {1e9}}
} {
    t::check "margin: a loop $name has no crossing and reads -180" [list apply {{command} {
        set figures [t::margin [t::loop $command]]
        t::expect {[dict get $figures pm_deg] == -180} "read [dict get $figures pm_deg]"
        t::expect {[dict get $figures pm_hz] == 0} "crossing at [dict get $figures pm_hz] Hz"
        t::expect {[dict get $figures crossings] == 0} "[dict get $figures crossings] crossings"
    }} $command]
}

t::check "margin: the smallest over several files" {
    set files {}
    set least {}
    foreach p2 {3e6 1e6 2e6} {
        lappend files [t::loop [list t::response 1e5 0 1 [list 10 $p2]]]
        lassign [t::two_pole_margin 1e5 10 $p2] fc exact
        if {![llength $least] || $exact < [lindex $least 1]} {
            set least [list $fc $exact]
        }
    }
    set figures [t::margin $files]
    t::expect {abs([dict get $figures pm_deg] - [lindex $least 1]) < 0.2} "read [dict get $figures pm_deg], exact [lindex $least 1]"
    t::expect {abs([dict get $figures pm_hz] / [lindex $least 0] - 1) < 0.01} "crossing at [dict get $figures pm_hz] Hz"
    t::expect {[dict get $figures crossings] == 3} "[dict get $figures crossings] crossings"
}

t::check "margin: a file without a crossing among several reads -180" {
    set good [t::loop {t::response 1e5 0 1 {10 3e6}}]
    set cut [t::loop {t::response 0.5 0 1 {10 1e6}}]
    set figures [t::margin [list $good $cut $good]]
    t::expect {[dict get $figures pm_deg] == -180} "read [dict get $figures pm_deg]"
    t::expect {[dict get $figures pm_hz] == 0} "crossing at [dict get $figures pm_hz] Hz"
    t::expect {[dict get $figures crossings] == 2} "[dict get $figures crossings] crossings"
}

t::check "margin: an ngspice wrdata file with its header reads" {
    set folder [t::tempdir]
    set p2 [t::second_pole 1e5 10 55.5]
    lassign [t::two_pole_margin 1e5 10 $p2] fc exact
    set deck [file join $folder loop.sp]
    set path [file join $folder loop.data]
    set out [open $deck w]
    puts $out [join [list "* two-pole loop" \
        "vin in 0 dc 0 ac 1" "e1 a 0 in 0 1e5" "r1 a b 1k" [format "c1 b 0 %.10e" [expr {1 / (8 * atan(1) * 1e3 * 10)}]] \
        "e2 c 0 b 0 1" "r2 c d 1k" [format "c2 d 0 %.10e" [expr {1 / (8 * atan(1) * 1e3 * $p2)}]] \
        ".control" "set num_threads=1" "ac dec 20 0.01 100meg" "set wr_vecnames" "wrdata $path v(d)" ".endc" ".end"] \n]
    close $out
    exec ngspice -b $deck 2>@1
    set channel [open $path r]
    set header [gets $channel]
    close $channel
    t::expect {[string match "*frequency*" $header]} "first line '$header'"
    set figures [t::margin loop.data [list SIGNOFF_DIR=$folder]]
    t::expect {abs([dict get $figures pm_deg] - $exact) < 0.2} "read [dict get $figures pm_deg], exact $exact"
}

# atan2 gives -180 for a negative zero and +180 for a positive one; the first phase starts
# at -180 either way, and the loop of two integrators reads its margin, about -10 degrees
t::check "margin: the sign of a zero imaginary part at the first point does not matter" {
    set readings {}
    foreach zero {0.00000000e+00 -0.00000000e+00} {
        set path [file join [t::tempdir] loop.data]
        set out [open $path w]
        puts $out "1.0e+00 -2.0e+00 $zero\n1.0e+01 -5.0e-01 2.0e-01\n1.0e+02 -5.0e-02 2.0e-02"
        close $out
        lappend readings [dict get [t::margin $path] pm_deg]
    }
    t::expect {[lindex $readings 0] == [lindex $readings 1]} "read $readings"
    t::expect {[lindex $readings 0] < -9 && [lindex $readings 0] > -12} "read $readings"
}

# two integrators and a zero: the phase starts at -180 and rises to -120 at the crossing
t::check "margin: a loop of two integrators starting at -180 reads its margin of 60" {
    set figures [t::margin [list [t::loop {t::drawn {-2 80 0 0 8 -320} {-2 -180 0 -120 8 -120}}]]]
    t::expect {abs([dict get $figures pm_deg] - 60) < 1e-6} "read [dict get $figures pm_deg]"
}

t::check "margin: a relative name is read from SIGNOFF_DIR" {
    set figures [t::margin margin_header.data [list SIGNOFF_DIR=[file join $::root tests cases]]]
    t::expect {[dict get $figures crossings] == 1} "[dict get $figures crossings] crossings"
}

t::check "margin: a relative name is read from the current folder without SIGNOFF_DIR" {
    set figures [t::margin tests/cases/margin_header.data]
    t::expect {[dict get $figures crossings] == 1} "[dict get $figures crossings] crossings"
}

t::check "margin: no files is refused" {
    t::refuses {t::margin {}} "*usage:*"
}

foreach {name file pattern} {
    "a missing file"            no_such_loop.data         "*no_such_loop.data: cannot be read*"
    "a garbled row"             margin_garbled.data       "*margin_garbled.data:3: '-9.9e+00,' is not a number*"
    "a row of two numbers"      margin_two_fields.data    "*margin_two_fields.data:2: expected 3 numbers*found 2 fields*"
    "a second header"           margin_second_header.data "*margin_second_header.data:3: 'frequency' is not a number*"
    "a single row"              margin_one_row.data       "*margin_one_row.data: needs at least 2 rows of data, found 1*"
    "an empty file"             margin_empty.data         "*margin_empty.data: needs at least 2 rows of data, found 0*"
    "descending frequencies"    margin_descending.data    "*margin_descending.data:3: frequency 0.01 does not rise above 0.0158*"
    "a repeated frequency"      margin_repeated.data      "*margin_repeated.data:3: frequency 0.0158*does not rise*"
    "a zero frequency"          margin_zero_frequency.data "*margin_zero_frequency.data:1: frequency 0.0 is not positive*"
    "a nan"                     margin_nan.data           "*margin_nan.data:2: value 'nan' is not finite*"
    "an overflow"               margin_overflow.data      "*margin_overflow.data:2: value '1e400' is not finite*"
} {
    t::check "margin: $name is refused" [list t::refuses [list t::margin [list tests/cases/$file]] $pattern]
}

# a margin just under 180 is read, and one just over is refused: a phase that leads at a
# downward crossing comes from a probe of the wrong sign or a misread phase turn
foreach {phase verdict} {-1 179 1 refused} {
    t::check "margin: a flat phase of $phase degrees at the crossing gives $verdict" [list apply {{phase verdict} {
        set path [t::loop [list t::drawn {-2 40 8 -40} [list -2 $phase 8 $phase]]]
        if {$verdict eq "refused"} {
            t::refuses [list t::margin [list $path]] "*loop.data: margin 181.0 degrees at 1000 Hz is above 180*"
        } else {
            set figures [t::margin [list $path]]
            t::expect {abs([dict get $figures pm_deg] - 179) < 1e-6} "read [dict get $figures pm_deg] degrees"
        }
    }} $phase $verdict]
}

# a probe put in backwards gives -T, whose phase starts at 180 and would read 180 too much
t::check "margin: a loop of the wrong sign is refused" {
    set p2 [t::second_pole 1e5 10 55.5]
    set command [list apply {{p2 f} {
        lassign [t::response 1e5 0 1 [list 10 $p2] $f] magnitude phase
        return [list $magnitude [expr {$phase + 180}]]
    }} $p2]
    t::refuses [list t::margin [list [t::loop $command]]] "*loop.data: margin 235.* is above 180*"
}

# a pole pair of Q 1000 between two points turns the phase by about 179 degrees, and
# the pole at 1 kHz adds 3; the unwrapping takes the shorter way round, which would read 360
# too much, so the margin lands above 180 and the file is refused
t::check "margin: a phase turn of more than 180 degrees between two points is refused, not misread" {
    set f0 [expr {10 ** 3.025}]
    set command [list apply {{f0 f} {
        lassign [t::response 1e5 0 1 {10 1e3} $f] magnitude phase
        set x [expr {$f / $f0}]
        set magnitude [expr {$magnitude / hypot(1 - $x ** 2, $x / 1000)}]
        set phase [expr {$phase - atan2($x / 1000, 1 - $x ** 2) * 45 / atan(1)}]
        return [list $magnitude $phase]
    }} $f0]
    set fc [t::unity $command [expr {$f0 * 1.01}] 1e8]
    set exact [expr {180 + [lindex [{*}$command $fc] 1]}]
    t::expect {$exact < 180} "exact margin $exact"
    t::refuses [list t::margin [list [t::loop $command]]] "*loop.data: margin * is above 180*"
}

# two loops in one call: each group reports its own smallest margin under its own names
foreach {order low high} {"the lower first" 54.5 55.5 "the lower second" 55.5 54.5} {
    t::check "margin: -as keeps two loops apart, $order" [list apply {{low high} {
        set first [t::loop [list t::response 1e5 0 1 [list 10 [t::second_pole 1e5 10 $low]]]]
        set second [file join [t::tempdir] second.data]
        file copy [t::loop [list t::response 1e5 0 1 [list 10 [t::second_pole 1e5 10 $high]]]] $second
        set figures [t::post margin.tcl [list $first -as pm_in $second] {}]
        t::expect {abs([dict get $figures pm_deg] - $low) < 0.05} "pm_deg [dict get $figures pm_deg], expected $low"
        t::expect {abs([dict get $figures pm_in_deg] - $high) < 0.05} "pm_in_deg [dict get $figures pm_in_deg], expected $high"
        t::expect {[dict get $figures crossings] == 1 && [dict get $figures pm_in_crossings] == 1} "crossings $figures"
        t::expect {[dict exists $figures pm_hz] && [dict exists $figures pm_in_hz]} "frequencies missing from $figures"
    }} $low $high]
}

t::check "margin: -as with no files after it is refused" {
    set first [t::loop [list t::response 1e5 0 1 [list 10 1e6]]]
    t::refuses [list t::post margin.tcl [list $first -as pm_in] {}] "*usage:*"
}

t::check "margin: -as with no name, or a name that is not lower case, is refused" {
    set first [t::loop [list t::response 1e5 0 1 [list 10 1e6]]]
    t::refuses [list t::post margin.tcl [list $first -as] {}] "*-as takes a lower-case name*"
    t::refuses [list t::post margin.tcl [list $first -as Input $first] {}] "*-as takes a lower-case name, not 'Input'*"
}

t::check "margin: a name given twice is refused" {
    set first [t::loop [list t::response 1e5 0 1 [list 10 1e6]]]
    t::refuses [list t::post margin.tcl [list $first -as pm_in $first -as pm_in $first] {}] "*given twice*"
    t::refuses [list t::post margin.tcl [list $first -as pm $first] {}] "*given twice*"
}

t::check "margin: a garbled file in the second group fails the call" {
    set first [t::loop [list t::response 1e5 0 1 [list 10 1e6]]]
    t::refuses [list t::post margin.tcl [list $first -as pm_in tests/cases/margin_garbled.data] {}] "*margin_garbled.data*"
}
