# res_xhigh: schematic, size rows and resistance

# resistors of a netlist as dicts of name, head, tail, body, model and l
proc t::resistors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lassign $line name head tail body model l
            regsub {^L=} $l "" l
            lappend found [dict create name $name head $head tail $tail body $body model $model l $l]
        }
    }
    return $found
}

# tt model card of res_xhigh_po: 2000 ohm/sq over the effective length and
# width, narrowed again below 0.69 um for current crowding, plus two heads
proc t::res_xhigh_po {w l} {
    set width [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}]
    set body [expr {2000.0 * ($l - 0.0592) / $width}]
    set head [expr {188.2 / ($width + 1.41)}]
    return [expr {$body + 2 * $head}]
}

t::check "res: res_xhigh segments in series between two dummies" {
    set row [dict get [naptile::plan primitives/sizes.tbl] res_xhigh]
    set text [naptile::schematic::res res_xhigh $row]
    set resistors [t::resistors $text]
    set segments [dict get $row stack]

    t::expect {[regexp -line {^\.subckt res_xhigh R0 R1 SUB$} $text]} "port line"
    t::expect {[llength $resistors] == $segments + 2} \
        "[llength $resistors] resistors, expected $segments segments and 2 dummies"
    foreach resistor $resistors {
        set name [dict get $resistor name]
        t::expect {[dict get $resistor model] eq "sky130_fd_pr__res_xhigh_po_0p35"} "model of $name"
        t::expect {[dict get $resistor l] == [dict get $row l]} "length of $name"
        t::expect {[dict get $resistor body] eq "SUB"} "body of $name"
    }
    foreach dummy [list [lindex $resistors 0] [lindex $resistors end]] {
        t::expect {[dict get $dummy head] eq "SUB" && [dict get $dummy tail] eq "SUB"} \
            "dummy [dict get $dummy name] runs from [dict get $dummy head] to [dict get $dummy tail]"
    }

    # walk from R0 to R1
    set net R0
    set passed {}
    foreach resistor [lrange $resistors 1 end-1] {
        set name [dict get $resistor name]
        t::expect {[dict get $resistor head] eq $net} "$name starts on [dict get $resistor head], not $net"
        set net [dict get $resistor tail]
        t::expect {$net ni [list R0 SUB {*}$passed]} "$name ends on $net"
        lappend passed $net
    }
    t::expect {$net eq "R1"} "the chain ends on $net"
}

t::check "res: two segments of 1.41 um by hand" {
    set table "kit sky130A\nres_y res res_xhigh_po 1.41 5.0 2 - - -\n"
    set row [dict get [naptile::sizes::parse $table] res_y]
    set lines {}
    foreach line [split [naptile::schematic::res res_y $row] \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    set model sky130_fd_pr__res_xhigh_po_1p41
    set expected [list "XR0 SUB SUB SUB $model L=5.0" "XR1 R0 n1 SUB $model L=5.0" \
        "XR2 n1 R1 SUB $model L=5.0" "XR3 SUB SUB SUB $model L=5.0"]
    t::expect {$lines eq $expected} "got [join $lines { / }]"
}

foreach {name row pattern} {
    "a width off the kit's list" "res_x res res_xhigh_po 0.5 10.0 4 - - -"   "*W 0.5 um of res_xhigh_po is not one of the kit's widths*"
    "a ratio"                    "res_x res res_xhigh_po 0.35 10.0 4 1:1 - -" "*a res row takes - as its ratio, not '1:1'*"
    "zero segments"              "res_x res res_xhigh_po 0.35 10.0 0 - - -"   "*stack '0' is not a whole number of at least 1*"
    "L just below 0.51"          "res_x res res_xhigh_po 0.35 0.505 4 - - -"  "*L 0.505 um of res_xhigh_po is below 0.51 um*"
} {
    t::check "res: a row with $name is refused" [list t::refuses \
        [list naptile::sizes::parse "kit sky130A\n$row\n"] $pattern]
}

t::check "res: res_xhigh at tt against the model card" {
    set row [dict get [naptile::plan primitives/sizes.tbl] res_xhigh]
    set values [t::bench tests/cases/res_xhigh_op.sp]
    t::expect {[dict exists $values res_xhigh_ohm]} "no res_xhigh_ohm printed"
    set printed [dict get $values res_xhigh_ohm]
    set hand [expr {[dict get $row stack] * [t::res_xhigh_po [dict get $row w] [dict get $row l]]}]
    # 1 % leaves room for the voltage coefficients and is far below one segment in four
    t::expect {abs($printed / $hand - 1) < 0.01} "simulated $printed ohm, by hand $hand ohm"
}
