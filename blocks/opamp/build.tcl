# BUILD=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/opamp/build.tcl
# layout of the integrator amplifier (blocks/opamp/opamp.spice) from the
# primitives built in $BUILD: the bias mirrors on top, the input quad and the
# Miller capacitor beside it, the load, the second stage and Rc below; every
# net on metal 3 (across) and metal 4 (up and down), nm throughout

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root naptile]
package require naptile
units internal
snap internal
drc off

proc draw_opamp {} {
    namespace import -force naptile::block::put naptile::block::path
    # placement: the lower left of each cell's box
    put Xload mirror_n1to1_wide 0 0
    put Xstage device_n_short 20680 0
    put Xrc res_xhigh 29360 0
    put Xquad quad_plvt_long 0 28680
    put Xtail mirror_p1to40 0 47860
    put Xcc mim_2x2 73180 0
    put Xsource mirror_p1to60 0 58800

    set edges [naptile::block::ring]
    lassign $edges ix1 iy1 ix2 iy2 ox1 oy1 ox2 oy2
    # port pads sit over the ring's bands, whose centre lines these are
    set bottom [expr {$oy1 + 170}]
    set top [expr {$oy2 - 170}]

    # bias: IBIAS into both diodes, TAIL to the quad's sources
    path {Xtail IN metal2 5000} {Xsource IN metal2 5000} [list 5000 $top]
    path {Xtail OUT metal2 8000} {Xquad S metal1 8000 43235}

    # supply: both mirrors' rings and the quad's well ring
    path {Xquad B metal1 2000 44440} {Xtail VDD metal1 2000 54620} {Xsource VDD metal1 2000 65560} [list 2000 $top]

    # first stage: DA into the load's diode, DB into its output, the second
    # stage's gate and Rc
    path {Xquad DA metal2 14000} {14000 27400} {11000 27400} {Xload IN metal2 11000}
    path {Xquad DB metal2 16000} {16000 26400} {9000 26400} {Xload OUT metal2 9000}
    path {16000 26400} {16000 4500} {31425 4500} {Xrc R0 metal1 31425}
    path {16000 8095} {Xstage G metal1}

    # output: the second stage's drain, the source mirror's output and the
    # capacitor's bottom plate
    path {Xstage D metal1} {Xsource OUT metal2 23745}
    path {Xstage D metal1} {60000 8095} {Xcc BOT metal3 74000 8095}
    path {60000 8095} [list 60000 $bottom]

    # Rc to the capacitor's top plate, over the capacitor's top edge
    path {Xrc R1 metal1 33975} {33975 57300} {100580 57300} {Xcc TOP metal4 100580 55800}

    # inputs down to the lower edge
    path {Xquad GA metal2 40000} [list 40000 $bottom]
    path {Xquad GB metal2 42000} [list 42000 $bottom]

    # ground: the load's ring, the second stage's source and ring, Rc's ring
    # and the block's ring
    path {Xload VSS metal1 2000 170} {Xstage B metal1 23745 170} {Xrc SUB metal1 30000 170}
    path {Xstage B metal1 23745 170} {Xstage S metal1}
    naptile::block::up metal1 2000 $bottom
    path {2000 170} [list 2000 $bottom]

    # ports, in the order of the subcircuit: INN INP OUT IBIAS VDD VSS
    naptile::block::pin INN 1 input signal 40000 $bottom
    naptile::block::pin INP 2 input signal 42000 $bottom
    naptile::block::pin OUT 3 output signal 60000 $bottom
    naptile::block::pin IBIAS 4 input signal 5000 $top
    naptile::block::pin VDD 5 inout power 2000 $top
    naptile::block::pin VSS 6 inout ground 2000 $bottom
}

set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
if {[catch {naptile::block::build opamp $build draw_opamp} message]} {
    puts stderr "build: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
