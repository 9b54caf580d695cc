namespace eval design {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # exact SI constants (CODATA 2018)
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23
    variable avogadro 6.02214076e23
    variable faraday [expr {$charge * $avogadro}]
    variable gas [expr {$boltzmann * $avogadro}]

    # key, unit and whether the input file must give it
    variable keys {
        iref       {A required}
        t1         {s required}
        tclk       {s required}
        cf         {F required}
        cf_low     {F required}
        full_scale {A required}
        ios        {A required}
        vagnd      {V required}
        frame      {s required}
        t_rst      {s required}
        t_d        {s required}
        noise      {A optional}
    }
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}

    # "Active CMOS Sensor Array for Electrochemical Biomolecular Detection",
    # equation (1) and section IV.D for ferrocene, section IV.B for the roughness
    variable electrons 1
    variable cell_kelvin 298.0
    variable electrode_side 100e-6
    variable targets {complementary 3.03e12 mismatch 1.59e12}
    variable scan_rates {0.072 60.0}
    variable paper {coverage 1.8e9 rate 60.0 roughness 1.5 peak 25e-12}
    # the paper prints two figures (about 25 pA), so half of the last one
    variable paper_tolerance 0.5e-12

    # iref is set at tt and 27 C
    variable reference {process tt res typical cap typical temp 27.0}
    variable kelvin 273.15

    variable probe_volts 10e-3
}

lappend auto_path [file join $design::root naptile]
package require naptile

proc design::slurp {path what} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$what $path: cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc design::decimal {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc design::inputs {path} {
    variable keys
    variable prefixes
    set values {}
    set number 0
    foreach line [split [slurp $path "input file"] \n] {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$where: expected a key, a value and a unit, got '[string trim $line]'"
        }
        lassign $fields key value unit
        if {![dict exists $keys $key]} {
            error "$where: unknown key '$key'"
        }
        if {[dict exists $values $key]} {
            error "$where: $key is given twice"
        }
        if {![decimal $value]} {
            error "$where: value '$value' of $key is not a number"
        }
        if {$value <= 0} {
            error "$where: $key must be positive, not $value"
        }
        set base [lindex [dict get $keys $key] 0]
        set prefix [string range $unit 0 end-[string length $base]]
        if {[string range $unit end-[expr {[string length $base] - 1}] end] ne $base
                || ![dict exists $prefixes $prefix]} {
            error "$where: unit '$unit' of $key is not a multiple of $base"
        }
        dict set values $key [expr {$value * [dict get $prefixes $prefix]}]
    }
    dict for {key spec} $keys {
        if {[lindex $spec 1] eq "required" && ![dict exists $values $key]} {
            error "$path: no $key"
        }
    }
    return $values
}

# [[corner]] blocks of name, process, vdd, temp and the optional res and cap
proc design::corners {path} {
    set corners {}
    set corner {}
    set number 0
    # a last header closes the last block
    set lines [split [slurp $path "corner file"] \n]
    lappend lines {[[corner]]}
    foreach line $lines {
        incr number
        set where "$path line $number"
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[corner\]\]\s*(#.*)?$} $line]} {
            if {[dict size $corner]} {
                foreach key {name process vdd temp} {
                    if {![dict exists $corner $key]} {
                        error "$path line [dict get $corner line]: corner has no $key"
                    }
                }
                foreach key {res cap} {
                    if {![dict exists $corner $key]} {
                        dict set corner $key typical
                    }
                }
                foreach other $corners {
                    if {[dict get $other name] eq [dict get $corner name]} {
                        error "$path line [dict get $corner line]: corner [dict get $corner name] is given twice"
                    }
                }
                lappend corners $corner
            }
            set corner [dict create file $path line $number]
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*("[^"]*"|\S+)\s*(#.*)?$} $line -> key value]} {
            error "$where: cannot read '[string trim $line]'"
        }
        if {![dict exists $corner line]} {
            error "$where: $key lies outside a \[\[corner\]\] block"
        }
        if {[dict exists $corner $key]} {
            error "$where: $key is given twice"
        }
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"(\w+)"$} $value -> value]} {
                    error "$where: $key must be a quoted word, not $value"
                }
                if {$key in {res cap} && $value ni {high low}} {
                    error "$where: $key must be \"high\" or \"low\", not \"$value\""
                }
            }
            vdd - temp {
                if {![decimal $value]} {
                    error "$where: $key '$value' is not a number"
                }
                set value [expr {double($value)}]
            }
            default {
                error "$where: unknown key '$key'"
            }
        }
        dict set corner $key $value
    }
    if {[llength $corners] == 0} {
        error "corner file $path: no corners"
    }
    return $corners
}

