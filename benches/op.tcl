# tclsh benches/op.tcl, run by signoff for each corner with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set: the op bench of the integrator
# amplifier on whichever netlist signoff gives, the schematic's subcircuits
# or the flat extracted cell. The devices are found by their nets, because
# the extraction renumbers them: every MOS with a diffusion end on a signal
# net of the amplifier (not a supply, not a net inside a primitive) that is
# not diode-connected must saturate, and its margin is |Vds| less the larger
# of |Vdsat| and 4 UT. The circuit and the control lines are benches/op.sp,
# with the probes written in at its @PROBES@ line.

namespace eval op {
    # nets of blocks/opamp/opamp.spice at its own level
    variable signals {INN INP OUT IBIAS TAIL DA DB CZ}
}

# subcircuits of a SPICE text: name -> {ports {...} lines {{word ...} ...}}
proc op::subcircuits {text} {
    regsub -all {\n\+} $text " " text
    set subcircuits {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports [string tolower $word]
            }
            dict set subcircuits $current [dict create ports $ports lines {}]
        } elseif {$key eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $key 0] eq "x"} {
            dict with subcircuits $current {
                lappend lines $words
            }
        }
    }
    return $subcircuits
}

# kit MOS devices under the subcircuit top: {path model d g s b}, nets named
# from the top's level (a net inside an instance x1 is x1.net)
proc op::devices {subcircuits top {prefix ""} {map {}}} {
    set found {}
    foreach words [dict get $subcircuits $top lines] {
        set instance [string tolower [lindex $words 0]]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes [string tolower $word]
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set nets {}
        foreach node $nodes {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            if {[llength $nets] != 4} {
                error "op: $prefix$instance of $model has [llength $nets] nodes, not 4"
            }
            lappend found [list $prefix$instance $model {*}$nets]
        } elseif {[dict exists $subcircuits $model]} {
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "op: $prefix$instance has [llength $nets] nodes for the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend found {*}[devices $subcircuits $model "$prefix$instance." $inner]
        }
    }
    return $found
}

# the devices that must saturate, each {path model}: those with a diffusion
# end on one of the signal nets (the amplifier's own by default) that is not
# also their gate
proc op::saturating {devices {nets ""}} {
    variable signals
    set signal [string tolower [expr {[llength $nets] ? $nets : $signals}]]
    set chosen {}
    foreach device $devices {
        lassign $device path model d g s b
        if {[llength [lsort -unique [list $d $g $s]]] == 1} {
            continue
        }
        foreach end [list $d $s] {
            if {$end in $signal && $end ne $g} {
                lappend chosen [list $path $model]
                break
            }
        }
    }
    return $chosen
}

proc op::probe {path model key} {
    return "@m.xdut.$path.m$model\[$key\]"
}

# control lines: one margin a device, the least kept; currents of the first
# stage (the devices between TAIL and DA or DB) and of the second (drain on
# OUT, gate on DB)
# control lines that leave in least the smallest margin of the chosen devices
proc op::margins {chosen} {
    if {![llength $chosen]} {
        error "op: no device of the netlist has a diffusion end on a signal net"
    }
    set lines {}
    lappend lines "  let least = 1"
    foreach device $chosen {
        lassign $device path model
        set vds [probe $path $model vds]
        set vdsat [probe $path $model vdsat]
        lappend lines "  let m = abs($vds) - max(abs($vdsat), floor)"
        lappend lines "  if m < least"
        lappend lines "    let least = m"
        lappend lines "  end"
    }
    return $lines
}

proc op::probes {devices} {
    set chosen [saturating $devices]
    set lines [margins $chosen]
    set first {}
    set second {}
    foreach device $devices {
        lassign $device path model d g s b
        set ends [list $d $s]
        if {"tail" in $ends && ("da" in $ends || "db" in $ends)} {
            lappend first "abs([probe $path $model id])"
        }
        if {"out" in $ends && $g eq "db"} {
            lappend second "abs([probe $path $model id])"
        }
    }
    if {![llength $first] || ![llength $second]} {
        error "op: [llength $first] first-stage and [llength $second] second-stage devices found"
    }
    return [list [join $lines \n] [join $first " + "] [join $second " + "] [llength $chosen]]
}

proc op::slurp {path} {
    if {![file readable $path]} {
        error "op: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the bench's environment from signoff, or an error naming the bench
proc op::environment {who} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$who: $name is not set; signoff runs this bench"
        }
    }
}

# the bench's template benches/WHO.sp with its marked lines filled in from map
# and its @HEADER@ and @NETLIST@ lines naming signoff's files
proc op::deck {who map} {
    set deck [slurp [file join [file dirname [file normalize [info script]]] $who.sp]]
    lappend map @HEADER@ [file normalize $::env(SIGNOFF_HEADER)] @NETLIST@ [file normalize $::env(SIGNOFF_NETLIST)]
    foreach {marker value} $map {
        if {[string first $marker $deck] < 0} {
            error "$who: benches/$who.sp has no $marker"
        }
    }
    return [string map $map $deck]
}

# the deck run by ngspice in SIGNOFF_DIR as WHO_run.sp, its log kept as
# WHO_run.log; returns the value of each figure, which the log must print
proc op::simulate {who deck figures} {
    set here [pwd]
    cd $::env(SIGNOFF_DIR)
    try {
        set channel [open ${who}_run.sp w]
        puts -nonewline $channel $deck
        close $channel
        if {[catch {exec ngspice -b ${who}_run.sp 2>@1} log]} {
            error "$who: ngspice failed: [string range $log end-600 end]"
        }
        set channel [open ${who}_run.log w]
        puts $channel $log
        close $channel
    } finally {
        cd $here
    }
    if {[regexp -nocase {error} $log]} {
        error "$who: ngspice reported an error: [lindex [regexp -all -inline -line {^.*[Ee]rror.*$} $log] 0]"
    }
    set values {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "$who: ngspice printed no value of $name"
        }
        lappend values $name $value
    }
    return $values
}

proc op::main {} {
    environment op
    set subcircuits [subcircuits [slurp $::env(SIGNOFF_NETLIST)]]
    if {![dict exists $subcircuits opamp]} {
        error "op: $::env(SIGNOFF_NETLIST) has no subcircuit opamp"
    }
    lassign [probes [devices $subcircuits opamp]] lines first second count
    set deck [deck op [list @PROBES@ $lines @FIRST@ $first @SECOND@ $second]]
    foreach {name value} [simulate op $deck {sat_margin_mv tail_vsd_mv first_stage_ua second_stage_ua idd_ua}] {
        puts "$name = $value"
    }
    puts "saturating_devices = $count"
}

# run as a bench; the tests source the procedures alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch op::main message]} {
        puts stderr $message
        exit 1
    }
}
