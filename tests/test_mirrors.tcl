# mirror bench on the schematic netlists at tt, against hand values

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

t::check "mirrors: bench ratios against the unit counts" {
    set values [t::bench benches/mirrors.sp]
    # output units over input units of each reference pattern
    foreach {key ratio} {n1to1 1.0 n1to4 4.0 n3to5 1.6666667 p1to1 1.0 p1to4 4.0 p3to5 1.6666667} {
        t::expect {[dict exists $values ${key}_ratio]} "no ${key}_ratio printed"
        set printed [dict get $values ${key}_ratio]
        t::expect {abs($printed / $ratio - 1) < 1e-3} "$key ratio $printed, by hand $ratio"
        set error [expr {abs($printed / $ratio - 1) * 100}]
        t::expect {abs([dict get $values ${key}_err_pct] - $error) < 1e-4} \
            "$key error [dict get $values ${key}_err_pct] %, by hand $error %"
    }
}
