# BUILD=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/inbuf/build.tcl
# layout of the input buffer (blocks/inbuf/inbuf.spice) from the primitives
# built in $BUILD, in rows from the bottom: the N0/N1 string mirror (two
# rows); the bias strings, the input quad, the fold sinks, the cascodes, the
# top mirror, the output pole's gate and the common-gate device; the tail and
# bias devices; the P1/P2 string mirror (two rows); and P0 standing at the
# right. Nets run on metal 3 (across) and metal 4 (up and down) over the
# cells, and a corridor in the device row carries N0 and P0 between the rows.
# The amplifier's output GATE, whose capacitance sets the input loop's margin,
# and the mirror node X run as short metal-2 lines instead. nm throughout.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root naptile]
package require naptile
units internal
snap internal
drc off

namespace eval inbuf {
    namespace import ::naptile::block::put ::naptile::block::path ::naptile::block::net
}

# a point on a pin of a placed instance
proc inbuf::pin {instance name layer {x ""} {y ""}} {
    return [naptile::block::at $instance $name $layer $x $y]
}

# metal-1 strap between two points of one instance's own metal 1 (a source
# to its ring, a gate to its drain), 260 nm wide, horizontal or vertical
proc inbuf::strap {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2) - 130}]
    set xb [expr {max($x1, $x2) + 130}]
    set ya [expr {min($y1, $y2) - 130}]
    set yb [expr {max($y1, $y2) + 130}]
    naptile::block::draw metal1 $xa $ya $xb $yb
}

# a metal-2 jog from a metal-1 pin to x y (one straight step), for pins that
# lie too close to another pin for two via stacks side by side; returns the
# far end as a point for path
proc inbuf::jog {instance name x y} {
    lassign [pin $instance $name metal1] px py
    if {$px != $x && $py != $y} {
        error "jog of $instance $name from $px $py to $x $y is not straight"
    }
    naptile::block::square metal1 $px $py 320
    naptile::block::square via1 $px $py 260
    naptile::block::square metal2 $px $py 400
    naptile::block::draw metal2 [expr {min($px, $x) - 150}] [expr {min($py, $y) - 150}] \
        [expr {max($px, $x) + 150}] [expr {max($py, $y) + 150}]
    naptile::block::square metal2 $x $y 400
    return [list $x $y metal2]
}

# metal-1 pad, via 1 and metal-2 pad at x y
proc inbuf::via1 {x y} {
    naptile::block::square metal1 $x $y 320
    naptile::block::square via1 $x $y 260
    naptile::block::square metal2 $x $y 400
}

# a metal-2 line of the block's own, 200 nm wide, through points in
# horizontal and vertical steps, with a via down to metal 1 at the first point
proc inbuf::line {args} {
    via1 {*}[lindex $args 0]
    for {set i 1} {$i < [llength $args]} {incr i} {
        lassign [lindex $args [expr {$i - 1}]] x1 y1
        lassign [lindex $args $i] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "line step from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
        }
        naptile::block::draw metal2 [expr {min($x1, $x2) - 100}] [expr {min($y1, $y2) - 100}] \
            [expr {max($x1, $x2) + 100}] [expr {max($y1, $y2) + 100}]
    }
}

# the lowest y, not below floor, at which a cell's box puts the centre of its
# pin's metal-1 shape no lower than level, on the 5 nm grid
proc inbuf::raised {cell name level floor} {
    set view [naptile::block::view [file join $naptile::block::folder $cell.lef]]
    lassign [dict get $view box] - by1
    set shape [lsearch -inline -index 0 [dict get $view pins $name] met1]
    lassign $shape - - y1 - y2
    set centre [expr {($y1 + $y2) / 2 - $by1}]
    set y [expr {max($floor, $level - $centre)}]
    return [expr {$y + (5 - $y % 5) % 5}]
}

