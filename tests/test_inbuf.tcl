# input buffer on schematic: its INL share against a hand calculation

set t::inbuf_blocks {blocks/inbuf/inbuf.spice}
source benches/inbuf_dc.tcl

# the template of the inbuf_dc bench filled in for the schematic, as its script
# fills it in for the netlist that signoff gives, without the includes that
# t::bench makes itself
proc t::inbuf_dc_deck {} {
    set text ""
    foreach netlist [list {*}[lsort [glob build/spice/*.spice]] {*}$t::inbuf_blocks] {
        append text [op::slurp $netlist] \n
    }
    set chosen [op::saturating [op::devices [op::subcircuits $text] inbuf] $inbuf_dc::signals]
    set deck [op::slurp benches/inbuf_dc.sp]
    regsub -all -line {^\.include @[A-Z]+@$} $deck "" deck
    set deck [string map [list @PROBES@ [join [op::margins $chosen] \n]] $deck]
    set path [file join [t::tempdir] inbuf_dc.sp]
    set out [open $path w]
    puts -nonewline $out $deck
    close $out
    return $path
}

# the printed share, IB, and the common-gate device's VGS at IB - 50 nA, IB and IB + 50 nA
# with the amplifier's gain, from one run of each deck
proc t::inbuf_hand {} {
    variable inbuf_hand
    if {[info exists inbuf_hand]} {
        return $inbuf_hand
    }
    set values [t::bench [t::inbuf_dc_deck] $t::inbuf_blocks]
    set share [dict get [t::post inl_share.tcl [list [file join $t::folder inbuf_dc]] inl_share_lsb] inl_share_lsb]
    set ib [expr {[dict get $values ib_na] * 1e-9}]
    set path [file join [t::tempdir] inbuf_hand.sp]
    set in [open tests/cases/inbuf_hand.sp r]
    set text [string map [list LOW [expr {$ib - 50e-9}] MIDDLE $ib HIGH [expr {$ib + 50e-9}]] [read $in]]
    close $in
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    set inbuf_hand [dict merge [t::bench $path $t::inbuf_blocks] [list share $share ib $ib]]
    return $inbuf_hand
}

# The amplifier divides the bow of the gate from its chord by its gain plus one on the way
# to IN, and Rct = 1 Mohm turns it into current, in LSB of 250 pA at IBIAS = 20 nA. The
# largest deviation lies close to the middle of the range.
proc t::inbuf_expected {bow} {
    set gain [dict get [t::inbuf_hand] gain]
    t::expect {$gain > 20} "gain $gain"
    return [expr {$bow / ($gain + 1) / 1e6 / 250e-12}]
}

# from two currents, with VGS = a + m ln(I); the device sits in moderate inversion near
# 300 nA, where the log law puts the bow about a quarter too high, and with the rest of the
# estimate the case misses by about half
lappend t::listed "inbuf: the printed INL share lies within 30 % of a log-law hand value from VGS at two currents"
t::check "inbuf: the printed INL share lies within 30 % of a log-law hand value from VGS at two currents" {
    set hand [t::inbuf_hand]
    set ib [dict get $hand ib]
    set slope [expr {([dict get $hand vgs_high] - [dict get $hand vgs_low]) / log(($ib + 50e-9) / ($ib - 50e-9))}]
    set expected [t::inbuf_expected [expr {$slope * log($ib ** 2 / ($ib ** 2 - 2.5e-15)) / 2}]]
    set share [dict get $hand share]
    t::expect {abs($share / $expected - 1) < 0.3} "printed $share LSB, hand value $expected LSB (IB $ib A, slope $slope V)"
}

# from the bow measured on the device itself, with no law assumed
t::check "inbuf: the printed INL share lies within 30 % of the hand value from the bow of VGS across the range" {
    set hand [t::inbuf_hand]
    set bow [expr {[dict get $hand vgs_middle] - ([dict get $hand vgs_low] + [dict get $hand vgs_high]) / 2}]
    t::expect {$bow > 0} "VGS bows $bow V, below its chord"
    set expected [t::inbuf_expected $bow]
    set share [dict get $hand share]
    t::expect {abs($share / $expected - 1) < 0.3} "printed $share LSB, hand value $expected LSB (bow $bow V)"
}

# IB and its twin from the block's own bench against a second simulation of
# the same devices on their own, with N1's drain held at VWE and P1's at
# VAGND; the bench's IN sits a millivolt or so off VWE, which moves IB by far
# less than the 1 % allowed here, and the difference of the two to within
# 0.02 % points
t::check "inbuf: IB, its twin and their difference against the IB path simulated on its own" {
    set values [t::bench [t::inbuf_dc_deck] $t::inbuf_blocks]
    set direct [t::bench tests/cases/inbuf_ib_direct.sp $t::inbuf_blocks]
    foreach figure {ib_na twin_na} {
        set a [dict get $values $figure]
        set b [dict get $direct $figure]
        t::expect {abs($a / $b - 1) < 0.01} "$figure: bench $a, on its own $b"
    }
    set a [dict get $values ib_diff_pct]
    set b [dict get $direct ib_diff_pct]
    t::expect {abs($a - $b) < 0.02} "ib_diff_pct: bench $a, on its own $b"
}
