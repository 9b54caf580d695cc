# PDK_ROOT=... tclsh scripts/model_limits.tcl ?fine? ?coarse?
# prints, for each MOS device of the kit, the L that its models cover at
# every process corner, in runs of W that share it, each end with the check
# and corner that refuse the length 5 nm past it. W is stepped by 5 nm
# up to fine um (10) and by 1 um from there up to coarse um (the widest W
# that the bins hold).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root naptile]
package require naptile

lassign [list {*}$argv 10 ""] fine coarse
if {![string is double -strict $fine] || ($coarse ne "" && ![string is double -strict $coarse])} {
    puts stderr "usage: tclsh scripts/model_limits.tcl ?fine? ?coarse?"
    exit 2
}

# the corner and check that end a span, from the length 5 nm outside it
proc ending {device w l} {
    set reason [naptile::models::fault $device [naptile::sizes::um $w] [naptile::sizes::um $l]]
    if {[regexp {^at (\w+), no bin} $reason -> corner]} {
        return "no bin at $corner"
    }
    if {[regexp {^at (\w+), bin \S+ gives (\w+)} $reason -> corner key]} {
        return "$key at $corner"
    }
    return $reason
}

proc described {device w spans} {
    if {![llength $spans]} {
        return "none"
    }
    set least [expr {round([lindex [naptile::kit::fact $device smallest] 1] * 1000)}]
    set parts {}
    foreach span $spans {
        lassign $span from to
        set part [naptile::sizes::um $from]
        if {$from > $least} {
            append part " ([ending $device $w [expr {$from - 5}]])"
        }
        append part " to [naptile::sizes::um $to] ([ending $device $w [expr {$to + 5}]])"
        lappend parts $part
    }
    return [join $parts ", "]
}

puts "# L covered at every corner ($naptile::kit::corners) of [naptile::models::library]"
puts "# device, W from, W to (um), L covered (um) with what ends it"
dict for {device facts} $naptile::kit::devices {
    if {![dict exists $facts fet]} {
        continue
    }
    set widest [naptile::models::reach $device w]
    set top [expr {$coarse eq "" ? $widest : min($widest, round($coarse * 1000))}]
    set fine_nm [expr {min($top, round($fine * 1000))}]
    set widths {}
    for {set w [expr {round([lindex [dict get $facts smallest] 0] * 1000)}]} {$w <= $fine_nm} {incr w 5} {
        lappend widths $w
    }
    for {set w [expr {$fine_nm + 1000}]} {$w < $top} {incr w 1000} {
        lappend widths $w
    }
    if {[lindex $widths end] != $top} {
        lappend widths $top
    }

    set first ""
    foreach w $widths {
        set spans [described $device $w [naptile::models::lengths $device $w]]
        if {$first eq ""} {
            lassign [list $w $w $spans] first last current
        } elseif {$spans eq $current} {
            set last $w
        } else {
            puts "$device [naptile::sizes::um $first] [naptile::sizes::um $last] $current"
            lassign [list $w $w $spans] first last current
        }
    }
    puts "$device [naptile::sizes::um $first] [naptile::sizes::um $last] $current"
    puts "$device widest W [naptile::sizes::um $widest]"
}