proc inbuf::draw {} {
    # --- placement: lower left of each cell's box -------------------------
    set y1 0
    set y2 27680
    set y3 55360
    set y4 82540
    set y5 91220
    set y6 118900
    put Xna string_n_ib 0 $y1
    put Xnb string_n_ib 0 $y2

    # device row: the VC diodes, the NB string and the P0-bias string, a
    # corridor, the input quad, the fold sinks, the cascodes, the top mirror,
    # the output pole's gate (raised so that its gate meets GATE's line) and
    # the common-gate device
    set x 0
    set row3 {}
    foreach {instance cell after} {
        Xvc2 device_n_vc 1000 Xvc1 device_n_vc 1000
        Xnb1 device_n_sink 1000 Xnb2 device_n_sink 1000 Xnb3 device_n_sink 1000
        Xnb4 device_n_sink 1000 Xnb5 device_n_sink 1000 Xnb6 device_n_sink 1000
        Xps1 device_n_sink 1000 Xps2 device_n_sink 1000 Xps3 device_n_sink 1000
        Xps4 device_n_sink 1000 Xps5 device_n_sink 1000 Xps6 device_n_sink 8000
        Xquad quad_p_fast 3000
        Xsinkl1 device_n_sink 1000 Xsinkl2 device_n_sink 1000 Xsinkl3 device_n_sink 1000
        Xsinkl4 device_n_sink 1000 Xsinkl5 device_n_sink 1000 Xsinkl6 device_n_sink 1000
        Xsinkr1 device_n_sink 1000 Xsinkr2 device_n_sink 1000 Xsinkr3 device_n_sink 1000
        Xsinkr4 device_n_sink 1000 Xsinkr5 device_n_sink 1000 Xsinkr6 device_n_sink 1000
        Xcascr device_n_cascode 1000 Xtop mirror_plvt_top 1000 Xcg device_n_cg 1500
        Xcascl device_n_cascode 0
    } {
        # the common-gate device sits where its gate pin meets GATE's line
        set y $y3
        if {$instance eq "Xcg"} {
            set y [inbuf::raised $cell G [expr {$y3 + 4170}] $y3]
        }
        lassign [put $instance $cell $x $y] bx1 by1 bx2 by2
        dict set row3 $instance $bx1
        set x [expr {$bx2 + $after}]
    }
    set corridor [expr {[dict get $row3 Xps6] + 4680 + 1500}]
    set x_n0 $corridor
    set x_p0 [expr {$corridor + 2500}]
    set x_twin [expr {$corridor + 5000}]

    # pMOS row: ten tail units, then the IBIAS diode and its two copies, the
    # wells of neighbours abutting
    set row4 {}
    set x 0
    foreach instance {Xtail1 Xtail2 Xtail3 Xtail4 Xtail5 Xtail6 Xtail7 Xtail8 Xtail9 Xtail10} {
        lassign [put $instance device_p_tail $x $y4] bx1 by1 bx2 by2
        dict set row4 $instance $bx1
        set x $bx2
    }
    foreach {instance cell} {Xdiode device_p_bias Xcopy1 device_p_bias Xcopy2 device_p_bias} {
        lassign [put $instance $cell $x $y4] bx1 by1 bx2 by2
        dict set row4 $instance $bx1
        set x $bx2
    }
    set row4_end $x

    put Xpa string_p_ib 0 $y5
    lassign [put Xpb string_p_ib 0 $y6] - - strings_right
    set x_p0a [expr {$strings_right + 2500}]
    lassign [put Xp0a device_p_narrow $x_p0a 0] - - p0a_right
    set x_p0b $p0a_right
    put Xp0b device_p_narrow $x_p0b 0

    set edges [naptile::block::ring]
    lassign $edges ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    # port pads sit over the ring's bands, whose centre lines these are
    set bottom [expr {$oy1 + 170}]
    set top [expr {$oy2 - 170}]

    # --- levels -------------------------------------------------------------
    # pads of the nMOS row's upper pins and of its sources
    set pins3 [expr {$y3 + 23095}]
    # trunks over the device row, 1200 nm apart, above its pins; the two fold
    # nodes lie furthest apart, with the bias lines between them
    set fl_y [expr {$pins3 + 1000}]
    set nb_y [expr {$pins3 + 2200}]
    set vc_y [expr {$pins3 + 3400}]
    set fr_y [expr {$pins3 + 4600}]
    set p0_y [expr {$pins3 + 5800}]
    # series links of the NB and P0-bias strings, one level a link, rising
    # along each string so that a drain's drop ends above the next source's rise
    set link_y [expr {$y3 + 5000}]
    # the metal-2 lines of GATE and X, on the lines of the top mirror's OUT
    # and IN tracks
    set gate_y [expr {$y3 + 4170}]
    set x_y [expr {$y3 + 4770}]
    # the pMOS row: pads, the TAIL run below them and the IBIAS run above
    set pins4 [expr {$y4 + 5345}]
    set tail_y [expr {$pins4 - 1200}]
    set ibias_y [expr {$pins4 + 1200}]
    # metal-1 strips along the lower ring bands of the two device rows
    set strip3 [expr {$y3 + 170}]
    set strip4 [expr {$y4 + 420}]

    # --- supplies -------------------------------------------------------------
    net VSS
    # the lower bands of the device row joined left and right of the quad,
    # sources tied to them; the output pole's gate and the common-gate device
    # sit beyond the top mirror's well and reach the string row below
    set left3 [expr {[dict get $row3 Xps6] + 4680}]
    naptile::block::draw metal1 0 $y3 $left3 [expr {$y3 + 340}]
    set right3 [dict get $row3 Xsinkl1]
    set last3 [lindex [naptile::block::box_of Xcascr] 2]
    naptile::block::draw metal1 $right3 $y3 $last3 [expr {$y3 + 340}]
    naptile::block::draw metal1 $right3 [expr {$y3 - 2000}] [expr {$right3 + 340}] [expr {$y3 + 340}]
    foreach instance {Xvc2 Xnb1 Xsinkl1 Xsinkl2 Xsinkl3 Xsinkl4 Xsinkl5 Xsinkl6
            Xsinkr1 Xsinkr2 Xsinkr3 Xsinkr4 Xsinkr5 Xsinkr6 Xps1} {
        lassign [pin $instance S metal1] sx sy
        strap $sx $strip3 $sx $sy
    }
    set bx [expr {[dict get $row3 Xcg] + 170}]
    path [list Xcg B metal1 $bx [expr {$y3 + 170}]] [list Xnb VSS metal1 $bx [expr {$y3 - 2170}]]
    # the cascode beyond it by a strap across the gap between the two rings
    lassign [naptile::block::box_of Xcg] - - cg_right
    naptile::block::draw metal1 [expr {$cg_right - 340}] [expr {$y3 + 2000}] \
        [expr {[dict get $row3 Xcascl] + 340}] [expr {$y3 + 2300}]
    # the string rows' rings to each other and to the device row, on the left bands
    naptile::block::draw metal1 0 [expr {$y2 - 2000}] 340 [expr {$y2 + 340}]
    naptile::block::draw metal1 0 [expr {$y3 - 2000}] 340 [expr {$y3 + 340}]
    # to the block's ring and the port
    path {Xna VSS metal1 2000 170} [list 2000 $bottom]
    naptile::block::up metal1 2000 $bottom

    net VDD
    naptile::block::draw metal1 0 [expr {$y4 + 250}] $row4_end [expr {$y4 + 590}]
    foreach instance [dict keys $row4] {
        lassign [pin $instance S metal1] sx sy
        strap $sx $strip4 $sx $sy
    }
    # P0's rings joined, its first source tied
    naptile::block::draw metal1 [expr {$p0a_right - 340}] 250 [expr {$x_p0b + 340}] 590
    lassign [pin Xp0a S metal1] sx sy
    strap $sx 420 $sx $sy
    # one line up the gap between the strings and P0, from P0's rings to the
    # port, taking the device row's strip and both string rings
    set x_vdd [expr {$strings_right + 1250}]
    path [list Xp0a B metal1 [expr {$x_p0a + 600}] 420] [list $x_vdd 420] [list $x_vdd $top]
    path [list [expr {$row4_end - 1000}] $strip4 metal1] [list $x_vdd $strip4]
    foreach instance {Xpa Xpb} y [list [expr {$y5 + 10000}] [expr {$y6 + 10000}]] {
        path [list $instance VDD metal1 [expr {$strings_right - 170}] $y] [list $x_vdd $y]
    }
    # the quad's well ring and the top mirror up to the strip
    set x_qb [expr {[dict get $row3 Xquad] + 4280}]
    path [list Xquad B metal1 $x_qb [expr {$y3 + 9760}]] [list $x_qb $strip4 metal1]
    set x_tv [expr {[dict get $row3 Xtop] + 5500}]
    path [list Xtop VDD metal1 $x_tv [expr {$y3 + 420}]] [list $x_tv $strip4 metal1]

    # --- bias ---------------------------------------------------------------
    net IBIAS
    set gates {}
    foreach instance [dict keys $row4] {
        lassign [pin $instance G metal1] gx gy
        path [list $instance G metal1] [list $gx $ibias_y]
        lappend gates $gx
    }
    path [list [tcl::mathfunc::min {*}$gates] $ibias_y] [list [tcl::mathfunc::max {*}$gates] $ibias_y]
    path {Xdiode G metal1} {Xdiode D metal1}
    set x_ibias 10000
    path [list $x_ibias $ibias_y] [list $x_ibias $top]

    net TAIL
    set drains {}
    foreach instance {Xtail1 Xtail2 Xtail3 Xtail4 Xtail5 Xtail6 Xtail7 Xtail8 Xtail9 Xtail10} {
        lassign [pin $instance D metal1] dx dy
        path [list $instance D metal1] [list $dx $tail_y]
        lappend drains $dx
    }
    path [list [lindex $drains 0] $tail_y] [list [lindex $drains end] $tail_y]
    set x_tail [expr {[dict get $row3 Xquad] + 22280}]
    path [list $x_tail $tail_y] [list Xquad S metal1 $x_tail [expr {$y3 + 1480 + 7075}]]

    net NB
    set xs {}
    foreach instance {Xnb1 Xnb2 Xnb3 Xnb4 Xnb5 Xnb6 Xsinkl1 Xsinkl2 Xsinkl3 Xsinkl4 Xsinkl5 Xsinkl6
            Xsinkr1 Xsinkr2 Xsinkr3 Xsinkr4 Xsinkr5 Xsinkr6 Xps1 Xps2 Xps3 Xps4 Xps5 Xps6} {
        lassign [pin $instance G metal1] gx gy
        path [list $instance G metal1] [list $gx $nb_y]
        lappend xs $gx
    }
    lassign [pin Xnb6 D metal1] dx dy
    path {Xnb6 D metal1} [list $dx $nb_y]
    lassign [pin Xcopy1 D metal1] dx dy
    path {Xcopy1 D metal1} [list $dx $nb_y]
    path [list [lindex $xs 0] $nb_y] [list $dx $nb_y]

    # series links of the NB string and of the P0 copy: a drain at the top of
    # one device to the source at the bottom of the next
    foreach chain {NB PS} {
        set prefix [expr {$chain eq "NB" ? "Xnb" : "Xps"}]
        for {set k 1} {$k <= 5} {incr k} {
            net $chain$k
            set level [expr {$link_y + 1000 * ($k - 1)}]
            lassign [pin $prefix$k D metal1] dx dy
            lassign [pin $prefix[expr {$k + 1}] S metal1] sx sy
            path [list $prefix$k D metal1] [list $dx $level] [list $sx $level] [list $prefix[expr {$k + 1}] S metal1]
        }
    }

    net VC
    lassign [pin Xvc1 G metal1] gx gy
    lassign [pin Xvc1 D metal1] dx dy
    path {Xvc1 G metal1} [list $gx $vc_y]
    path {Xvc1 D metal1} [list $dx $vc_y]
    set xs [list $gx]
    foreach instance {Xcascl Xcascr} {
        lassign [pin $instance G metal1] gx gy
        path [list $instance G metal1] [list $gx $vc_y]
        lappend xs $gx
    }
    lassign [pin Xcopy2 D metal1] dx dy
    path {Xcopy2 D metal1} [list $dx $vc_y]
    path [list [lindex $xs 0] $vc_y] [list $dx $vc_y]

    net VC1
    lassign [pin Xvc2 G metal1] gx gy
    lassign [pin Xvc2 D metal1] dx dy
    strap $gx $gy $dx $gy
    lassign [pin Xvc1 S metal1] sx sy
    path {Xvc1 S metal1} [list $sx $link_y] [list $dx $link_y] {Xvc2 D metal1}

    # --- folded cascode -------------------------------------------------------
    foreach {net_name sinks cascode trunk_y x_quad quad_pin} [list \
            FL {Xsinkl1 Xsinkl2 Xsinkl3 Xsinkl4 Xsinkl5 Xsinkl6} Xcascl $fl_y 40500 DA \
            FR {Xsinkr1 Xsinkr2 Xsinkr3 Xsinkr4 Xsinkr5 Xsinkr6} Xcascr $fr_y 43000 DB] {
        net $net_name
        set xs {}
        foreach instance $sinks {
            lassign [pin $instance D metal1] dx dy
            path [list $instance D metal1] [list $dx $trunk_y]
            lappend xs $dx
        }
        # the cascode's source runs out to the gap right of the cell, clear
        # of its drain above it
        lassign [pin $cascode S metal1] sx sy
        set gx [expr {[lindex [naptile::block::box_of $cascode] 2] + 500}]
        path [list $cascode S metal1] [list $gx $sy] [list $gx $trunk_y]
        set qx [expr {[dict get $row3 Xquad] + $x_quad}]
        path [list Xquad $quad_pin metal2 $qx] [list $qx $trunk_y]
        path [list $qx $trunk_y] [list $gx $trunk_y]
    }

    # X and GATE, each a via from its cascode's drain up to metal 2 and a
    # line to the top mirror's track: GATE from the left along its track on to
    # the common-gate device's gate, X from the right over the common-gate
    # device and down onto its track, so that the two lines run side by side
    # only inside the mirror
    net X
    lassign [pin Xcascl D metal1] dx dy
    set tx [expr {[dict get $row3 Xtop] + 7800}]
    set over [expr {$y3 + 6700}]
    inbuf::line [list $dx $dy] [list $dx $over] [list $tx $over] [list $tx $x_y]
    net GATE
    lassign [pin Xcascr D metal1] dx dy
    lassign [pin Xcg G metal1 "" $gate_y] gx gy
    inbuf::line [list $dx $dy] [list $dx $gate_y] [list $gx $gate_y]
    if {$gy != $gate_y} {
        error "GATE's line at $gate_y misses the gate pin of Xcg at $gx $gy"
    }
    inbuf::via1 $gx $gate_y

    # --- the common-gate device, IB and its twin --------------------------------
    net OUT
    lassign [pin Xcg D metal1] dx dy
    set ox [expr {[lindex [naptile::block::box_of Xcg] 2] + 500}]
    path [inbuf::jog Xcg D $ox $dy] [list $ox $bottom]

    net IN
    lassign [pin Xcg S metal1] sx sy
    # down to the strings' drain tracks, which end short of the device row's end
    set x_in [expr {min($sx, [lindex [pin Xna OUT metal2 $sx] 0])}]
    path {Xcg S metal1} [list $x_in $sy] [list Xnb OUT metal2 $x_in] [list Xna OUT metal2 $x_in] [list $x_in $bottom]

    net N0
    path [list Xpb OUT2 metal2 $x_n0] [list Xpa OUT2 metal2 $x_n0] [list Xnb IN metal2 $x_n0] [list Xna IN metal2 $x_n0]

    net TWIN
    path [list Xpa OUT1 metal2 $x_twin] [list Xpb OUT1 metal2 $x_twin] [list $x_twin $top]

    net P0
    # over the strings to P0: the first device's gate jogs up on metal 2 clear
    # of its drain, the second device's gate is strapped to its drain
    set over [expr {[lindex [naptile::block::box_of Xpb] 3] + 1500}]
    lassign [pin Xp0b G metal1] gx gy
    lassign [pin Xp0b D metal1] dx dy
    strap $gx $gy $dx $gy
    lassign [pin Xp0a G metal1] ax ay
    path [list $x_p0 $p0_y] [list Xpa G metal2 $x_p0] [list Xpb G metal2 $x_p0] [list $x_p0 $over] \
        [inbuf::jog Xp0a G $ax $over] [inbuf::jog Xp0b D $dx $over]
    lassign [pin Xps6 D metal1] dx dy
    path {Xps6 D metal1} [list $dx $p0_y] [list $x_p0 $p0_y]

    net P0M
    lassign [pin Xp0a D metal1] dx dy
    lassign [pin Xp0b S metal1] sx sy
    path {Xp0a D metal1} [list $dx 4000] [list $sx 4000] {Xp0b S metal1}

    # --- ports, in the order of the subcircuit ---------------------------------
    set x_vwe [expr {[dict get $row3 Xquad] + 17280}]
    set x_sense [expr {[dict get $row3 Xquad] + 19780}]
    net VWE
    path [list Xquad GA metal2 $x_vwe] [list $x_vwe $bottom]
    net SENSE
    path [list Xquad GB metal2 $x_sense] [list $x_sense $bottom]

    naptile::block::pin IN 1 inout signal $x_in $bottom
    naptile::block::pin SENSE 2 input signal $x_sense $bottom
    naptile::block::pin VWE 3 input signal $x_vwe $bottom
    naptile::block::pin OUT 4 output signal $ox $bottom
    naptile::block::pin TWIN 5 output signal $x_twin $top
    naptile::block::pin IBIAS 6 input signal $x_ibias $top
    naptile::block::pin VDD 7 inout power $x_vdd $top
    naptile::block::pin VSS 8 inout ground 2000 $bottom
}

set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
if {[catch {naptile::block::build inbuf $build inbuf::draw} message]} {
    puts stderr "build: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
