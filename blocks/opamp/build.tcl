# BUILD=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/opamp/build.tcl
# layout of the integrator amplifier (blocks/opamp/opamp.spice) from the
# primitives built in $BUILD: the bias devices in two rows on top, the input
# quad and the Miller capacitor beside it, the load, the second stage, Rc and
# the rest of the bias below; every net on metal 3 (across) and metal 4 (up
# and down), nm throughout

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root naptile]
package require naptile
units internal
snap internal
drc off

proc draw_opamp {} {
    namespace import -force naptile::block::put naptile::block::path
    # placement: the lower left of each cell's box; the bias devices in two
    # rows above the quad and three more beside the load, the diode with them
    put Xload mirror_n1to1_wide 0 0
    put Xstage device_n_short 20680 0
    put Xrc res_xhigh 29360 0
    put Xsource4 device_p_wide 38500 0
    put Xsource5 device_p_wide 38500 8680
    put Xsource6 device_p_wide 38500 17360
    put Xdiode device_p_diode 63200 0
    put Xquad quad_plvt_long 0 28680
    put Xcc mim_2x2 74500 0
    foreach instance {Xtail1 Xtail2 Xtail3} x {0 24680 49360} {
        put $instance device_p_wide $x 46360
    }
    foreach instance {Xtail4 Xsource1 Xsource2 Xsource3} x {0 24680 49360 74040} {
        put $instance device_p_wide $x 57300
    }

    set edges [naptile::block::ring]
    lassign $edges ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    # port pads sit over the ring's bands, whose centre lines these are
    set bottom [expr {$oy1 + 170}]
    set top [expr {$oy2 - 170}]

    # a bias device's gate and drain pads lie on one line 3335 nm above its
    # origin, its gate 375 nm left of the origin and its drain and source
    # 10000 nm right of it, the source 475 nm below the origin and the lower
    # band of its ring 1590 nm below; the runs of a row lie 1200 nm above
    # its pads (IBIAS) and 1200 nm below them (TAIL or OUT)
    # rows: name, instances, the x of each origin, the y of the origin
    set rows {
        R1 {Xtail1 Xtail2 Xtail3} {1815 26495 51175} 48370
        R2 {Xtail4 Xsource1 Xsource2 Xsource3} {1815 26495 51175 75855} 59310
    }
    foreach {row instances origins oy} $rows {
        set pad [expr {$oy + 3335}]
        set above [expr {$pad + 1200}]
        set below [expr {$pad - 1200}]
        set band [expr {$oy - 1590}]
        set bands {}
        foreach instance $instances ox $origins {
            set gx [expr {$ox - 375}]
            set dx [expr {$ox + 10000}]
            if {$gx != 1440} {
                path [list $instance G metal1] [list $gx $above]
            }
            path [list $instance D metal1] [list $dx $below]
            path [list $instance S metal1] [list $instance B metal1 $dx $band]
            lappend bands [list $instance B metal1 $dx $band]
        }
        # supply along the lower bands of the row's rings
        path {*}$bands
        # gates of the row
        path [list 1440 $above] [list [expr {[lindex $origins end] - 375}] $above]
    }

    # bias: the gates of both rows on one line up to the IBIAS port, the
    # three devices beside the load and the diode joined to it
    path {Xtail1 G metal1} {Xtail4 G metal1} [list 1440 $top]
    path {Xsource4 G metal1} {Xsource5 G metal1} {Xsource6 G metal1} {39940 52905}
    path {Xdiode G metal1} {Xdiode D metal1}
    path {Xdiode G metal1} {64640 24500} {39940 24500}

    # tail: the drains of Xtail1 to Xtail3 on the run below row 1, Xtail4's
    # drain down to it, and the run down to the quad's sources
    path {11815 50505} {61175 50505}
    path {Xtail4 D metal1} {11815 61445} {16000 61445} {16000 50505}
    path {20000 50505} {Xquad S metal1 20000 43235}

    # supply: one line from the quad's well ring through the lower bands of
    # both rows to the VDD port; the devices beside the load, with the
    # diode, up to the quad's ring
    path {Xquad B metal1 22000 44440} [list 22000 $top]
    naptile::block::up metal3 22000 46780
    naptile::block::up metal3 22000 57720
    foreach instance {Xsource4 Xsource5 Xsource6} oy {2010 10690 19370} {
        path [list $instance S metal1] [list $instance B metal1 50315 [expr {$oy - 1590}]]
        path [list $instance D metal1] [list 56000 [expr {$oy + 3335}]]
    }
    path {Xsource4 B metal1 45000 420} {Xsource5 B metal1 45000 9100} {Xsource6 B metal1 45000 17780} \
        {Xquad B metal1 45000 29100}
    path {Xsource4 B metal1 45000 420} {Xdiode B metal1 66015 420}
    path {Xdiode S metal1} {Xdiode B metal1 66015 420}

    # first stage: DA into the load's diode, DB into its output, the second
    # stage's gate and Rc
    path {Xquad DA metal2 14000} {14000 27400} {11000 27400} {Xload IN metal2 11000}
    path {Xquad DB metal2 16000} {16000 26400} {9000 26400} {Xload OUT metal2 9000}
    path {16000 26400} {16000 4500} {31425 4500} {Xrc R0 metal1 31425}
    path {16000 8095} {Xstage G metal1}

    # output: the second stage's drain, the source devices' drains on the
    # run below row 2 and on a line beside the load, and the capacitor's
    # bottom plate
    path {Xstage D metal1} {23745 61445} {85855 61445}
    path {Xstage D metal1} {60000 8095} {Xcc BOT metal3 75500 8095}
    path {56000 5345} {56000 22705}
    naptile::block::up metal3 56000 8095
    path {60000 8095} [list 60000 $bottom]

    # Rc to the capacitor's top plate, over the capacitor's top edge
    path {Xrc R1 metal1 33975} {33975 56550} {101900 56550} {Xcc TOP metal4 101900 55800}

    # inputs down to the lower edge, beside the diode
    path {Xquad GA metal2 50000} {50000 27400} {69500 27400} [list 69500 $bottom]
    path {Xquad GB metal2 52000} {52000 26400} {71500 26400} [list 71500 $bottom]

    # ground: the load's ring, the second stage's source and ring, Rc's ring
    # and the block's ring
    path {Xload VSS metal1 2000 170} {Xstage B metal1 23745 170} {Xrc SUB metal1 30000 170}
    path {Xstage B metal1 23745 170} {Xstage S metal1}
    naptile::block::up metal1 2000 $bottom
    path {2000 170} [list 2000 $bottom]

    # ports, in the order of the subcircuit: INN INP OUT IBIAS VDD VSS
    naptile::block::pin INN 1 input signal 69500 $bottom
    naptile::block::pin INP 2 input signal 71500 $bottom
    naptile::block::pin OUT 3 output signal 60000 $bottom
    naptile::block::pin IBIAS 4 input signal 1440 $top
    naptile::block::pin VDD 5 inout power 22000 $top
    naptile::block::pin VSS 6 inout ground 2000 $bottom
}

set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
if {[catch {naptile::block::build opamp $build draw_opamp} message]} {
    puts stderr "build: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
