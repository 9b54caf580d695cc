# the blocks: their layout checks, on the built blocks and on altered copies

# a build folder holding copies of the built GDS and extraction of the block
# and the extractions of the primitives, with the GDS passed through a Python
# snippet that alters the layout held in the variable layout
proc t::block_copy {cell {alter ""}} {
    set build [t::tempdir]
    file mkdir [file join $build ext] [file join $build gds]
    foreach ext [glob build/ext/*.ext] {
        file copy $ext [file join $build ext]
    }
    set target [file join $build gds $cell.gds]
    exec python3 -c [string map [list @SOURCE@ build/gds/$cell.gds @TARGET@ $target @CELL@ $cell @ALTER@ $alter] {
import klayout.db as db
layout = db.Layout()
layout.read("@SOURCE@")
top = layout.cell("@CELL@")
@ALTER@
layout.write("@TARGET@")
}]
    return $build
}

proc t::block_lines {build cell} {
    lassign [t::layout --build $build --block $cell] code lines
    return [list $code $lines]
}

t::check "blocks: every check passes on the opamp, each primitive judged in place" {
    lassign [t::layout --block opamp] code lines
    t::expect {$code == 0} "exit status $code: [join $lines { | }]"
    # sixteen placed primitives, three checks each, and the block's own ring
    t::expect {[llength $lines] == 49} "[llength $lines] lines: [join $lines { | }]"
    t::expect {[lsearch -glob $lines "ring pass opamp: one closed loop around 70 device shapes*"] >= 0} \
        "no block ring line: [join $lines { | }]"
    # cells placed more than once are numbered
    t::expect {[lsearch -glob $lines "centroid pass opamp/device_p_wide#10: *"] >= 0} "no tenth device_p_wide"
    # the quad's two sides are told apart by the block's own nets, whichever label names them
    set quad [lsearch -inline -glob $lines "centroid pass opamp/quad_plvt_long:*"]
    t::expect {[regexp {pfet_01v8_lvt (\S+) at .* pfet_01v8_lvt (\S+) at } $quad -> a b] && $a ne $b} "quad: $quad"
}

t::check "blocks: a gap cut in the block's ring fails the ring check of the block alone" {
    set build [t::block_copy opamp {
for instance in list(top.each_inst()):
    if instance.cell.name.endswith("ring_ptap_edge_h"):
        instance.delete()
        break
}]
    lassign [t::block_lines $build opamp] code lines
    t::expect {$code == 1} "exit status $code"
    set failed [lsearch -all -inline -glob $lines "* FAIL *"]
    t::expect {[llength $failed] == 1} "failed lines: [join $failed { | }]"
    t::expect {[string match "ring FAIL opamp: tap is not one closed loop: 1 piece, 0 holes" [lindex $failed 0]]} \
        "got: [lindex $failed 0]"
}

t::check "blocks: a block without its own ring fails with diffusion devices and no guard ring" {
    set build [t::block_copy opamp {
for instance in list(top.each_inst()):
    if "ring_ptap" in instance.cell.name:
        instance.delete()
}]
    lassign [t::block_lines $build opamp] code lines
    t::expect {$code == 1} "exit status $code"
    t::expect {[lsearch -glob $lines "ring FAIL opamp: diffusion devices and no guard ring"] >= 0} \
        "lines: [join $lines { | }]"
}

t::check "blocks: an extracted device that no placed primitive holds fails every check" {
    set build [t::block_copy opamp {
for instance in list(top.each_inst()):
    if instance.cell.name == "device_n_short":
        instance.delete()
}]
    lassign [t::block_lines $build opamp] code lines
    t::expect {$code == 1} "exit status $code"
    foreach check {centroid row-ends} {
        t::expect {[lsearch -glob $lines "$check FAIL opamp: nfet_01v8 device at * of opamp lies in no placed primitive"] >= 0} \
            "no $check line: [join $lines { | }]"
    }
}

t::check "blocks: a primitive run as a block is refused" {
    lassign [t::layout --block mirror_n1to4] code lines
    t::expect {$code == 1} "exit status $code"
    t::expect {[llength $lines] == 3} "lines: [join $lines { | }]"
    foreach line $lines {
        t::expect {[string match "* FAIL mirror_n1to4: *places no built primitive*so it is no block" $line]} "got: $line"
    }
}

t::check "blocks: a block with no extraction fails" {
    set build [t::block_copy opamp]
    file delete [file join $build ext opamp.ext]
    lassign [t::block_lines $build opamp] code lines
    t::expect {$code == 1} "exit status $code"
    t::expect {[lsearch -glob $lines "centroid FAIL opamp: no extraction file *opamp.ext"] >= 0} "lines: [join $lines { | }]"
}

t::check "blocks: the LEF view of the built opamp gives its box and its six pins, each with metal 4" {
    set view [naptile::block::view lef/opamp.lef]
    lassign [dict get $view box] x1 y1 x2 y2
    t::expect {$x2 - $x1 == 133680 && $y2 - $y1 == 69340} "box [dict get $view box]"
    t::expect {[lsort [dict keys [dict get $view pins]]] eq {IBIAS INN INP OUT VDD VSS}} "pins [dict keys [dict get $view pins]]"
    # Magic writes every shape of a port's net under its pin; the port's own square is on metal 4
    foreach {pin shapes} [dict get $view pins] {
        t::expect {[lsearch -index 0 $shapes met4] >= 0} "$pin has no metal-4 shape"
    }
}

t::check "blocks: a LEF view without ORIGIN is refused" {
    t::refuses {naptile::block::view tests/cases/block_view_garbled.lef} "*has no ORIGIN or SIZE*"
    t::refuses {naptile::block::view tests/cases/no_such_view.lef} "*no LEF view*"
}

# a placed cell of two pin rectangles, written in either order
proc t::block_at {shapes x y} {
    set naptile::block::cells [dict create two [dict create box {0 0 10000 10000} pins [dict create P $shapes]]]
    set naptile::block::placed [dict create X1 {two 1000 0}]
    return [naptile::block::at X1 P metal2 $x $y]
}

t::check "blocks: a point on a pin takes the nearer rectangle, in both orders" {
    set low {met2 0 0 4000 300}
    set high {met2 0 5000 4000 5300}
    foreach shapes [list [list $low $high] [list $high $low]] {
        t::expect {[t::block_at $shapes 2000 4900] eq {2000 5150}} "near the upper one: [t::block_at $shapes 2000 4900]"
        t::expect {[t::block_at $shapes 2000 400] eq {2000 150}} "near the lower one: [t::block_at $shapes 2000 400]"
    }
    # the cell sits 1000 nm to the right; pulled inside by half a pad of metal 2 (200 nm) at the rectangle's end
    t::expect {[t::block_at [list $low] 9000 150] eq {4800 150}} "at the end: [t::block_at [list $low] 9000 150]"
}

t::check "blocks: a pin with no shape on the layer asked for is refused" {
    t::refuses {t::block_at {{met1 0 0 4000 300}} 0 0} "*pin P of two has no metal2 shape*"
    t::refuses {naptile::block::at X2 P metal2} "*no instance X2*"
}

# the clash check on shapes written by hand, {layer x1 y1 x2 y2 net} each
proc t::block_clashes {shapes} {
    set naptile::block::shapes $shapes
    return [naptile::block::clashes]
}

t::check "blocks: two nets on metal 3 one space apart pass, one grid step nearer fail, in both orders" {
    set a {metal3 0 0 1000 500 A}
    set apart {metal3 1300 0 2300 500 B}
    set near {metal3 1295 0 2295 500 B}
    foreach shapes [list [list $a $apart] [list $apart $a]] {
        t::expect {[t::block_clashes $shapes] eq {}} "300 nm apart: [t::block_clashes $shapes]"
    }
    foreach shapes [list [list $a $near] [list $near $a]] {
        set found [t::block_clashes $shapes]
        t::expect {[llength $found] == 1 && [string match "metal3 * and *" [lindex $found 0]]} "295 nm apart: $found"
    }
}

t::check "blocks: metal 2 takes its own least space of 140 nm" {
    t::expect {[t::block_clashes {{metal2 0 0 300 300 A} {metal2 440 0 740 300 B}}] eq {}} "140 nm apart"
    t::expect {[llength [t::block_clashes {{metal2 0 0 300 300 A} {metal2 435 0 735 300 B}}]] == 1} "135 nm apart"
}

t::check "blocks: wires of one net may touch, wires of two nets may cross only on different metals" {
    t::expect {[t::block_clashes {{metal4 0 0 500 5000 A} {metal4 0 4000 5000 4500 A}}] eq {}} "one net"
    t::expect {[t::block_clashes {{metal4 0 0 500 5000 A} {metal3 -2000 2000 2000 2500 B}}] eq {}} "two metals"
    t::expect {[llength [t::block_clashes {{metal4 0 0 500 5000 A} {metal4 -2000 2000 2000 2500 B}}]] == 1} "crossing"
}

t::check "blocks: corners count by their distance, not by each axis alone" {
    # 250 nm apart in x and in y: 354 nm corner to corner on metal 3 passes, 200 by 200 (283 nm) fails
    t::expect {[t::block_clashes {{metal3 0 0 500 500 A} {metal3 750 750 1250 1250 B}}] eq {}} "354 nm"
    t::expect {[llength [t::block_clashes {{metal3 0 0 500 500 A} {metal3 700 700 1200 1200 B}}]] == 1} "283 nm"
}

t::check "blocks: a shape on an unchecked layer (a cut) is left to its own stack's pads" {
    t::expect {[t::block_clashes {{via2 0 0 280 280 A} {via2 300 0 580 280 B}}] eq {}} "cuts"
}

t::check "blocks: the built input buffer passes every check, each primitive judged in place" {
    lassign [t::layout --block inbuf] code lines
    t::expect {$code == 0} "exit status $code: [join $lines { | }]"
    # 50 placed primitives, centroid, row ends and ring each (row ends judged on the 6 with rows), and the block's ring
    t::expect {[llength $lines] == 151} "[llength $lines] lines: [join $lines { | }]"
    t::expect {[lsearch -glob $lines "ring pass inbuf: one closed loop around 218 device shapes*"] >= 0} \
        "no block ring line: [join $lines { | }]"
    t::expect {[llength [lsearch -all -glob $lines "* FAIL *"]] == 0} "a FAIL: [join $lines { | }]"
    foreach cell {string_n_ib#1 string_n_ib#2 string_p_ib#1 string_p_ib#2 quad_p_fast mirror_plvt_top} {
        t::expect {[lsearch -glob $lines "centroid pass inbuf/$cell: *"] >= 0} "no centroid pass of $cell"
        t::expect {[lsearch -glob $lines "row-ends pass inbuf/$cell: *"] >= 0} "no row-ends pass of $cell"
    }
}
