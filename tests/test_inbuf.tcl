# input buffer on schematic: its INL share against a hand calculation

set t::inbuf_blocks {blocks/inbuf/strings.spice blocks/inbuf/inbuf.spice}

# the printed share, IB, and the common-gate device's VGS at IB - 50 nA, IB and IB + 50 nA
# with the amplifier's gain, from one run of each deck
proc t::inbuf_hand {} {
    variable inbuf_hand
    if {[info exists inbuf_hand]} {
        return $inbuf_hand
    }
    set values [t::bench benches/inbuf_dc.sp $t::inbuf_blocks]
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
