# ports and xschem symbols

t::check "ports: the .subckt line, the layout's ports and the symbol's pins agree" {
    foreach path [lsort [glob build/spice/*.spice]] {
        set cell [file rootname [file tail $path]]
        set channel [open $path r]
        regexp -line {^\.subckt (\S+) (.*)$} [read $channel] -> name nodes
        close $channel

        set channel [open build/mag/$cell.mag r]
        set numbered {}
        foreach {-> label index} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport (\d+) } [read $channel]] {
            dict set numbered $index $label
        }
        close $channel
        set ports [lmap index [lsort -integer [dict keys $numbered]] {dict get $numbered $index}]

        set channel [open build/xschem/$cell.sym r]
        set pins [lmap {-> pin} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=} [read $channel]] {set pin}]
        close $channel

        t::expect {$ports eq $nodes && $pins eq $nodes} "$cell: subckt $nodes, layout $ports, symbol $pins"
    }
}

t::check "ports: directions and uses come from the port list" {
    set row [dict get $t::plan mirror_p1to4]
    t::expect {[naptile::port_list $row] eq {{IN input signal} {OUT output signal} {VDD inout power}}} \
        [naptile::port_list $row]
    t::expect {[naptile::port_of $row VDD] eq {3 inout power}} [naptile::port_of $row VDD]
    t::refuses {naptile::port_of $row VSS} "*mirror has no port VSS*"
}

# netlists a schematic with xschem from folder, with an empty HOME there and
# library appended to the symbol path; returns the exit status, the log and
# the netlist
proc t::xschem {schematic folder {library {}}} {
    set home [file join $folder home]
    file mkdir $home
    set command [list env HOME=$home xschem -n -s -q -x -o $folder]
    if {$library ne ""} {
        lappend command --tcl "append XSCHEM_LIBRARY_PATH :$library"
    }
    set here [pwd]
    cd $folder
    set status 0
    if {[catch {exec {*}$command [file normalize [file join $here $schematic]] 2>@1} log options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $here
            error "xschem did not run: $log"
        }
        set status [lindex $code 2]
    }
    cd $here
    set path [file join $folder [file rootname [file tail $schematic]].spice]
    if {![file exists $path]} {
        error "xschem wrote no netlist (status $status): $log"
    }
    set channel [open $path r]
    set netlist [read $channel]
    close $channel
    return [dict create status $status log $log netlist $netlist]
}

proc t::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc t::occurrences {text part} {
    set count 0
    set at 0
    while {[set found [string first $part $text $at]] >= 0} {
        incr count
        set at [expr {$found + 1}]
    }
    return $count
}

t::check "symbol: xschem netlists a placed mirror pin for pin with its .subckt" {
    set run [t::xschem tests/cases/mirror_symbol.sch [t::tempdir] [file normalize build/xschem]]
    set netlist [dict get $run netlist]
    t::expect {[dict get $run status] == 0} "xschem exit status [dict get $run status]: [dict get $run log]"
    if {![regexp -line {^x1 (.*) mirror_n1to4$} $netlist -> nets]} {
        error "no call of mirror_n1to4 in: $netlist"
    }
    set body [t::read_text build/spice/mirror_n1to4.spice]
    t::expect {[t::occurrences $netlist $body] == 1} "the netlist does not hold build/spice/mirror_n1to4.spice once"

    regexp -line {^\.subckt mirror_n1to4 (.*)$} $body -> nodes
    # the schematic ties IN to bias_in, OUT to copy_out and the rail to ground
    set wired {IN bias_in OUT copy_out VSS ground}
    t::expect {$nets eq [lmap node $nodes {dict get $wired $node}]} "call $nets, subckt $nodes"
}

t::check "symbol: every symbol placed twice brings its cell's netlist once" {
    set folder [t::tempdir]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set cells [lmap path [lsort [glob build/xschem/*.sym]] {file rootname [file tail $path]}]
    set netlists [lmap path [lsort [glob build/spice/*.spice]] {file rootname [file tail $path]}]
    t::expect {$cells eq $netlists} "symbols $cells, netlists $netlists"
    set y 0
    foreach cell $cells {
        set pins [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$} \
            [t::read_text build/xschem/$cell.sym]]
        t::expect {[llength $pins] > 0} "$cell: no pins in the symbol"
        foreach {name x} {a 0 b 600} {
            lappend lines "C {$cell.sym} $x $y 0 0 {name=x${cell}_$name}"
            foreach {-> left top right bottom port direction} $pins {
                set px [expr {$x + ($left + $right) / 2}]
                set py [expr {$y + ($top + $bottom) / 2}]
                # a pin of the schematic that drives each input, and one that takes each output
                set sym [dict get {in ipin out opin inout iopin} $direction]
                lappend lines "C {$sym.sym} $px $py 0 0 {name=p${cell}_${name}_$port lab=${cell}_${name}_$port}"
            }
        }
        incr y 400
    }
    naptile::schematic::write [file join $folder every_symbol.sch] [join $lines \n]\n

    set run [t::xschem [file join $folder every_symbol.sch] $folder [file normalize build/xschem]]
    set netlist [dict get $run netlist]
    t::expect {[dict get $run status] == 0} "xschem exit status [dict get $run status]: [dict get $run log]"
    t::expect {![string match "*IS MISSING*" $netlist]} "a symbol is missing: $netlist"
    # xschem breaks long calls onto continuation lines
    regsub -all {\n\+ } $netlist " " joined
    foreach cell $cells {
        set body [t::read_text build/spice/$cell.spice]
        set count [t::occurrences $netlist $body]
        t::expect {$count == 1} "$cell: build/spice/$cell.spice is in the netlist $count times"
        foreach name {a b} {
            t::expect {[regexp -line "^x${cell}_$name .* $cell\$" $joined]} "$cell: no call x${cell}_$name"
        }
    }
}

t::check "symbol: quotes, braces, backslashes and @ in the netlist reach the deck unchanged" {
    set folder [t::tempdir]
    set library [file join $folder symbols]
    file mkdir $library
    set row [dict get $t::plan mirror_n1to4]
    set body [join [list {* odd "quoted" {braced} back\slash \\ \" \@ @name @@symname x@ $PDK_ROOT tcleval(1) \} \\} \
        ".subckt mirror_n1to4 IN OUT VSS" {R1 IN OUT {1k*2} r="a b"} ".ends mirror_n1to4" ""] \n]
    naptile::schematic::write [file join $library mirror_n1to4.sym] [naptile::symbol::text mirror_n1to4 $row $body]
    set run [t::xschem tests/cases/mirror_symbol.sch $folder $library]
    t::expect {[t::occurrences [dict get $run netlist] $body] == 1} "body changed: [dict get $run netlist]"
}

# the symbol is copied away from the build folder, so that only its own
# spice_sym_def can bring the subcircuit
t::check "symbol: a netlisted mirror_n1to4 copies 4 x 20 nA in ngspice" {
    global env
    set folder [t::tempdir]
    set library [file join $folder symbols]
    file mkdir $library
    file copy build/xschem/mirror_n1to4.sym $library
    set run [t::xschem tests/cases/mirror_symbol.sch $folder $library]
    set netlist [dict get $run netlist]
    t::expect {[dict get $run status] == 0} "xschem exit status [dict get $run status]: [dict get $run log]"
    t::expect {![string match "*IS MISSING*" $netlist]} "the symbol is missing: $netlist"

    set row [dict get $t::plan mirror_n1to4]
    set input [dict get $row current]
    set ratio [expr {double([dict get $row b]) / [dict get $row a]}]
    set lines [lrange [split [string trimright $netlist] \n] 0 end-1]
    if {[lindex [split [string trimright $netlist] \n] end] ne ".end"} {
        error "netlist does not close with .end"
    }
    lappend lines ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        "Vground ground 0 0" "Iin ground bias_in $input" \
        "Ehold held ground bias_in ground 1" "Vsense held copy_out 0" \
        ".control" "set num_threads=1" "op" "print i(vsense)" ".endc" ".end"
    set deck [file join $folder mirror_symbol_op.spice]
    naptile::schematic::write $deck [join $lines \n]\n

    t::spiceinit $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec env HOME=[file join $folder home] ngspice -b $deck 2>@1} log]
    cd $here
    if {$failed || ![regexp -line {^i\(vsense\) = ([-+0-9.eE]+)$} $log -> output]} {
        error "ngspice: [string range $log end-600 end]"
    }
    set copied [expr {$output / $input}]
    puts [format "mirror_n1to4 from its symbol: %.3f nA out for %.3f nA in, ratio %.5f against %g" \
        [expr {$output * 1e9}] [expr {$input * 1e9}] $copied $ratio]
    t::expect {abs($copied / $ratio - 1) < 1e-3} "ratio $copied, cell $ratio"
}

t::check "symbol: a symbol off the library path is netlisted as IS MISSING with exit status 0" {
    set run [t::xschem tests/cases/mirror_symbol_alone.sch [t::tempdir]]
    t::expect {[dict get $run status] == 0} "xschem exit status [dict get $run status]: [dict get $run log]"
    t::expect {[regexp -line {^\*\s+x1 -\s+mirror_n1to4\s+IS MISSING !!!!$} [dict get $run netlist]]} \
        "no IS MISSING line: [dict get $run netlist]"
}
