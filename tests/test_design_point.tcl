# design point: figures, ferrocene peaks, Iref corners and input files

source scripts/design_point.tcl

# one simulation of the full corner set, shared by the cases below
proc t::measured {} {
    variable simulation
    if {![info exists simulation]} {
        set full [design::corners signoff/corners-full.toml]
        set simulation [design::measure $full [file join [t::tempdir] design_point]]
    }
    return $simulation
}

proc t::design {input ci} {
    set measured [t::measured]
    return [design::study [design::inputs $input] [design::corners signoff/corners-full.toml] \
        [design::corners $ci] [dict get $measured simulated] [dict get $measured cards]]
}

proc t::verdict {result} {
    if {[llength [dict get $result failures]]} {
        error [join [dict get $result failures] \n]
    }
}

proc t::near {value expected tolerance what} {
    t::expect {abs($value / $expected - 1) <= $tolerance} "$what is $value, expected $expected"
}

t::check "design point: LSB, count, t2 and swings by hand" {
    set figures [design::point [design::inputs scripts/design_point.in]]
    # 20 nA x 0.5 us / 40 us
    t::near [dict get $figures lsb] 250e-12 1e-9 "LSB"
    t::near [dict get $figures full_scale_count] 200 1e-9 "full-scale count"
    t::near [dict get $figures t2_full_scale] 100e-6 1e-9 "t2 at full scale"
    # 52.5 nA x 40 us / 4.47 pF
    t::near [dict get $figures swing_cap_low] 0.469799 1e-5 "swing at cap low"
    t::near [dict get $figures vint_low] [expr {0.8 - 0.469799}] 1e-5 "lowest VINT"
    t::near [dict get $figures quantization] [expr {250e-12 / sqrt(12)}] 1e-9 "quantization noise"
    t::expect {![dict get $figures noise_measured]} "noise counted as measured"
}

t::check "design point: a measured noise above the quantization noise sets the floor" {
    set figures [design::point [design::inputs tests/cases/design_point_noise.in]]
    t::near [dict get $figures noise_floor] 150e-12 1e-9 "noise floor"
}

t::check "design point: ferrocene peak of the complementary target at 72 mV/s by hand" {
    # F^2 / (4 R T) = 96485.33212^2 / (4 x 8.314462618 x 298) = 939316.9 C/(V mol)
    # Gamma = 3.03e16 m^-2 / 6.02214076e23 = 5.03143e-8 mol/m^2, A = 1e-8 m^2
    # ip = 939316.9 x 0.072 x 1e-8 x 5.03143e-8 = 34.028 pA
    t::near [design::peak 3.03e12 0.072] 34.028e-12 1e-3 "peak"
}

t::check "design point: the paper's case of section IV.D lands near 25 pA" {
    set result [t::design scripts/design_point.in signoff/corners-ci.toml]
    set case [dict get $result paper_case]
    t::expect {abs($case - 25e-12) <= 0.5e-12} "paper's case at [expr {$case * 1e12}] pA"
    t::verdict $result
}

t::check "design point: ngspice leaves out the body's tc1 of the continuous card" {
    set measured [t::measured]
    set run [dict get $measured simulated {tt typical typical}]
    # 2000 ohm/sq x (10 - 0.0592) / 0.271152 plus two heads of 188.2 / (0.271152 + 1.41)
    t::near [dict get $run ohm 27.0] 73546.6 1e-3 "tt at 27 C"
    t::near [dict get $run ohm 70.0] [dict get $run ohm -10.0] 1e-3 "tt at 70 C against -10 C"
    t::near [dict get $run cards continuous tc1] -2.47e-3 1e-6 "tc1 of the continuous card at tt"
    set base [dict get $measured cards base]
    t::expect {[dict get $base tc1] == -1.47e-3 && [dict get $base tc2] == 2.7e-6} "base card tc1 [dict get $base tc1], tc2 [dict get $base tc2]"
    t::expect {[dict get $base tnom] eq ""} "base card gives tnom [dict get $base tnom]"
}

t::check "design point: a frame margin just above zero passes" {
    t::verdict [t::design tests/cases/design_point_margin_over.in signoff/corners-ci.toml]
}

t::check "design point: a frame margin just below zero fails" {
    t::refuses {t::verdict [t::design tests/cases/design_point_margin_under.in signoff/corners-ci.toml]} \
        "frame margin at ss_cold * is -0.15 us by the continuous card's tc1 and tc2"
}

foreach {case pattern} {
    no_lowest            "*_ci_no_lowest.toml lacks ss_cold (process ss, -10 C, res high, cap high, vdd 1.8 V), the lowest Iref of *"
    no_lowest_reversed   "*_ci_no_lowest_reversed.toml lacks ss_cold (process ss, -10 C, res high, cap high, vdd 1.8 V), the lowest Iref of *"
    no_highest           "*_ci_no_highest.toml lacks ff_hot (process ff, 70 C, res low, cap low, vdd 1.8 V), the highest Iref of *"
    no_highest_reversed  "*_ci_no_highest_reversed.toml lacks ff_hot (process ff, 70 C, res low, cap low, vdd 1.8 V), the highest Iref of *"
    ss_cold_typical      "*_ci_ss_cold_typical.toml lacks ss_cold (process ss, -10 C, res high, cap high, vdd 1.8 V), the lowest Iref of *"
} {
    t::check "design point: CI corners $case are refused" [format \
        {t::refuses {t::verdict [t::design scripts/design_point.in %s]} %s} \
        [list tests/cases/design_point_ci_$case.toml] [list $pattern]]
}

t::check "design point: CI corners match the full set by contents, not names" {
    t::verdict [t::design scripts/design_point.in tests/cases/design_point_ci_renamed.toml]
}

foreach {case pattern} {
    missing     "*design_point_missing.in: cannot be read"
    not_number  "*design_point_not_number.in line 2: value 'forty' of t1 is not a number"
    unknown_key "*design_point_unknown_key.in line 3: unknown key 'tclock'"
    no_ios      "*design_point_no_ios.in: no ios"
    wrong_unit  "*design_point_wrong_unit.in line 4: unit 'us' of cf is not a multiple of F"
} {
    t::check "design point: input file $case is refused" [list t::refuses \
        [list design::inputs tests/cases/design_point_$case.in] $pattern]
}

t::check "design point: a garbled corner line is refused" {
    t::refuses {design::corners tests/cases/design_point_corner_garbled.toml} \
        "*design_point_corner_garbled.toml line 7: cannot read 'process: \"ss\"'"
}

t::check "design point: a process that the kit lacks is refused" {
    t::refuses {design::measure [design::corners tests/cases/design_point_corner_nokit.toml] [t::tempdir]} \
        "*has no section 'nokit'"
}

t::check "design point: the script exits non-zero on a missing input file" {
    set failed [catch {exec tclsh scripts/design_point.tcl tests/cases/design_point_missing.in} message]
    t::expect {$failed} "the script exited 0"
    t::expect {[string match "*design_point_missing.in: cannot be read*" $message]} "said: $message"
}
