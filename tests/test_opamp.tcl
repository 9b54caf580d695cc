# the integrator amplifier: the crossover of its loop against the hand value

# the crossover case at state 2, run once: its printed values and its loop figures
proc t::crossover_case {} {
    variable crossover_case
    if {![info exists crossover_case]} {
        set values [t::bench tests/cases/opamp_crossover.sp {blocks/opamp/opamp.spice blocks/inbuf/inbuf.spice}]
        set crossover_case [list $values [t::margin [list [file join $t::folder loop_t]]]]
    }
    return $crossover_case
}

# with the loop gain T = A Cf / (Cf + C_N) and A = gm1 / (s Cc) above the amplifier's first
# pole, T falls through one at GBW Cf / (Cf + C_N), GBW = gm1 / (2 pi Cc); the zero of Rc
# and the second pole sit near it, so the two agree to some tens of percent, and a factor
# of 2 in the probe or a swapped capacitance falls outside
t::check "opamp: crossover of the integrator loop at state 2 against GBW Cf / (Cf + C_N)" {
    lassign [t::crossover_case] values figures
    foreach name {gm1 cc cf ctotal} {
        t::expect {[dict exists $values $name]} "no $name printed"
    }
    dict with values {}
    t::expect {$cf > 4e-12 && $cf < 6e-12} "Cf $cf F, 16 units of about 0.31 pF"
    t::expect {$cc > 1e-12 && $cc < 1.5e-12} "Cc $cc F, 4 units of about 0.31 pF"
    t::expect {$ctotal > $cf && $ctotal < 1.3 * $cf} "Cf + C_N $ctotal F against Cf $cf F"
    set hand [expr {$gm1 / (2 * acos(-1) * $cc) * $cf / $ctotal}]
    set measured [dict get $figures pm_hz]
    t::expect {abs($measured / $hand - 1) < 0.35} "crossover $measured Hz, by hand $hand Hz"
}

# the case repeats the loop of benches/loop.sp; the bench itself, run by its script at state
# 2, must cross at the same frequency, so that the two cannot drift apart
t::check "opamp: the crossover case and the loop bench at state 2 agree" {
    set case [dict get [lindex [t::crossover_case] 1] pm_hz]
    lassign [t::command_bench benches/loop.tcl {state 2} {blocks/opamp/opamp.spice blocks/inbuf/inbuf.spice}] status output
    t::expect {$status == 0} "the bench exited with $status: [string range $output end-600 end]"
    t::expect {[regexp -line {^stepped_ops = 0$} $output]} "an operating point of the second run was stepped: $output"
    # loop_1 is the run at no input current
    set bench [dict get [t::margin [list [file join $t::folder loop_1]]] pm_hz]
    t::expect {abs($bench / $case - 1) < 0.01} "bench $bench Hz, case $case Hz"
}
