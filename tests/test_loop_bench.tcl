# the loop bench's script: two ngspice runs, the second starting from the operating point
# of the first as nodesets; a point that is not solved fails the bench

source benches/loop.tcl

t::check "loop bench: wrnodev's node voltages become nodesets, but for servo and target" {
    set lines [loop::nodesets tests/cases/loop_start.ic]
    set expected [list {.nodeset v(vdd)=1.8} {.nodeset v(xdut.tail)=1.30111} \
        {.nodeset v(xbuf.net_135_94_22_34)=-2.5e-05}]
    t::expect {$lines eq $expected} "nodesets: $lines"
}

t::check "loop bench: a line of the node voltages that is not one is refused" {
    t::refuses {loop::nodesets tests/cases/loop_start_garbled.ic} "*loop_start_garbled.ic:3 is no node voltage*0.8V*"
}

t::check "loop bench: node voltages with none in them, or none at all, are refused" {
    t::refuses {loop::nodesets tests/cases/loop_start_comments.ic} "*holds no node voltage*"
    t::refuses {loop::nodesets tests/cases/loop_start_missing.ic} "*cannot read*loop_start_missing.ic*"
}

t::check "loop bench: a log that shows the transient fallback or a nodeset KLU could not place fails" {
    loop::solved loop "Note: Starting source stepping\nNote: Source stepping completed\n"
    t::refuses {loop::solved loop "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"} \
        "*operating point was not solved*"
    t::refuses {loop::solved loop "Warning: The needed element doesn't exist in the matrix, but KLU mode cannot create a new element."} \
        "*nodeset lies on a node without a matrix element*"
}

t::check "loop bench: run outside signoff, it fails and says why" {
    set failed [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh benches/loop.tcl 2>@1} output]
    t::expect {$failed} "exited 0: $output"
    t::expect {[string match "*SIGNOFF_HEADER is not set*" $output]} "output: $output"
}

# a deliberately unsolvable circuit: source stepping fails, and so does ngspice's transient
# fallback, with an error of its own (singular matrix, time step too small); the bench must
# fail and print no margin. A fallback that ends without an error is the log case above.
t::check "loop bench: a circuit without an operating point fails the bench, with no margin printed" {
    lassign [t::command_bench benches/loop.tcl {} {} tests/cases/loop_unsolvable.spice] status output
    t::expect {$status != 0} "exited 0: $output"
    t::expect {[string match "loop_first: *" $output]} "output: [string range $output end-600 end]"
    t::expect {![string match "*pm_deg*" $output]} "a margin was printed: $output"
    t::expect {![file exists [file join $t::folder loop_0]]} "the loop was measured"
}

t::check "loop bench: a point whose VINT is off its level fails the bench, with no margin printed" {
    lassign [t::command_bench benches/loop.tcl {} {} tests/cases/loop_off_level.spice] status output
    t::expect {$status != 0} "exited 0: $output"
    t::expect {[string match "*vint is off its level by more than 10 mV*" $output]} "output: [string range $output end-600 end]"
    t::expect {![string match "*pm_deg*" $output]} "a margin was printed: $output"
}
