namespace eval inl_share {
    variable usage "usage: tclsh checks/inl_share.tcl FILE"
}

# relative names are read from SIGNOFF_DIR when it is set
proc inl_share::path {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return $name
}

# expr reads a leading zero as octal, so the checked token goes through scan
proc inl_share::number {token where} {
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

# rows of electrode current in A and delivered current in LSB, each with its line
proc inl_share::load {path} {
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
            error "$where: expected 2 numbers (electrode current, delivered current), found [llength $fields] fields"
        }
        lassign [lmap field $fields {number $field $where}] x y
        if {[llength $rows] && $x <= $last} {
            error "$where: electrode current $x does not rise above $last of the row before"
        }
        set last $x
        lappend rows [list $x $y $line]
    }
    if {[llength $rows] < 3} {
        error "$path: needs at least 3 rows of data, found [llength $rows]"
    }
    return $rows
}

# largest distance from the line through the first and the last row; a tie keeps the first
proc inl_share::largest {name} {
    set path [path $name]
    set rows [load $path]
    lassign [lindex $rows 0] x1 y1
    lassign [lindex $rows end] x2 y2 line
    set run [expr {$x2 - $x1}]
    set rise [expr {$y2 - $y1}]
    if {abs($run) > 1.7976931348623157e308 || abs($rise) > 1.7976931348623157e308} {
        error "$path:$line: endpoint span of $run A and $rise LSB is not finite"
    }

    # a flat output would read no INL at all, so it is refused rather than passed
    if {$rise == 0} {
        error "$path:$line: endpoint span is zero, both ends deliver $y1 LSB"
    }

    set worst -1
    foreach row $rows {
        lassign $row x y line
        set deviation [expr {abs($y - ($y1 + $rise * (($x - $x1) / $run)))}]
        if {!($deviation <= 1.7976931348623157e308)} {
            error "$path:$line: deviation from the endpoint line is not finite"
        }
        if {$deviation > $worst} {
            set worst $deviation
            set at $x
        }
    }
    return [list $worst $at]
}

# figures are printed in full, so that no rounding carries a share across its limit
proc inl_share::main {names} {
    variable usage
    if {[llength $names] != 1} {
        puts stderr $usage
        exit 1
    }
    if {[catch {largest [lindex $names 0]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result worst at
    puts "inl_share_lsb = $worst"
    puts "inl_share_at = $at"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    inl_share::main $argv
}
