# schematic writer

dict for {cell row} $t::plan {
    if {[dict get $row kind] ne "mirror"} {
        continue
    }
    t::check "schematic: $cell devices and connections" [list apply {{cell row} {
        set text [naptile::schematic::mirror $cell $row]
        set stack [dict get $row stack]
        set pattern [dict get $row pattern]
        set na [naptile::count $pattern A]
        set nb [naptile::count $pattern B]
        set rail [expr {[string match nfet* [dict get $row device]] ? "VSS" : "VDD"}]
        set devices [t::devices $text]

        t::expect {[regexp -line "^\\.subckt $cell IN OUT $rail\$" $text]} "port line"
        set units [expr {$na + $nb + 2 * [llength $pattern]}]
        t::expect {[llength $devices] == $units * $stack} \
            "[llength $devices] devices, expected $units units of $stack"

        set tops [dict create IN 0 OUT 0 $rail 0]
        foreach device $devices {
            t::expect {[dict get $device model] eq "sky130_fd_pr__[dict get $row device]"} "model"
            t::expect {[dict get $device b] eq $rail} "body of [dict get $device name]"
            t::expect {[dict get $device w] == [dict get $row w] && [dict get $device l] == [dict get $row l]} "size"
            set name [dict get $device name]
            if {[string match *_1 $name]} {
                t::expect {[dict get $device s] eq $rail} "source of $name"
            }
            if {[string match *_$stack $name]} {
                dict incr tops [dict get $device d]
                set gate [expr {[dict get $device d] eq $rail ? $rail : "IN"}]
                t::expect {[dict get $device g] eq $gate} "gate of $name"
            }
        }
        t::expect {[dict get $tops IN] == $na && [dict get $tops OUT] == $nb} \
            "drains: $tops, expected $na on IN and $nb on OUT"
        t::expect {[dict get $tops $rail] == 2 * [llength $pattern]} "dummies: $tops"
    }} $cell $row]
}

# by hand: 1:4 tiles as BBABB, 7 stacks of 4 with the one on IN in slot 3
t::check "schematic: mirror_n1to4 by hand" {
    set row [dict replace [dict get $t::plan mirror_n1to4] pattern BBABB]
    set devices [t::devices [naptile::schematic::mirror mirror_n1to4 $row]]
    t::expect {[llength $devices] == 28} "[llength $devices] devices"
    set drains {}
    foreach device $devices {
        if {[string match *_4 [dict get $device name]]} {
            lappend drains [dict get $device d]
        }
    }
    t::expect {$drains eq {VSS OUT OUT IN OUT OUT VSS}} "top drains $drains"
}

t::check "schematic: device_n is one stack from S to D with its body as a port" {
    set row [dict get $t::plan device_n]
    set text [naptile::schematic::device device_n $row]
    t::expect {[regexp -line {^\.subckt device_n D G S B$} $text]} "port line"
    set devices [t::devices $text]
    t::expect {[llength $devices] == 4} "[llength $devices] devices"
    t::expect {[dict get [lindex $devices 0] s] eq "S" && [dict get [lindex $devices end] d] eq "D"} "stack ends"
    foreach device $devices {
        t::expect {[dict get $device g] eq "G" && [dict get $device b] eq "B"} "gate and body of [dict get $device name]"
    }
}
