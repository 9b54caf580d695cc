namespace eval margin {
    variable usage "usage: tclsh checks/margin.tcl FILE... ?-as NAME FILE...?..."
}

# relative names are read from SIGNOFF_DIR when it is set
proc margin::path {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return $name
}

# expr reads a leading zero as octal, so the checked token goes through scan
proc margin::number {token where} {
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
        set value [scan $token %g]
        if {abs($value) <= 1.7976931348623157e308} {
            return $value
        }
    } elseif {![regexp -nocase {^[-+]?(nan|inf)} $token]} {
        error "$where: '$token' is not a number"
    }
    error "$where: value '$token' is not finite"
}

# rows of frequency, magnitude and phase in degrees, unwrapped from the first point, whose
# phase is taken in -180 to below +180
proc margin::load {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set line 0
    set header 0
    foreach text $lines {
        incr line
        set where "$path:$line"
        set fields [regexp -all -inline {\S+} $text]
        if {![llength $fields]} {
            continue
        }
        if {![llength $rows] && !$header && [lindex $fields 0] eq "frequency"} {
            set header 1
            continue
        }
        if {[llength $fields] != 3} {
            error "$where: expected 3 numbers (frequency, real, imaginary), found [llength $fields] fields"
        }
        lassign [lmap field $fields {number $field $where}] frequency real imaginary
        if {$frequency <= 0} {
            error "$where: frequency $frequency is not positive"
        }
        if {[llength $rows] && $frequency <= $last} {
            error "$where: frequency $frequency does not rise above $last of the row before"
        }
        set principal [expr {atan2($imaginary, $real) * 45 / atan(1)}]
        # a negative real part gives +180 or -180 by the sign of a zero imaginary part; it is
        # read as a lag, so that a loop of two integrators starts at -180 and a loop of the
        # wrong sign reads a negative margin
        if {$principal >= 180} {
            set principal -180.0
        }
        if {![llength $rows]} {
            set phase $principal
        } else {
            set step [expr {$principal - $previous}]
            while {$step > 180} {
                set step [expr {$step - 360}]
            }
            while {$step <= -180} {
                set step [expr {$step + 360}]
            }
            set phase [expr {$phase + $step}]
        }
        set previous $principal
        set last $frequency
        lappend rows [list $frequency [expr {hypot($real, $imaginary)}] $phase]
    }
    if {[llength $rows] < 2} {
        error "$path: needs at least 2 rows of data, found [llength $rows]"
    }
    return $rows
}

# frequency and margin of each downward unity crossing; rising crossings are never read
proc margin::crossings {rows} {
    set found {}
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        lassign $before f1 m1 p1
        lassign $after f2 m2 p2
        if {$m1 < 1 || $m2 >= 1} {
            continue
        }
        # a zero magnitude lies at minus infinity in dB, so the crossing is at f1
        set fraction 0.0
        if {$m2 > 0} {
            set fraction [expr {log10($m1) / (log10($m1) - log10($m2))}]
        }
        set position [expr {log10($f1) + $fraction * (log10($f2) - log10($f1))}]
        set phase [expr {$p1 + $fraction * ($p2 - $p1)}]
        lappend found [list [expr {10 ** $position}] [expr {180 + $phase}]]
    }
    return $found
}

# a file without a downward crossing counts as -180 at 0 Hz
proc margin::smallest {names} {
    variable usage
    if {![llength $names]} {
        error $usage
    }
    set least {}
    set count 0
    foreach name $names {
        set found [crossings [load [path $name]]]
        # a margin above 180 means a phase that leads at the crossing: a probe of the wrong
        # sign, or a turn of more than 180 degrees between two points that the unwrapping
        # took the short way round; neither can be read, so the file is refused
        foreach crossing $found {
            lassign $crossing hz deg
            if {$deg > 180} {
                error "[path $name]: margin [format %.1f $deg] degrees at [format %.4g $hz] Hz is above 180: the loop's sign or the phase between two points is in doubt"
            }
        }
        incr count [llength $found]
        if {![llength $found]} {
            set found {{0 -180}}
        }
        foreach crossing $found {
            if {![llength $least] || [lindex $crossing 1] < [lindex $least 1]} {
                set least $crossing
            }
        }
    }
    lassign $least hz deg
    return [list $deg $hz $count]
}

# the files before any -as are printed as pm_deg, pm_hz and crossings, and each group after
# -as NAME as NAME_deg, NAME_hz and NAME_crossings
proc margin::groups {words} {
    variable usage
    set groups {}
    set name ""
    set files {}
    set index 0
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        if {$word eq "-as"} {
            if {$index > 0 || [llength $files]} {
                lappend groups $name $files
            }
            set name [lindex $words [incr index]]
            if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                error "-as takes a lower-case name, not '$name'; $usage"
            }
            if {$name in [dict keys $groups] || $name eq "pm"} {
                error "the name '$name' is given twice"
            }
            set files {}
        } else {
            lappend files $word
        }
        incr index
    }
    lappend groups $name $files
    dict for {group members} $groups {
        if {![llength $members]} {
            error $usage
        }
    }
    return $groups
}

# figures are printed in full, so that no rounding carries a margin across its limit
proc margin::main {words} {
    if {[catch {
        set lines {}
        dict for {name files} [groups $words] {
            lassign [smallest $files] deg hz count
            if {$name eq ""} {
                lappend lines "pm_deg = $deg" "pm_hz = $hz" "crossings = $count"
            } else {
                lappend lines "${name}_deg = $deg" "${name}_hz = $hz" "${name}_crossings = $count"
            }
        }
    } result]} {
        puts stderr $result
        exit 1
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    margin::main $argv
}