proc design::same {one other} {
    foreach key {process res cap} {
        if {[dict get $one $key] ne [dict get $other $key]} {
            return 0
        }
    }
    foreach key {temp vdd} {
        if {[dict get $one $key] != [dict get $other $key]} {
            return 0
        }
    }
    return 1
}

proc design::describe {corner} {
    set text "[dict get $corner name] (process [dict get $corner process], [format %g [dict get $corner temp]] C"
    foreach key {res cap} {
        if {[dict get $corner $key] ne "typical"} {
            append text ", $key [dict get $corner $key]"
        }
    }
    return "$text, vdd [format %g [dict get $corner vdd]] V)"
}

# kit libraries

proc design::kit {args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A {*}$args]
}

proc design::shown {path} {
    global env
    set top [file normalize $env(PDK_ROOT)]
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} {
        return [string range $path [string length $top/] end]
    }
    return $path
}

# lines of one .lib section, with every include made absolute
proc design::section {library name} {
    set lines {}
    set inside 0
    foreach line [split [slurp $library "kit library"] \n] {
        if {!$inside} {
            set inside [regexp -nocase "^\\s*\\.lib\\s+[string map {. \\.} $name]\\s*$" $line]
            continue
        }
        if {[regexp -nocase {^\s*\.endl} $line]} {
            return $lines
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set line ".include \"[file normalize [file join [file dirname $library] $file]]\""
        }
        lappend lines $line
    }
    error "kit library [shown $library] has no section '$name'"
}

# a process section with the r+c files swapped in the way that the kit's
# two-letter sections (hh, hl, lh, ll) differ from its tt section
proc design::models {library process res cap} {
    set lines [section $library $process]
    if {$res eq "typical" && $cap eq "typical"} {
        return $lines
    }
    if {"typical" in [list $res $cap]} {
        error "kit library [shown $library] has no section for res $res with cap $cap"
    }
    set code [string index $res 0][string index $cap 0]
    set typical [section $library tt]
    set donor [section $library $code]
    if {[llength $typical] != [llength $donor]} {
        error "sections tt and $code of [shown $library] do not line up"
    }
    set swaps {}
    foreach one $typical other $donor {
        if {$one ne $other} {
            dict set swaps $one $other
        }
    }
    if {[dict size $swaps] == 0} {
        error "sections tt and $code of [shown $library] do not differ"
    }
    set result {}
    set used {}
    foreach line $lines {
        if {[dict exists $swaps $line]} {
            lappend used $line
            set line [dict get $swaps $line]
        }
        lappend result $line
    }
    if {[llength [lsort -unique $used]] != [dict size $swaps]} {
        error "section $process of [shown $library] does not select its r+c files as tt does"
    }
    return $result
}

# statements of every file that the section's includes pull in, with
# continuations joined and comments dropped, each as its path and text
proc design::statements {lines} {
    set seen {}
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            pull $file seen result
        }
    }
    return $result
}

