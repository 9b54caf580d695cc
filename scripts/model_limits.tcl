# PDK_ROOT=... tclsh scripts/model_limits.tcl ?fine? ?coarse?
# prints, for each MOS device of the kit, the L that its models cover at
# every process corner, in runs of W that share it. W is stepped by 5 nm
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

proc described {spans} {
    if {![llength $spans]} {
        return "none"
    }
    set parts {}
    foreach span $spans {
        lappend parts "[naptile::sizes::um [lindex $span 0]] to [naptile::sizes::um [lindex $span 1]]"
    }
    return [join $parts ", "]
}

puts "# L covered at every corner ($naptile::kit::corners) of [naptile::models::library]"
puts "# device, W from, W to (um), L covered (um)"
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
        set spans [naptile::models::lengths $device $w]
        if {$first eq ""} {
            lassign [list $w $w $spans] first last current
        } elseif {$spans eq $current} {
            set last $w
        } else {
            puts "$device [naptile::sizes::um $first] [naptile::sizes::um $last] [described $current]"
            lassign [list $w $w $spans] first last current
        }
    }
    puts "$device [naptile::sizes::um $first] [naptile::sizes::um $last] [described $current]"
    puts "$device widest W [naptile::sizes::um $widest]"
}
