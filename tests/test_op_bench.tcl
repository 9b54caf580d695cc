# the op bench's script: the devices that must saturate, found by their nets

source benches/op.tcl

proc t::op_devices {case} {
    set channel [open tests/cases/$case.spice r]
    set text [read $channel]
    close $channel
    return [op::devices [op::subcircuits $text] opamp]
}

t::check "op bench: devices of a hand netlist, flattened with their nets" {
    set devices [t::op_devices op_devices]
    t::expect {[llength $devices] == 10} "[llength $devices] devices: $devices"
    set high [lsearch -inline -index 0 $devices xload_b.xhigh]
    t::expect {[lrange $high 2 end] eq {db da xload_b.mid vss}} "xload_b.xhigh: $high"
    set low [lsearch -inline -index 0 $devices xload_b.xlow]
    t::expect {[lrange $low 2 end] eq {xload_b.mid da vss vss}} "xload_b.xlow: $low"
}

t::check "op bench: drain-side devices chosen, diodes, dummies and lower stack gates left out" {
    set chosen [lsort [lmap device [op::saturating [t::op_devices op_devices]] {lindex $device 0}]]
    # Xb has its drain written last, Xload_a.xhigh is a diode on DA
    t::expect {$chosen eq {xa xb xload_b.xhigh xstage xtail}} "chosen: $chosen"
}

t::check "op bench: first and second stage currents from the pair and the stage" {
    lassign [op::probes [t::op_devices op_devices]] lines first second count
    t::expect {$count == 5} "$count devices"
    t::expect {[regexp -all {@m\.xdut\.x[ab]\.msky130_fd_pr__pfet_01v8_lvt\[id\]} $first] == 2} "first stage: $first"
    t::expect {$second eq {abs(@m.xdut.xstage.msky130_fd_pr__nfet_01v8[id])}} "second stage: $second"
    t::expect {[regexp -all {let m = } $lines] == 5} "margin lines: $lines"
}

t::check "op bench: a kit device with three nodes is refused" {
    t::expect {[catch {t::op_devices op_devices_garbled} message]} "no error"
    t::expect {[string match "*xstage of sky130_fd_pr__nfet_01v8 has 3 nodes, not 4*" $message]} "message: $message"
}

t::check "op bench: a netlist with no signal device is refused" {
    t::expect {[catch {op::probes {}} message]} "no error"
    t::expect {[string match "*no device of the netlist*" $message]} "message: $message"
}

t::check "op bench: run outside signoff, it fails and says why" {
    set failed [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh benches/op.tcl 2>@1} output]
    t::expect {$failed} "exited 0: $output"
    t::expect {[string match "*SIGNOFF_HEADER is not set*" $output]} "output: $output"
}
