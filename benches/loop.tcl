# tclsh benches/loop.tcl, run by signoff for each corner and point of the loop rows with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set: the loop gains of the integrator
# and of the input buffer (benches/loop.sp), in two ngspice runs.
#
# Why two: every ac analysis solves its operating point again, from the kit's initial
# guess, so a point of three electrode currents solves it fifteen times. From that guess
# Newton's method does not reach the operating point of the two amplifiers, whose nodes are
# fed by currents of tens of nA: it did not converge in 5000 iterations, nor with nodesets
# on the top-level nets, nor with a short or 1e-3 H in place of the 1e17 H servo, nor with
# the steering stand-ins at 1e9 ohm, nor with the input buffer replaced by resistors.
# ngspice then stepped gmin, failed, and stepped the sources, which took most of the
# bench's time. Where stepping fails too, ngspice ends a transient of 10 us and takes its
# last point, which is no operating point (IN 82 to 237 mV off VWE were seen). The
# report "Loop bench without gmin stepping" holds the trials.
#
# So the first run solves the point at no electrode current by stepping the sources alone
# and writes its node voltages (wrnodev); the second starts every operating point from them
# as nodesets, from which Newton's method converges in a few iterations, and measures. A
# log that shows the transient fallback fails the bench, as does a point whose VINT or IN
# is off its level (the deck quits). The second run's relative tolerance is 1e-4: from the
# nodesets, Newton stops as soon as a step is within the tolerance, and at the default of
# 1e-3 the input loop's margin moved by up to 0.4 degrees. Both runs use the KLU solver,
# which halved the second run against Sparse with the same margins to 1e-8 degrees; KLU
# cannot add a matrix element for a nodeset, so the nodes that only sources and the servo
# inductor touch take none: servo, between the level source and the inductor, and target,
# the level's reference.

source [file join [file dirname [file normalize [info script]]] op.tcl]

namespace eval loop {
    variable first_options ".options noopiter gminsteps=0 klu"
    variable second_options ".options gminsteps=0 reltol=1e-4 klu"
    variable no_nodeset {servo target}
    variable outputs {loop_0 loop_1 loop_2 loop_in_0 loop_in_1 loop_in_2}
}

# the .ic lines that wrnodev wrote, as .nodeset lines but for the nodes in no_nodeset;
# anything else but its comments is refused
proc loop::nodesets {path} {
    variable no_nodeset
    set lines {}
    set number 0
    foreach line [split [op::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value] ||
                ![string is double -strict $value]} {
            error "loop: $path:$number is no node voltage: $line"
        }
        if {$node in $no_nodeset} {
            continue
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {![llength $lines]} {
        error "loop: $path holds no node voltage"
    }
    return $lines
}

# the log of a run must not show ngspice's transient fallback, nor a nodeset that KLU
# could not place
proc loop::solved {who log} {
    if {[string first "Transient op started" $log] >= 0} {
        error "$who: an operating point was not solved; ngspice took the end of a transient instead"
    }
    if {[string first "cannot create a new element" $log] >= 0} {
        error "$who: a nodeset lies on a node without a matrix element of its own"
    }
}

proc loop::main {} {
    variable first_options
    variable second_options
    variable outputs
    op::environment loop
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set ic [file join $dir loop_start.ic]
    set start [file join $dir loop_start.nodeset]
    foreach name [list {*}$outputs $ic $start] {
        file delete -force [file join $dir $name]
    }

    set deck [op::deck loop [list @START@ $first_options @PASS@ "set first" @NODES@ $ic]]
    op::simulate loop_first $deck {}
    solved loop_first [op::slurp [file join $dir loop_first_run.log]]
    if {![file exists $ic]} {
        error "loop_first: ngspice wrote no node voltages"
    }
    set channel [open $start w]
    puts $channel [join [nodesets $ic] \n]
    close $channel

    set deck [op::deck loop [list @START@ ".include $start\n$second_options" @PASS@ "" @NODES@ $ic]]
    op::simulate loop $deck {}
    set log [op::slurp [file join $dir loop_run.log]]
    solved loop $log
    foreach name {in_off_mv vint_off_mv} {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
        if {[llength $values] != 6} {
            error "loop: ngspice printed [expr {[llength $values] / 2}] values of $name, not 3"
        }
        foreach {line value} $values {
            if {![string is double -strict $value]} {
                error "loop: $name = $value is not a number"
            }
            puts "$name = $value"
        }
    }
    # operating points of the second run that needed stepping after all
    puts "stepped_ops = [regexp -all {Starting [^\n]*stepping} $log]"
    set root [file dirname [file dirname [file normalize [info script]]]]
    set command [list tclsh [file join $root checks margin.tcl] {*}[lrange $outputs 0 2] -as pm_in {*}[lrange $outputs 3 5]]
    if {[catch {exec {*}$command 2>@1} margins]} {
        error "loop: the margins failed: $margins"
    }
    puts $margins
}

# run as a bench; the tests source the procedures alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch loop::main message]} {
        puts stderr $message
        exit 1
    }
}
