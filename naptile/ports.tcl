# ports of each primitive kind, in subcircuit order: name, direction, use;
# the port named rail takes the name and use of its device's supply

namespace eval naptile {
    variable ports {
        mirror {{IN input signal} {OUT output signal} {rail inout rail}}
        device {{D inout signal} {G input signal} {S inout signal} {B inout signal}}
        quad {
            {DA output signal} {DB output signal} {GA input signal} {GB input signal}
            {S inout signal} {B inout signal}
        }
        mim {{TOP inout signal} {BOT inout signal}}
        res {{R0 inout signal} {R1 inout signal} {SUB inout ground}}
    }
}

proc naptile::port_list {row} {
    variable ports
    set kind [dict get $row kind]
    if {$kind eq "strings"} {
        # one output for two groups, numbered outputs for more; a row with a
        # gate of its own numbers every group and takes G after them
        set groups [llength [dict get $row fingers]]
        set list {}
        if {[strings::gated $row]} {
            for {set k 1} {$k <= $groups} {incr k} {
                lappend list [list OUT$k output signal]
            }
            lappend list {G input signal}
        } else {
            set outputs [expr {$groups - 1}]
            set list {{IN input signal}}
            for {set k 1} {$k <= $outputs} {incr k} {
                lappend list [list [expr {$outputs == 1 ? "OUT" : "OUT$k"}] output signal]
            }
        }
        return [list {*}$list [list [kit::fact [dict get $row device] rail] inout [kit::fact [dict get $row device] rail_use]]]
    }
    if {![dict exists $ports $kind]} {
        error "no ports for kind $kind"
    }
    set list {}
    foreach port [dict get $ports $kind] {
        lassign $port name direction use
        if {$name eq "rail"} {
            set name [kit::fact [dict get $row device] rail]
            set use [kit::fact [dict get $row device] rail_use]
        }
        lappend list [list $name $direction $use]
    }
    return $list
}

proc naptile::port_names {row} {
    set names {}
    foreach port [port_list $row] {
        lappend names [lindex $port 0]
    }
    return $names
}

# index from 1, direction and use of one port
proc naptile::port_of {row name} {
    set index 0
    foreach port [port_list $row] {
        incr index
        if {[lindex $port 0] eq $name} {
            return [list $index {*}[lrange $port 1 2]]
        }
    }
    error "[dict get $row kind] has no port $name"
}
