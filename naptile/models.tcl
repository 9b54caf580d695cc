# MOS model cards of the kit, read from the library that the benches load,
# and the sizes that they cover at every process corner

namespace eval naptile::models {
    # size-dependent parameters on whose binned value ngspice's BSIM4 check
    # stops, with the default of a card that leaves one out. u0 is checked
    # at the simulation temperature, where it keeps its sign. vsat is also
    # checked there and is not followed, because it depends on the
    # temperature.
    variable checks {
        pclm  {> 0}  1.3
        drout {>= 0} 0.56
        dsub  {>= 0} 0.56
        delta {>= 0} 0.01
        u0    {> 0}  {nmos 0.067 pmos 0.025}
    }
    variable geometry {
        lint 0 wint 0 ll 0 lw 0 lwl 0 wl 0 ww 0 wwl 0
        lln 1 lwn 1 wln 1 wwn 1 xl 0 xw 0 binunit 1
    }
    variable files {}
    variable libraries {}
    variable params {}
    variable known {}
    variable faults {}
    variable spans {}
    variable edges {}
}

namespace eval naptile::models::tcl::mathfunc {}

# statistical functions at their mean, as with the Monte Carlo switches off
proc naptile::models::tcl::mathfunc::agauss {mean spread sigmas} {
    return $mean
}

proc naptile::models::tcl::mathfunc::gauss {mean spread sigmas} {
    return $mean
}

proc naptile::models::root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    if {[info exists ::PDK_ROOT] && $::PDK_ROOT ne ""} {
        return $::PDK_ROOT
    }
    error "PDK_ROOT is not set, so the MOS models cannot be read"
}

proc naptile::models::library {} {
    return [file join [root] [lindex $naptile::kit::names 0] $naptile::kit::library]
}

# value of a SPICE number such as 1.0u or 8E-6, or "" for other text
proc naptile::models::number {text} {
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])[a-z]*$} $text -> mantissa suffix]} {
        return ""
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6}
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# value of a plain number as ngspice's INPevaluate reads it, or "" for
# other text. The digits are summed as a whole number and scaled by a power
# of ten, which can miss the nearest double by an ulp.
proc naptile::models::spice_number {text} {
    if {![regexp -nocase {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[ed]([-+]?[0-9]+))?$} $text -> sign whole fraction power]
            || "$whole$fraction" eq ""} {
        return ""
    }
    set mantissa 0.0
    foreach digit [split $whole$fraction ""] {
        set mantissa [expr {10 * $mantissa + $digit}]
    }
    set exponent [expr {($power eq "" ? 0 : [scan $power %d]) - [string length $fraction]}]
    return [expr {($sign eq "-" ? -1 : 1) * $mantissa * pow(10.0, $exponent)}]
}

# a double rounded to single precision, as a C cast to float rounds it
proc naptile::models::single {value} {
    binary scan [binary format f $value] f rounded
    return $rounded
}

