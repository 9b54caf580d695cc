# tclsh tests/run.tcl: the project's own tests; closes on "tests: N passed, N failed"

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile

namespace eval t {
    variable passed 0
    variable failed 0
    variable missed {}
    # cases that fail today and stay in as listed misses
    variable listed {}
}

proc t::check {name script} {
    variable passed
    variable failed
    variable missed
    variable listed
    set code [catch {uplevel #0 $script} result]
    if {$code == 0} {
        incr passed
        puts "ok   $name"
    } elseif {$name in $listed} {
        lappend missed $name
        puts "miss $name: $result"
    } else {
        incr failed
        puts "FAIL $name: $result"
    }
}

proc t::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# script must fail with a message matching pattern
proc t::refuses {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted, expected an error matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "wrong message: $message"
    }
}

proc t::tempdir {} {
    set path [file join [pwd] build tests tmp[pid][clock clicks]]
    file mkdir $path
    return $path
}

# runs a bench deck with the kit's tt models and the built schematics, returns name = value pairs
proc t::bench {deck} {
    global env
    set folder [t::tempdir]
    set lines [list "* [file tail $deck] on schematic netlists" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".param vdd=1.8"]
    foreach netlist [lsort [glob build/spice/*.spice]] {
        lappend lines ".include [file normalize $netlist]"
    }
    set channel [open $deck r]
    gets $channel
    lappend lines [read $channel]
    close $channel
    set path [file join $folder bench.sp]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

cd $root
foreach file [lsort [glob [file join $root tests test_*.tcl]]] {
    source $file
}

if {[llength $t::missed]} {
    puts "listed misses: [llength $t::missed] ([join $t::missed {, }])"
}
puts "tests: $t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
