# ports and xschem symbols

t::check "ports: the .subckt line, the layout's ports and the symbol's pins agree" {
    foreach path [lsort [glob build/spice/*.spice]] {
        set cell [file rootname [file tail $path]]
        set channel [open $path r]
        regexp -line {^\.subckt (\S+) (.*)$} [read $channel] -> name nodes
        close $channel

        set channel [open build/mag/$cell.mag r]
        set numbered {}
        foreach {-> label index} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport (\d+) } [read $channel]] {
            dict set numbered $index $label
        }
        close $channel
        set ports [lmap index [lsort -integer [dict keys $numbered]] {dict get $numbered $index}]

        set channel [open build/xschem/$cell.sym r]
        set pins [lmap {-> pin} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=} [read $channel]] {set pin}]
        close $channel

        t::expect {$ports eq $nodes && $pins eq $nodes} "$cell: subckt $nodes, layout $ports, symbol $pins"
    }
}

t::check "ports: directions and uses come from the port list" {
    set row [dict get $t::plan mirror_p1to4]
    t::expect {[naptile::port_list $row] eq {{IN input signal} {OUT output signal} {VDD inout power}}} \
        [naptile::port_list $row]
    t::expect {[naptile::port_of $row VDD] eq {3 inout power}} [naptile::port_of $row VDD]
    t::refuses {naptile::port_of $row VSS} "*mirror has no port VSS*"
}

t::check "symbol: xschem netlists a placed mirror pin for pin with its .subckt" {
    global env
    set folder [t::tempdir]
    set library [file normalize build/xschem]
    exec env HOME=$folder xschem -n -s -q -x -o $folder --tcl "append XSCHEM_LIBRARY_PATH :$library" \
        tests/cases/mirror_symbol.sch 2>@1
    set channel [open [file join $folder mirror_symbol.spice] r]
    set netlist [read $channel]
    close $channel
    if {![regexp -line {^x1 (.*) mirror_n1to4$} $netlist -> nets]} {
        error "no call of mirror_n1to4 in: $netlist"
    }
    t::expect {![string match "*.subckt mirror_n1to4*" $netlist]} "xschem wrote a body for the primitive"

    set channel [open build/spice/mirror_n1to4.spice r]
    regexp -line {^\.subckt mirror_n1to4 (.*)$} [read $channel] -> nodes
    close $channel
    # the schematic ties IN to bias_in, OUT to copy_out and the rail to ground
    set wired {IN bias_in OUT copy_out VSS ground}
    t::expect {$nets eq [lmap node $nodes {dict get $wired $node}]} "call $nets, subckt $nodes"
}