# directives of one file, by section ("" outside any .lib section): include,
# lib, param and option, and the subcircuits named in wanted with their
# device line, parameters and cards
proc naptile::models::parse {path wanted} {
    variable files
    if {[dict exists $files $path]} {
        return [dict get $files $path]
    }
    if {[catch {open $path r} channel]} {
        error "model file $path cannot be read"
    }
    set text [read $channel]
    close $channel

    # comments out, continuations joined, then only directive and MOS lines
    regsub -all -line {^[ \t]*\*.*$} $text "" text
    regsub -all {\n[ \t\n]*\+} $text " " text
    set lines [lsearch -all -inline -regexp [split $text \n] {^[ \t]*[.mM]}]

    set sections [dict create "" {}]
    set section ""
    set subckt ""
    foreach line $lines {
        set line [string trim $line]
        regexp {^(\S+)\s*} $line head directive
        set directive [string tolower $directive]
        set rest [string range $line [string length $head] end]
        regexp {^(\S*)\s*(\S*)} $rest -> first second
        if {$subckt ne ""} {
            switch -glob -- $directive {
                .model {
                    # name = value pairs as a list of names and values
                    regsub -all {\s*=\s*} [string tolower $rest] " " card
                    if {[catch {lrange $card 2 end} pairs] || [llength $pairs] % 2} {
                        error "model file $path: card $first cannot be read"
                    }
                    dict lappend body cards [string tolower [list $first $second]] [dict create {*}$pairs]
                }
                .param {
                    dict set body params [dict merge [dict get $body params] [pairs [regsub {;.*$} $rest ""]]]
                }
                .ends {
                    dict lappend sections $section [list subckt $subckt $body]
                    set subckt ""
                }
                m* {
                    dict set body device [string trim $line]
                }
            }
            continue
        }
        switch -- $directive {
            .include - .inc {
                dict lappend sections $section [list include [string trim $first {"'}]]
            }
            .lib {
                if {$second eq ""} {
                    set section [string tolower $first]
                } else {
                    dict lappend sections $section [list lib [string trim $first {"'}] [string tolower $second]]
                }
            }
            .endl {
                set section ""
            }
            .param {
                dict lappend sections $section [list param [regsub {;.*$} $rest ""]]
            }
            .option - .options {
                dict lappend sections $section [list option [pairs [regsub {;.*$} $rest ""]]]
            }
            .subckt {
                set name [string tolower $first]
                if {$name in $wanted} {
                    set subckt $name
                    set body [dict create cards {} params {} device ""]
                }
            }
        }
    }
    dict set files $path $sections
    return $sections
}

# name = value pairs of a .param or .option line, names in lower case; a
# value runs up to the next name
proc naptile::models::pairs {text} {
    set pairs {}
    set marks [regexp -all -indices -inline {([A-Za-z_]\w*)\s*=} $text]
    set count [expr {[llength $marks] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $marks [expr {2 * $i}]] start after
        lassign [lindex $marks [expr {2 * $i + 1}]] from to
        set end [expr {$i + 1 < $count ? [lindex $marks [expr {2 * $i + 2}] 0] - 1 : [string length $text] - 1}]
        dict set pairs [string tolower [string range $text $from $to]] [string trim [string range $text [expr {$after + 1}] $end]]
    }
    return $pairs
}

# params, options and wanted subcircuits that a section of a file loads, in order
proc naptile::models::walk {path section wanted {depth 0}} {
    if {$depth > 20} {
        error "model file $path: includes nested more than 20 deep"
    }
    set sections [parse $path $wanted]
    if {![dict exists $sections $section]} {
        error "model file $path has no section $section"
    }
    set folder [file dirname $path]
    set items {}
    foreach item [dict get $sections $section] {
        switch -- [lindex $item 0] {
            include {
                lappend items {*}[walk [file join $folder [lindex $item 1]] "" $wanted [expr {$depth + 1}]]
            }
            lib {
                lappend items {*}[walk [file join $folder [lindex $item 1]] [lindex $item 2] $wanted [expr {$depth + 1}]]
            }
            default {
                lappend items $item
            }
        }
    }
    return $items
}

# value of a global parameter of the corner being read: the last .param
# line that sets it wins
proc naptile::models::parameter {name} {
    variable params
    variable known
    if {[dict exists $known $name]} {
        return [dict get $known $name]
    }
    for {set i [expr {[llength $params] - 1}]} {$i >= 0} {incr i -1} {
        set line [lindex $params $i]
        if {[regexp -nocase "(^|\\W)$name\\s*=" $line]} {
            set pairs [pairs $line]
            if {[dict exists $pairs $name]} {
                set value [evaluate [dict get $pairs $name] {}]
                dict set known $name $value
                return $value
            }
        }
    }
    error "parameter $name is not defined"
}

# value of a SPICE expression, its names looked up in local, then among
# the global parameters
proc naptile::models::evaluate {text local {depth 0}} {
    set value [number $text]
    if {$value ne ""} {
        return $value
    }
    if {$depth > 20} {
        error "parameters nested more than 20 deep in '$text'"
    }
    set rest [string map {\{ " " \} " " \" " " ' " " ^ **} $text]
    if {[regexp {[][$\\]} $rest]} {
        error "expression '$text' cannot be read"
    }
    set out ""
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][\w]*)(\s*\()?} $rest token name call]} {
            set name [string tolower $name]
            if {$call ne ""} {
                if {$name ni {agauss gauss exp sqrt log abs min max pow}} {
                    error "function $name in '$text' is not known"
                }
                append out "$name\("
            } elseif {[dict exists $local $name]} {
                append out ([evaluate [dict get $local $name] $local [expr {$depth + 1}]])
            } elseif {[catch {parameter $name} value]} {
                error "$value, so '$text' cannot be evaluated"
            } else {
                append out ($value)
            }
        } elseif {[regexp -nocase {^[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?[a-z]*} $rest token]} {
            set value [number $token]
            if {$value eq ""} {
                error "number $token in '$text' cannot be read"
            }
            append out "($value)"
        } else {
            set token [string index $rest 0]
            append out $token
        }
        set rest [string range $rest [string length $token] end]
    }
    if {[catch {namespace eval [namespace current] [list expr $out]} value]} {
        error "expression '$text' cannot be evaluated: $value"
    }
    return [expr {double($value)}]
}

# the bins of one subcircuit at one corner, in the order of the file, each
# with its limits and the numbers that the checks need
proc naptile::models::bins {name body corner} {
    variable checks
    variable geometry
    set device [regexp -all -inline {\S+} [dict get $body device]]
    if {[llength $device] < 6} {
        error "$name has no MOS device line at corner $corner"
    }
    set base [string tolower [lindex $device 5]]
    # the instance's own sizes are left out, so that a card value that
    # depends on them fails rather than taking the subcircuit's defaults
    set local [dict remove [dict get $body params] l w nf mult]
    set bins {}
    foreach {head card} [dict get $body cards] {
        lassign $head card_name type
        set card_name [string tolower $card_name]
        if {![regexp {^(.+)\.[0-9]+$} $card_name -> card_base] || $card_base ne $base} {
            continue
        }
        set type [string tolower $type]
        set where "card $card_name of $name at corner $corner"
        set level [expr {[dict exists $card level] ? [evaluate [dict get $card level] $local] : 1}]
        if {$level != 14 && $level != 54} {
            error "$where is not BSIM4 (level 14 or 54), whose checks the reader knows"
        }
        set bin [dict create name $card_name]
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $card $key]} {
                error "$where has no $key"
            }
            set text [dict get $card $key]
            set value [spice_number $text]
            if {$value eq ""} {
                error "$where gives $key as '$text', not as a number that ngspice's binning reads"
            }
            dict set bin $key [evaluate $text $local]
            dict set bin ${key}_single [single $value]
        }
        foreach {key default} $geometry {
            dict set bin $key [expr {[dict exists $card $key] ? [evaluate [dict get $card $key] $local] : $default}]
        }
        foreach {key relation default} $checks {
            if {[dict exists $card $key]} {
                set default [evaluate [dict get $card $key] $local]
            } elseif {$key eq "dsub"} {
                set default [dict get $bin drout]
            } elseif {[llength $default] > 1} {
                set default [dict get $default $type]
            }
            dict set bin $key $default
            foreach prefix {l w p} {
                set binned $prefix$key
                dict set bin $binned [expr {[dict exists $card $binned] ? [evaluate [dict get $card $binned] $local] : 0.0}]
            }
        }
        lappend bins $bin
    }
    if {![llength $bins]} {
        error "$name has no model bins ($base.N cards with lmin, lmax, wmin and wmax) at corner $corner"
    }
    return $bins
}

# every corner of the library read once: its scale and the bins of each
# MOS device of the kit
proc naptile::models::load {} {
    variable libraries
    set library [library]
    set key [list $library $naptile::kit::corners]
    if {[dict exists $libraries $key]} {
        return [dict get $libraries $key]
    }
    if {![file isfile $library]} {
        error "model library $library cannot be read"
    }
    set wanted {}
    dict for {device facts} $naptile::kit::devices {
        if {[dict exists $facts fet]} {
            lappend wanted [string tolower [dict get $facts model]]
        }
    }
    variable params
    variable known
    set loaded {}
    foreach corner $naptile::kit::corners {
        set params {}
        set known {}
        set scale ""
        set found {}
        foreach item [walk $library $corner $wanted] {
            switch -- [lindex $item 0] {
                param {
                    lappend params [lindex $item 1]
                }
                option {
                    if {[dict exists [lindex $item 1] scale]} {
                        set scale [dict get [lindex $item 1] scale]
                    }
                }
                subckt {
                    lassign $item - name body
                    if {[dict exists $found $name]} {
                        error "$name is defined twice at corner $corner of $library"
                    }
                    dict set found $name $body
                }
            }
        }
        if {$scale eq ""} {
            error "the models of corner $corner set no scale, so sizes in um cannot be matched to their bins"
        }
        dict set loaded $corner scale [evaluate $scale {}]
        dict set loaded $corner single [single [dict get $loaded $corner scale]]
        foreach name $wanted {
            if {![dict exists $found $name]} {
                error "$name is not defined at corner $corner of $library"
            }
            dict set loaded $corner bins $name [bins $name [dict get $found $name] $corner]
        }
    }
    dict set libraries $key $loaded
    return $loaded
}

# a size in um, as the netlist writes it, in m as ngspice bins it: in
# single precision, as the hsa subcircuit expander multiplies it by the
# scale, and as a double
proc naptile::models::size {facts text} {
    set value [spice_number $text]
    if {$value eq ""} {
        error "size '$text' is not a plain number"
    }
    return [list [single [expr {[dict get $facts single] * [single $value]}]] [expr {$value * [dict get $facts scale]}]]
}

# within 1 nm of either limit or between them, in double
proc naptile::models::inside {value least most} {
    return [expr {abs($value - $least) < 1e-9 || abs($value - $most) < 1e-9
        || ($least < $value && $value < $most)}]
}

# whether a bin holds a size along key (l or w). Under ngbehavior=hsa the
# subcircuit expander keeps only the cards with min <= size < max in single
# precision, so a size on a shared edge is held by the bin that starts
# there and one on the outermost lmax or wmax by none. The bin must then
# hold it within 1 nm in double as well, the rule of the model lookup.
proc naptile::models::within {bin key size} {
    lassign $size rounded value
    return [expr {$rounded >= [dict get $bin ${key}min_single] && $rounded < [dict get $bin ${key}max_single]
        && [inside $value [dict get $bin ${key}min] [dict get $bin ${key}max]]}]
}

# the bin that ngspice takes for sizes l and w: the last that holds them,
# because its model table lists the cards in reverse order of reading
proc naptile::models::pick {bins l w} {
    for {set i [expr {[llength $bins] - 1}]} {$i >= 0} {incr i -1} {
        set bin [lindex $bins $i]
        if {[within $bin l $l] && [within $bin w $w]} {
            return $bin
        }
    }
    return ""
}

# Leff and Weff in m at L and W in m, as BSIM4 sizes a one-finger device
proc naptile::models::effective {bin l w} {
    dict with bin {
        set lnew [expr {$l + $xl}]
        set wnew [expr {$w + $xw}]
        set dl [expr {$lint + $ll / $lnew ** $lln + $lw / $wnew ** $lwn + $lwl / ($lnew ** $lln * $wnew ** $lwn)}]
        set dw [expr {$wint + $wl / $lnew ** $wln + $ww / $wnew ** $wwn + $wwl / ($lnew ** $wln * $wnew ** $wwn)}]
    }
    return [list [expr {$lnew - 2 * $dl}] [expr {$wnew - 2 * $dw}]]
}

# the first check that a bin fails at L and W in m, or ""
proc naptile::models::stops {bin l w} {
    variable checks
    lassign [effective $bin $l $w] leff weff
    if {$leff <= 0 || $weff <= 0} {
        return [format "Leff %.3g m and Weff %.3g m" $leff $weff]
    }
    set unit [expr {[dict get $bin binunit] == 1 ? 1e-6 : 1.0}]
    set inverse_l [expr {$unit / $leff}]
    set inverse_w [expr {$unit / $weff}]
    foreach {key relation default} $checks {
        set value [expr {[dict get $bin $key] + [dict get $bin l$key] * $inverse_l
            + [dict get $bin w$key] * $inverse_w + [dict get $bin p$key] * $inverse_l * $inverse_w}]
        if {![expr "\$value $relation"]} {
            return [format "%s %.3g" $key $value]
        }
    }
    return ""
}

# why W and L in um of a device fail at some corner, or ""
proc naptile::models::fault {device w l} {
    variable faults
    set model [string tolower [naptile::kit::fact $device model]]
    set loaded [load]
    set key [list [library] $naptile::kit::corners $model $w $l]
    if {[dict exists $faults $key]} {
        return [dict get $faults $key]
    }
    set reason ""
    dict for {corner facts} $loaded {
        set l_size [size $facts $l]
        set w_size [size $facts $w]
        set bin [pick [dict get $facts bins $model] $l_size $w_size]
        if {$bin eq ""} {
            set reason "at $corner, no bin holds it"
            break
        }
        set stop [stops $bin [lindex $l_size 1] [lindex $w_size 1]]
        if {$stop ne ""} {
            set reason "at $corner, bin [dict get $bin name] gives $stop, which the parameter check of BSIM4 refuses"
            break
        }
    }
    dict set faults $key $reason
    return $reason
}

# largest W or L in nm on the 5 nm grid that some bin holds at every
# corner, found from the largest limit downwards
proc naptile::models::reach {device key} {
    set model [string tolower [naptile::kit::fact $device model]]
    set most ""
    dict for {corner facts} [load] {
        set bins [dict get $facts bins $model]
        set largest 0
        foreach bin $bins {
            set largest [expr {max($largest, [dict get $bin ${key}max])}]
        }
        set nm [expr {5 * int(floor(($largest / [dict get $facts scale] * 1000.0 + 1e-6) / 5))}]
        for {set tries 0} {$tries < 10} {incr tries} {
            set found 0
            foreach bin $bins {
                if {[within $bin $key [size $facts [naptile::sizes::um $nm]]]} {
                    set found 1
                    break
                }
            }
            if {$found} {
                break
            }
            incr nm -5
        }
        if {!$found} {
            error "no bin of $model holds the largest $key of its cards at corner $corner"
        }
        set most [expr {$most eq "" ? $nm : min($most, $nm)}]
    }
    return $most
}

# grid lengths in nm, as closed intervals, that one bin passes at W in m
# within from and to. Every check is monotonic in L, because Leff grows
# with L and a binned parameter moves with 1/Leff, so each check passes
# on one interval, found from its root and then settled at its ends by
# the check itself.
proc naptile::models::passing {bin scale w from to} {
    variable checks
    foreach key {ll lwl wl wwl} {
        if {[dict get $bin $key] != 0} {
            error "bin [dict get $bin name] sizes its lint or wint with L ($key), which the reader does not follow"
        }
    }
    set step [expr {5e-3 * $scale}]
    set unit [expr {[dict get $bin binunit] == 1 ? 1e-6 : 1.0}]
    lassign [effective $bin [expr {$from * 1e-3 * $scale}] $w] leff weff
    if {$weff <= 0} {
        return {}
    }
    # Leff at the grid point g is offset + g * step / 5
    set offset [expr {$leff - $from / 5 * $step}]
    set low [expr {max($from, 5 * (int(floor(-$offset / $step)) + 1))}]
    set high $to
    set inverse_w [expr {$unit / $weff}]
    foreach {key relation default} $checks {
        set constant [expr {[dict get $bin $key] + [dict get $bin w$key] * $inverse_w}]
        set slope [expr {([dict get $bin l$key] + [dict get $bin p$key] * $inverse_w) * $unit}]
        if {$slope == 0} {
            if {![expr "\$constant $relation"]} {
                return {}
            }
            continue
        }
        # the check changes sign where Leff = -slope / constant
        if {$constant == 0} {
            set root 0
        } else {
            set root [expr {-$slope / $constant}]
        }
        set edge [expr {($root - $offset) / $step * 5}]
        if {$slope > 0} {
            if {$constant < 0} {
                set high [expr {min($high, 5 * int(ceil($edge / 5)))}]
            }
        } elseif {$constant <= 0} {
            return {}
        } else {
            set low [expr {max($low, 5 * int(floor($edge / 5)))}]
        }
    }
    set passes [list apply {{bin scale w g} {
        expr {[naptile::models::stops $bin [expr {$g * 1e-3 * $scale}] $w] eq ""}
    }} $bin $scale $w]
    while {$low <= $high && ![{*}$passes $low]} {
        incr low 5
    }
    while {$high >= $low && ![{*}$passes $high]} {
        incr high -5
    }
    if {$low > $high} {
        return {}
    }
    while {$low - 5 >= $from && [{*}$passes [expr {$low - 5}]]} {
        incr low -5
    }
    while {$high + 5 <= $to && [{*}$passes [expr {$high + 5}]]} {
        incr high 5
    }
    return [list [list $low $high]]
}

# closed intervals of a in b
proc naptile::models::intersect {a b} {
    set both {}
    foreach span $a {
        lassign $span a_from a_to
        foreach other $b {
            lassign $other b_from b_to
            set from [expr {max($a_from, $b_from)}]
            set to [expr {min($a_to, $b_to)}]
            if {$from <= $to} {
                lappend both [list $from $to]
            }
        }
    }
    return [lsort -integer -index 0 $both]
}

# L in nm on the 5 nm grid, as closed intervals, that the models of a
# device cover at W in nm at every corner: each bin owns the lengths
# that no later bin holds, and passes its checks on a part of them
proc naptile::models::lengths {device w_nm} {
    variable spans
    set model [string tolower [naptile::kit::fact $device model]]
    set loaded [load]
    set key [list [library] $naptile::kit::corners $model $w_nm]
    if {[dict exists $spans $key]} {
        return [dict get $spans $key]
    }
    set least [expr {round([lindex [naptile::kit::fact $device smallest] 1] * 1000.0)}]
    set covered [list [list $least [reach $device l]]]
    dict for {corner facts} $loaded {
        set scale [dict get $facts scale]
        set w_size [size $facts [naptile::sizes::um $w_nm]]
        set w [lindex $w_size 1]
        set free $covered
        set taken {}
        set bins [dict get $facts bins $model]
        for {set i [expr {[llength $bins] - 1}]} {$i >= 0 && [llength $free]} {incr i -1} {
            set bin [lindex $bins $i]
            if {![within $bin w $w_size]} {
                continue
            }
            lassign [held $bin $facts] from to
            set rest {}
            foreach span $free {
                lassign $span free_from free_to
                set low [expr {max($from, $free_from)}]
                set high [expr {min($to, $free_to)}]
                if {$low > $high} {
                    lappend rest $span
                    continue
                }
                lappend taken {*}[passing $bin $scale $w $low $high]
                if {$free_from < $low} {
                    lappend rest [list $free_from [expr {$low - 5}]]
                }
                if {$high < $free_to} {
                    lappend rest [list [expr {$high + 5}] $free_to]
                }
            }
            set free $rest
        }
        set covered [intersect $covered [join_spans $taken]]
    }
    dict set spans $key $covered
    return $covered
}

# grid lengths in nm from the first to the last that a bin holds
proc naptile::models::held {bin facts} {
    variable edges
    set scale [dict get $facts scale]
    set key [list {*}[dict filter $bin key lmin lmax lmin_single lmax_single] $scale]
    if {[dict exists $edges $key]} {
        return [dict get $edges $key]
    }
    set from [expr {5 * int(round([dict get $bin lmin] / $scale * 200.0))}]
    set to [expr {5 * int(round([dict get $bin lmax] / $scale * 200.0))}]
    set in [list apply {{bin facts g} {
        naptile::models::within $bin l [naptile::models::size $facts [naptile::sizes::um $g]]
    }} $bin $facts]
    foreach nudge {0 1} {
        if {![{*}$in $from]} {
            incr from 5
        } elseif {[{*}$in [expr {$from - 5}]]} {
            incr from -5
        }
        if {![{*}$in $to]} {
            incr to -5
        } elseif {[{*}$in [expr {$to + 5}]]} {
            incr to 5
        }
    }
    dict set edges $key [list $from $to]
    return [list $from $to]
}

# intervals that touch or overlap on the 5 nm grid joined into one
proc naptile::models::join_spans {spans} {
    set joined {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span from to
        if {[llength $joined] && $from <= [lindex $joined end 1] + 5} {
            lset joined end 1 [expr {max($to, [lindex $joined end 1])}]
        } else {
            lappend joined $span
        }
    }
    return $joined
}

# largest L in nm that the models cover at W in nm, or ""
proc naptile::models::longest {device w_nm} {
    return [lindex [lengths $device $w_nm] end 1]
}
