# tclsh benches/inbuf_dc.tcl, run by signoff for each corner and sample with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set: the input buffer alone
# with Rct on IN (benches/inbuf_dc.sp), on whichever netlist signoff gives.
# As in the op bench (benches/op.tcl, whose procedures this script uses) the
# devices that must saturate are found by their nets, because the extraction
# renumbers them; the INL share is then read from the sweep that the deck
# writes, by checks/inl_share.tcl.

source [file join [file dirname [file normalize [info script]]] op.tcl]

namespace eval inbuf_dc {
    # nets of blocks/inbuf/inbuf.spice at its own level on which a diffusion
    # end must saturate: the fold, the cascodes, the common-gate device, IB
    # and its twin, and the copy that feeds P0
    variable signals {TAIL FL FR X GATE OUT IN TWIN N0 P0}
    variable figures {sat_margin_mv vos_mv vos_abs_mv ib_na twin_na ib_diff_pct ib_match_pct idd_ua}
}

proc inbuf_dc::main {} {
    variable signals
    variable figures
    op::environment inbuf_dc
    set subcircuits [op::subcircuits [op::slurp $::env(SIGNOFF_NETLIST)]]
    if {![dict exists $subcircuits inbuf]} {
        error "inbuf_dc: $::env(SIGNOFF_NETLIST) has no subcircuit inbuf"
    }
    set chosen [op::saturating [op::devices $subcircuits inbuf] $signals]
    set deck [op::deck inbuf_dc [list @PROBES@ [join [op::margins $chosen] \n]]]
    foreach {name value} [op::simulate inbuf_dc $deck $figures] {
        puts "$name = $value"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {exec tclsh [file join $root checks inl_share.tcl] inbuf_dc 2>@1} share]} {
        error "inbuf_dc: the INL share failed: $share"
    }
    puts $share
    puts "saturating_devices = [llength $chosen]"
}

# run as a bench; the tests source the procedures alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch inbuf_dc::main message]} {
        puts stderr $message
        exit 1
    }
}