proc design::pull {path seen_name result_name} {
    upvar 1 $seen_name seen $result_name result
    set path [file normalize $path]
    if {$path in $seen} {
        return
    }
    lappend seen $path
    set joined {}
    foreach line [split [slurp $path "kit model file"] \n] {
        set line [string trim [regsub {;.*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    foreach statement $joined {
        lappend result [list $path $statement]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $statement -> file]} {
            pull [file join [file dirname $path] $file] seen result
        }
    }
}

proc design::words {statement} {
    regsub -all {\{[^{}]*\}} $statement {{}} statement
    regsub -all {\s*=\s*} $statement = statement
    set words {}
    foreach word [regexp -all -inline {\S+} $statement] {
        if {[string first = $word] < 0} {
            lappend words $word
        }
    }
    return $words
}

proc design::parameter {statement key} {
    if {[regexp -nocase "(^|\\s)$key\\s*=\\s*(\\{\[^{}\]*\\}|\[^\\s{}\]+)" $statement -> - value]} {
        return $value
    }
    return ""
}

# body resistor of a kit device, found by following the subcircuit
# from the device name down to its instance named rbody
proc design::card {statements device} {
    set name $device
    for {set depth 0} {$depth < 4} {incr depth} {
        set bodies {}
        set body {}
        set inside 0
        foreach entry $statements {
            lassign $entry path statement
            if {!$inside} {
                if {[regexp -nocase {^\.subckt\s+(\S+)} $statement -> defined] && [string equal -nocase $defined $name]} {
                    set inside 1
                    set file $path
                    set body {}
                }
                continue
            }
            if {[regexp -nocase {^\.ends} $statement]} {
                lappend bodies $file $body
                set inside 0
                continue
            }
            lappend body $statement
        }
        if {[llength $bodies] == 0} {
            error "no subcircuit $name in the kit's models of $device"
        }
        if {[llength $bodies] > 2} {
            error "subcircuit $name is defined more than once in the kit's models of $device ([join [lmap {file body} $bodies {shown $file}] {, }])"
        }
        lassign $bodies file body
        set next {}
        foreach statement $body {
            set words [words $statement]
            if {[string equal -nocase [lindex $words 0] rbody]} {
                set values [dict create file $file behavioural [regexp -nocase {v\(} $statement] model ""]
                foreach key {tc1 tc2 tnom} {
                    dict set values $key [parameter $statement $key]
                    dict set values ${key}_on [expr {[dict get $values $key] eq "" ? "" : "instance"}]
                }
                if {[llength $words] >= 4} {
                    set model [lindex $words 3]
                    dict set values model $model
                    foreach other $body {
                        if {[regexp -nocase "^\\.model\\s+$model\\s+r\\M" $other]} {
                            foreach key {tc1 tc2 tnom} {
                                if {[dict get $values $key] eq ""} {
                                    dict set values $key [parameter $other $key]
                                    dict set values ${key}_on [expr {[dict get $values $key] eq "" ? "" : "model $model"}]
                                }
                            }
                        }
                    }
                }
                if {[dict get $values tc1] eq ""} {
                    error "body of $name in [shown $file] has no tc1"
                }
                return $values
            }
            if {[string match -nocase x* [lindex $words 0]]} {
                set next [lindex $words end]
            }
        }
        if {$next eq ""} {
            error "subcircuit $name in [shown $file] has neither a body resistor nor a subcircuit"
        }
        set name $next
    }
    error "$device: no body resistor within four subcircuit levels"
}

proc design::cards {device} {
    set cards {}
    foreach {name folder} {continuous combined base ngspice} {
        set library [kit libs.tech $folder sky130.lib.spice]
        set card [card [statements [section $library tt]] $device]
        dict set card library [shown $library]
        dict set cards $name $card
    }
    return $cards
}

# the segment of the library's res_xhigh cell, from its own schematic writer
proc design::segment {table} {
    set row [dict get [naptile::sizes::read $table] res_xhigh]
    foreach line [split [naptile::schematic::res res_xhigh $row] \n] {
        if {[regexp {^XR\d+ R0 \S+ SUB (\S+) L=(\S+)$} $line -> model length]} {
            return [dict create model $model l $length w [dict get $row w]]
        }
    }
    error "$table: no segment from R0 in the schematic of res_xhigh"
}

# simulation

proc design::groups {corners} {
    variable reference
    set groups [list [list [dict get $reference process] [dict get $reference res] [dict get $reference cap]]]
    foreach corner $corners {
        lappend groups [list [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    }
    return [lsort -unique $groups]
}

proc design::deck {group temperatures segment cards} {
    variable probe_volts
    lassign $group process res cap
    set library [kit libs.tech combined sky130.lib.spice]
    set lines [list "* [dict get $segment model] L=[dict get $segment l] at $process, res $res, cap $cap"]
    lappend lines {*}[models $library $process $res $cap]
    lappend lines "Vprobe head 0 dc $probe_volts" \
        "Xprobe head 0 0 [dict get $segment model] L=[dict get $segment l]"
    set printed {}
    dict for {name card} $cards {
        foreach key {tc1 tc2 tnom} {
            set value [dict get $card $key]
            if {$value ne ""} {
                if {[string index $value 0] ne "\{"} {
                    set value "{$value}"
                }
                lappend lines "V${name}_$key ${name}_$key 0 dc $value"
                lappend printed "v(${name}_$key)"
            }
        }
    }
    lappend lines .control "set num_threads=1"
    foreach temperature $temperatures {
        lappend lines "option temp = $temperature" op \
            "let ohm = -v(head) / i(vprobe)" "print ohm"
    }
    if {[llength $printed]} {
        lappend lines "print [join $printed]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc design::parse {log group temperatures cards} {
    set ohms {}
    set simulator ""
    set temperature ""
    set values {}
    foreach line [split $log \n] {
        if {[regexp {TEMP = ([-+0-9.eE]+) and TNOM = ([-+0-9.eE]+)} $line -> temperature tnom]} {
            set simulator $tnom
        } elseif {[regexp {^ohm = ([-+0-9.eE]+)$} $line -> value]} {
            if {$temperature eq ""} {
                error "ngspice printed a resistance of $group before any temperature"
            }
            lappend ohms $temperature $value
            set temperature ""
        } elseif {[regexp {^v\((\w+)_(tc1|tc2|tnom)\) = ([-+0-9.eE]+)$} $line -> name key value]} {
            dict set values $name $key $value
        }
    }
    if {[llength $ohms] != 2 * [llength $temperatures]} {
        error "ngspice printed [expr {[llength $ohms] / 2}] resistances of $group, expected [llength $temperatures]:\n[string range $log end-600 end]"
    }
    set result [dict create tnom $simulator ohm {}]
    foreach temperature $temperatures {done value} $ohms {
        if {abs($done - $temperature) > 1e-6} {
            error "ngspice ran $group at $done C, expected $temperature C"
        }
        dict set result ohm $temperature $value
    }
    dict for {name card} $cards {
        foreach key {tc1 tc2 tnom} {
            if {[dict get $card $key] ne "" && ![dict exists $values $name $key]} {
                error "ngspice did not evaluate $key of the $name card for $group"
            }
            if {[dict get $card $key] eq ""} {
                dict set values $name $key ""
            }
        }
    }
    dict set result cards $values
    return $result
}

# one ngspice run for each group of process, res and cap, side by side
proc design::simulate {folder groups temperatures segment cards} {
    file mkdir $folder
    set runs {}
    foreach group $groups {
        set path [file join $folder [join $group _].sp]
        set channel [open $path w]
        puts -nonewline $channel [deck $group $temperatures $segment $cards]
        close $channel
        lappend runs $group [open [list | ngspice -b $path 2>@1] r]
    }
    set result {}
    set failures {}
    foreach {group channel} $runs {
        set log [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on $group: [string range $log end-600 end]"
            continue
        }
        dict set result $group [parse $log $group $temperatures $cards]
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $result
}

# figures

proc design::peak {coverage rate {roughness 1.0}} {
    variable electrons
    variable faraday
    variable gas
    variable cell_kelvin
    variable electrode_side
    variable avogadro
    set area [expr {$roughness * $electrode_side ** 2}]
    set surface [expr {$coverage * 1e4 / $avogadro}]
    return [expr {$electrons ** 2 * $faraday ** 2 * $rate * $area * $surface / (4 * $gas * $cell_kelvin)}]
}

proc design::point {inputs} {
    variable boltzmann
    dict with inputs {}
    set lsb [expr {$iref * $tclk / $t1}]
    set swing [expr {$full_scale * $t1 / $cf}]
    set swing_low [expr {($full_scale + $ios) * $t1 / $cf_low}]
    set largest [expr {max($swing, $swing_low)}]
    set quantization [expr {$lsb / sqrt(12)}]
    set figures [dict create \
        lsb $lsb \
        full_scale_count [expr {$full_scale / $lsb}] \
        t2_full_scale [expr {$full_scale / $iref * $t1}] \
        swing $swing \
        swing_cap_low $swing_low \
        vint_low [expr {$vagnd - $largest}] \
        vint_high [expr {$vagnd + $largest}] \
        slope [expr {$iref / $cf}] \
        slope_count [expr {$iref / $cf * $tclk}] \
        ktc [expr {sqrt($boltzmann * 300.0 / $cf)}] \
        quantization $quantization \
        noise_floor [expr {[info exists noise] ? max($quantization, $noise) : $quantization}] \
        noise_measured [info exists noise]]
    return $figures
}

proc design::peaks {figures} {
    variable targets
    variable scan_rates
    set rows {}
    foreach rate $scan_rates {
        dict for {target coverage} $targets {
            set current [peak $coverage $rate]
            lappend rows [dict create target $target coverage $coverage rate $rate current $current \
                lsb [expr {$current / [dict get $figures lsb]}] \
                floor [expr {$current / [dict get $figures noise_floor]}]]
        }
    }
    return $rows
}

# resistance of a group at a temperature, as simulated or with a card's
# temperature coefficients on the simulated value at the card's tnom
proc design::ohms {simulated group temperature way} {
    set run [dict get $simulated $group]
    if {$way eq "simulated"} {
        if {![dict exists $run ohm $temperature]} {
            error "no simulation of $group at $temperature C"
        }
        return [dict get $run ohm $temperature]
    }
    set card [dict get $run cards $way]
    set tnom [dict get $card tnom]
    if {$tnom eq ""} {
        set tnom [dict get $run tnom]
    }
    set base ""
    dict for {done value} [dict get $run ohm] {
        if {abs($done - $tnom) < 1e-6} {
            set base $value
        }
    }
    if {$base eq ""} {
        error "no simulation of $group at the $way card's tnom of $tnom C"
    }
    set tc2 [dict get $card tc2]
    if {$tc2 eq ""} {
        set tc2 0.0
    }
    set delta [expr {$temperature - $tnom}]
    return [expr {$base * (1 + [dict get $card tc1] * $delta + $tc2 * $delta ** 2)}]
}

proc design::ways {cards} {
    return [list simulated {*}[dict keys $cards]]
}

proc design::study {inputs full ci simulated cards} {
    variable reference
    variable kelvin
    variable paper
    variable paper_tolerance
    set figures [point $inputs]
    set failures {}

    set case [peak [dict get $paper coverage] [dict get $paper rate] [dict get $paper roughness]]
    if {abs($case - [dict get $paper peak]) > $paper_tolerance} {
        lappend failures [format "the paper's case of section IV.D gives %.2f pA, not within %.1f pA of its %.0f pA" \
            [expr {$case * 1e12}] [expr {$paper_tolerance * 1e12}] [expr {[dict get $paper peak] * 1e12}]]
    }

    set ways [ways $cards]
    set key [list [dict get $reference process] [dict get $reference res] [dict get $reference cap]]
    set rows {}
    foreach corner $full {
        set group [list [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
        set temperature [dict get $corner temp]
        set row [dict create corner $corner ohm [ohms $simulated $group $temperature simulated]]
        foreach way $ways {
            set ratio [expr {[ohms $simulated $key [dict get $reference temp] $way] / [ohms $simulated $group $temperature $way]}]
            set iref [expr {[dict get $inputs iref] * ($temperature + $kelvin) / ([dict get $reference temp] + $kelvin) * $ratio}]
            set t2 [expr {([dict get $inputs full_scale] + [dict get $inputs ios]) / $iref * [dict get $inputs t1]}]
            set margin [expr {[dict get $inputs frame] - [dict get $inputs t_rst] - [dict get $inputs t1] - [dict get $inputs t_d] - $t2}]
            dict set row $way [dict create iref $iref t2 $t2 margin $margin]
            if {$margin < 0} {
                lappend failures [format "frame margin at %s is %.2f us %s" \
                    [describe $corner] [expr {$margin * 1e6}] [label $way]]
            }
        }
        lappend rows $row
    }

    set extremes {}
    set missing {}
    foreach way $ways {
        set irefs {}
        foreach row $rows {
            lappend irefs [dict get $row $way iref]
        }
        set worst [lindex [lsort -real -index 1 [lmap row $rows {list [dict get $row corner name] [dict get $row $way margin]}]] 0]
        dict set extremes $way worst $worst
        foreach {end value} [list lowest [::tcl::mathfunc::min {*}$irefs] highest [::tcl::mathfunc::max {*}$irefs]] {
            set ends {}
            foreach row $rows {
                if {abs([dict get $row $way iref] / $value - 1) < 1e-6} {
                    lappend ends [dict get $row corner]
                }
            }
            dict set extremes $way $end $ends
            set held 0
            foreach corner $ends {
                foreach other $ci {
                    if {[same $corner $other]} {
                        set held 1
                    }
                }
            }
            if {!$held} {
                dict lappend missing [list $end [join [lmap corner $ends {describe $corner}] { or }]] [label $way]
            }
        }
    }
    dict for {key labels} $missing {
        lassign $key end corners
        lappend failures "[dict get [lindex $ci 0] file] lacks $corners, the $end Iref of [dict get [lindex $full 0] file] [join $labels {, }]"
    }

    return [dict create inputs $inputs figures $figures peaks [peaks $figures] paper_case $case \
        rows $rows extremes $extremes simulated $simulated cards $cards failures $failures]
}

proc design::label {way} {
    if {$way eq "simulated"} {
        return "by the simulator"
    }
    return "by the $way card's tc1 and tc2"
}

# report

proc design::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc design::current {amperes} {
    if {abs($amperes) < 1e-9} {
        return [format "%.2f pA" [expr {$amperes * 1e12}]]
    }
    return [format "%.2f nA" [expr {$amperes * 1e9}]]
}

proc design::report {result} {
    variable paper
    variable paper_tolerance
    set figures [dict get $result figures]
    set cards [dict get $result cards]
    set simulated [dict get $result simulated]
    set ways [ways $cards]
    set out {}

    lappend out "design point" ""
    foreach {name value} [list \
        lsb_pa [format %.2f [expr {[dict get $figures lsb] * 1e12}]] \
        full_scale_count [format %.2f [dict get $figures full_scale_count]] \
        t2_full_scale_us [format %.2f [expr {[dict get $figures t2_full_scale] * 1e6}]] \
        swing_v [format %.4f [dict get $figures swing]] \
        swing_cap_low_v [format %.4f [dict get $figures swing_cap_low]] \
        vint_low_v [format %.4f [dict get $figures vint_low]] \
        vint_high_v [format %.4f [dict get $figures vint_high]] \
        slope_mv_per_us [format %.3f [expr {[dict get $figures slope] * 1e-3}]] \
        slope_mv_per_count [format %.3f [expr {[dict get $figures slope_count] * 1e3}]] \
        ktc_uv_rms [format %.2f [expr {[dict get $figures ktc] * 1e6}]] \
        quantization_pa_rms [format %.2f [expr {[dict get $figures quantization] * 1e12}]] \
        noise_floor_pa_rms [format %.2f [expr {[dict get $figures noise_floor] * 1e12}]]] {
        lappend out "$name = $value"
    }
    if {[dict get $figures noise_measured]} {
        lappend out "" "The noise floor is the larger of the quantization noise and the measured input-referred noise."
    } else {
        lappend out "" "The noise row is not measured, so the noise floor is the quantization noise alone."
    }

    lappend out "" "ferrocene peaks by equation (1), n = 1, T = 298 K, A = (100 um)^2" ""
    set rows {}
    foreach row [dict get $result peaks] {
        lappend rows [list [dict get $row target] [format %.3g [dict get $row coverage]] \
            [format %g [dict get $row rate]] [current [dict get $row current]] \
            [format %.3f [dict get $row lsb]] [format %.3f [dict get $row floor]]]
    }
    lappend out [table {target "coverage (cm^-2)" "scan rate (V/s)" peak LSB "peak / noise floor"} $rows] ""
    foreach row [dict get $result peaks] {
        set rate [dict get $row rate]
        set tag [expr {$rate < 1 ? "[format %g [expr {$rate * 1e3}]]mv" : "[format %g $rate]v"}]
        set current [dict get $row current]
        if {$current < 1e-9} {
            lappend out "peak_[dict get $row target]_${tag}_pa = [format %.3f [expr {$current * 1e12}]]"
        } else {
            lappend out "peak_[dict get $row target]_${tag}_na = [format %.3f [expr {$current * 1e9}]]"
        }
    }
    lappend out "paper_case_pa = [format %.3f [expr {[dict get $result paper_case] * 1e12}]]"
    lappend out "" [format "The paper's own case (section IV.D, %g cm^-2 at %g V/s with a roughness factor of %g) is about %.0f pA, and the script holds it to within %.1f pA." \
        [dict get $paper coverage] [dict get $paper rate] [dict get $paper roughness] \
        [expr {[dict get $paper peak] * 1e12}] [expr {$paper_tolerance * 1e12}]]

    lappend out "" "body of res_xhigh_po in the kit's cards" ""
    set rows {}
    dict for {name card} $cards {
        set tnom [expr {[dict get $card tnom] eq "" ? "not given" : [dict get $card tnom]}]
        set on [lsort -unique [lmap key {tc1 tc2} {dict get $card ${key}_on}]]
        lappend rows [list $name [dict get $card library] [shown [dict get $card file]] \
            [expr {[dict get $card behavioural] ? "behavioural" : "linear"}] [join $on {, }] \
            [dict get $card tc1] [dict get $card tc2] $tnom]
    }
    lappend out [table {card library file body "tc on" tc1 tc2 tnom} $rows]

    set temperatures [lsort -real -unique [concat {*}[lmap {group run} $simulated {dict keys [dict get $run ohm]}]]]
    lappend out "" "simulated resistance (kohm) and each card's tc1 (1/K) at the group's parameters" ""
    set rows {}
    dict for {group run} $simulated {
        set row $group
        foreach temperature $temperatures {
            lappend row [format %.4f [expr {[dict get $run ohm $temperature] / 1e3}]]
        }
        foreach name [dict keys $cards] {
            lappend row [format %.3e [dict get $run cards $name tc1]]
        }
        lappend row [format %g [dict get $run tnom]]
        lappend rows $row
    }
    lappend out [table [list process res cap {*}[lmap value $temperatures {format "%g C" $value}] \
        {*}[lmap name [dict keys $cards] {format "tc1 %s" $name}] "ngspice tnom (C)"] $rows]
    set run [dict get $simulated {tt typical typical}]
    set cold [lindex $temperatures 0]
    set hot [lindex $temperatures end]
    set apparent [expr {([dict get $run ohm $hot] / [dict get $run ohm $cold] - 1) / ($hot - $cold)}]
    lappend out "" "simulated_tc_tt_per_k = [format %.3e $apparent]"

    lappend out "" "Iref (nA) at the corners of the full set" ""
    set rows {}
    foreach row [dict get $result rows] {
        set corner [dict get $row corner]
        set line [list [dict get $corner name] [dict get $corner process] [format %g [dict get $corner temp]] \
            [dict get $corner res] [dict get $corner cap] [format %.4f [expr {[dict get $row ohm] / 1e3}]]]
        foreach way $ways {
            lappend line [format %.3f [expr {[dict get $row $way iref] * 1e9}]]
        }
        lappend rows $line
    }
    lappend out [table [list corner process "temp (C)" res cap "R simulated (kohm)" {*}$ways] $rows]

    lappend out "" "t2 at full scale with IOS and the frame margin (us)" ""
    set rows {}
    foreach row [dict get $result rows] {
        set line [list [dict get $row corner name]]
        foreach key {t2 margin} {
            foreach way $ways {
                lappend line [format %.2f [expr {[dict get $row $way $key] * 1e6}]]
            }
        }
        lappend rows $line
    }
    lappend out [table [list corner {*}[lmap way $ways {format "t2 %s" $way}] \
        {*}[lmap way $ways {format "margin %s" $way}]] $rows] ""

    set extremes [dict get $result extremes]
    foreach way $ways {
        lassign [dict get $extremes $way worst] name margin
        lappend out "frame_margin_worst_${way}_us = [format %.3f [expr {$margin * 1e6}]]" \
            "frame_margin_worst_${way}_corner = $name"
    }
    foreach way $ways {
        foreach end {lowest highest} {
            set names [lmap corner [dict get $extremes $way $end] {dict get $corner name}]
            set value [lindex [lmap row [dict get $result rows] {
                if {[dict get $row corner name] ne [lindex $names 0]} continue
                dict get $row $way iref
            }] 0]
            lappend out "iref_${end}_${way}_na = [format %.3f [expr {$value * 1e9}]]" \
                "iref_${end}_${way}_corner = [join $names ,]"
        }
    }
    return [join $out \n]
}

# the cards and one simulation of every group of the full set
proc design::measure {full folder} {
    variable root
    variable reference
    set segment [segment [file join $root primitives sizes.tbl]]
    set cards [cards [dict get $segment model]]
    set temperatures [list [dict get $reference temp]]
    foreach corner $full {
        lappend temperatures [dict get $corner temp]
    }
    dict for {name card} $cards {
        if {[decimal [dict get $card tnom]]} {
            lappend temperatures [expr {double([dict get $card tnom])}]
        }
    }
    set temperatures [lsort -real -unique $temperatures]
    set simulated [simulate $folder [groups $full] $temperatures $segment $cards]
    return [dict create cards $cards simulated $simulated]
}

proc design::run {input full_path ci_path} {
    variable root
    set inputs [inputs $input]
    set full [corners $full_path]
    set ci [corners $ci_path]
    set measured [measure $full [file join $root build design_point]]
    return [study $inputs $full $ci [dict get $measured simulated] [dict get $measured cards]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/design_point.tcl ?inputs? ?full corners? ?ci corners?"
        exit 2
    }
    set arguments [lrange [concat $argv [lrange {scripts/design_point.in signoff/corners-full.toml signoff/corners-ci.toml} [llength $argv] end]] 0 2]
    if {[catch {design::run {*}$arguments} result]} {
        puts stderr "design_point: $result"
        exit 1
    }
    puts [design::report $result]
    if {[llength [dict get $result failures]]} {
        foreach failure [dict get $result failures] {
            puts stderr "design_point: $failure"
        }
        exit 1
    }
}
