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

cd $root
source [file join $root tests common.tcl]
foreach file [lsort [glob [file join $root tests test_*.tcl]]] {
    source $file
}

if {[llength $t::missed]} {
    puts "listed misses: [llength $t::missed] ([join $t::missed {, }])"
}
puts "tests: $t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
