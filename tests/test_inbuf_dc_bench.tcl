# the inbuf_dc bench's script: the devices of the input buffer that must
# saturate, found by their nets as in the op bench

source benches/inbuf_dc.tcl

# kit devices of the input buffer's schematic, flattened
proc t::inbuf_devices {} {
    set text ""
    foreach netlist [list {*}[lsort [glob build/spice/*.spice]] blocks/inbuf/inbuf.spice] {
        append text [op::slurp $netlist] \n
    }
    return [op::devices [op::subcircuits $text] inbuf]
}

t::check "inbuf_dc bench: the devices that must saturate on the schematic, counted by hand" {
    set chosen [op::saturating [t::inbuf_devices] $inbuf_dc::signals]
    set paths [lmap device $chosen {lindex $device 0}]
    # ten tails, the quad's eight units, twelve sinks, two cascodes, the top
    # mirror's two output units, the common-gate device, the drain-side gate
    # of each of the six IB strings and the last gate of the P0 copy
    t::expect {[llength $chosen] == 42} "[llength $chosen] devices: $paths"
    foreach path {xtail10.xu_1 xsinkl6.xu_1 xsinkr6.xu_1 xcascl.xu_1 xcg.xu_1 xps6.xu_1
            xna.xb1_20 xnb.xb1_20 xpa.xa1_14 xpa.xb1_14 xpb.xa1_14} {
        t::expect {$path in $paths} "$path not chosen"
    }
    # diodes and the lower gates of a string are not
    foreach path {xdiode.xu_1 xnb6.xu_1 xna.xa1_20 xna.xb1_1 xp0b.xu_7 xvc1.xu_1} {
        t::expect {$path ni $paths} "$path chosen"
    }
}

t::check "inbuf_dc bench: run outside signoff, it fails and says why" {
    set failed [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh benches/inbuf_dc.tcl 2>@1} output]
    t::expect {$failed} "exited 0: $output"
    t::expect {[string match "*SIGNOFF_HEADER is not set*" $output]} "output: $output"
}

t::check "inbuf_dc bench: a netlist without the input buffer is refused" {
    set folder [t::tempdir]
    set header [file join $folder header.spice]
    set out [open $header w]
    puts $out "* no models"
    close $out
    set failed [catch {exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=tests/cases/op_devices.spice \
        SIGNOFF_DIR=$folder tclsh benches/inbuf_dc.tcl 2>@1} output]
    t::expect {$failed} "exited 0: $output"
    t::expect {[string match "*has no subcircuit inbuf*" $output]} "output: $output"
}
