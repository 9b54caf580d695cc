namespace eval settling {
    variable usage "usage: tclsh checks/settling.tcl FILE START END ?FILE START END ...?"
}

# relative names are read from SIGNOFF_DIR when it is set
proc settling::path {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return $name
}

# expr reads a leading zero as octal, so the checked token goes through scan
proc settling::number {token where} {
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

# rows of time in s and error current in LSB/s
proc settling::load {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set line 0
    foreach text $lines {
        incr line
        set where "$path:$line"
        set fields [regexp -all -inline {\S+} $text]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$where: expected 2 numbers (time, error current), found [llength $fields] fields"
        }
        lassign [lmap field $fields {number $field $where}] time current
        if {[llength $rows] && $time <= $last} {
            error "$where: time $time does not rise above $last of the row before"
        }
        set last $time
        lappend rows [list $time $current]
    }
    if {[llength $rows] < 2} {
        error "$path: needs at least 2 rows of data, found [llength $rows]"
    }
    return $rows
}

# a sample time gives its own sample, so that a window on the samples adds plain trapezoids
proc settling::between {t1 e1 t2 e2 time} {
    if {$time == $t1} {
        return $e1
    }
    if {$time == $t2} {
        return $e2
    }
    return [expr {$e1 + ($e2 - $e1) * (($time - $t1) / ($t2 - $t1))}]
}

# trapezoid integral from start to end, with both edges interpolated between samples
proc settling::integral {path start end} {
    set rows [load $path]
    set first [lindex $rows 0 0]
    set final [lindex $rows end 0]
    if {$start < $first || $end > $final} {
        error "$path: window $start to $end s lies outside the data, $first to $final s"
    }
    set sum 0.0
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        lassign $before t1 e1
        lassign $after t2 e2
        set low [expr {max($t1, $start)}]
        set high [expr {min($t2, $end)}]
        if {$low >= $high} {
            continue
        }
        set ea [between $t1 $e1 $t2 $e2 $low]
        set eb [between $t1 $e1 $t2 $e2 $high]
        set sum [expr {$sum + ($ea + $eb) / 2 * ($high - $low)}]
    }
    if {!(abs($sum) <= 1.7976931348623157e308)} {
        error "$path: integral from $start to $end s is not finite"
    }
    return $sum
}

# every argument is checked before any file is read
proc settling::frames {arguments} {
    variable usage
    set count [llength $arguments]
    if {!$count || $count % 3} {
        error "$usage (found $count arguments)"
    }
    set windows {}
    set index 0
    foreach {name start end} $arguments {
        set start [number $start "argument [expr {$index + 2}] (START)"]
        set end [number $end "argument [expr {$index + 3}] (END)"]
        if {$start >= $end} {
            error "arguments [expr {$index + 2}] and [expr {$index + 3}]: START $start is not below END $end"
        }
        lappend windows [list [path $name] $start $end]
        incr index 3
    }
    set values {}
    foreach window $windows {
        lappend values [integral {*}$window]
    }
    return $values
}

# figures are printed in full, so that no rounding carries a frame across its limit
proc settling::main {arguments} {
    if {[catch {frames $arguments} values]} {
        puts stderr $values
        exit 1
    }
    set largest 0.0
    set frame 0
    foreach value $values {
        incr frame
        puts "frame_${frame}_lsb = $value"
        set largest [expr {max($largest, abs($value))}]
    }
    puts "settling_lsb = $largest"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    settling::main $argv
}
