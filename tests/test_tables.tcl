# tables of one's own: their build folders, refusals, benches and sign-off rows

# make in the project's root as a user runs it, outside the make that runs
# the tests; returns the exit status and the output
proc t::make {args} {
    set status [catch {exec env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output "" output
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list [expr {[string is integer -strict $code] ? $code : 1}] $output]
    }
    return [list 0 $output]
}

proc t::listing {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        lappend found [file tail $path] [file mtime $path]
    }
    return $found
}

proc t::copy_table {source name} {
    set path [file join [t::tempdir] $name.tbl]
    file copy $source $path
    return $path
}

t::check "tables: a table of one's own builds into build/NAME and leaves the other builds alone" {
    set first own[pid]a
    set second own[pid]b
    set one [t::copy_table tests/cases/example.tbl $first]
    set two [t::copy_table tests/cases/example.tbl $second]
    lassign [t::make] status output
    t::expect {$status == 0} "make: $output"
    set reference [t::listing build/mag]
    set stamp [file mtime build/primitives.stamp]
    try {
        lassign [t::make SIZES=$one] status output
        t::expect {$status == 0} "make SIZES=$one: $output"
        foreach {view suffix} {mag mag gds gds lef lef spice spice xschem sym ext ext} {
            foreach cell {ex_n1to2 ex_p1to8} {
                t::expect {[file size build/$first/$view/$cell.$suffix] > 0} "no build/$first/$view/$cell.$suffix"
            }
        }
        foreach file [list cells.toml $first.sp $first.toml] {
            t::expect {[file size build/$first/bench/$file] > 0} "no build/$first/bench/$file"
        }
        set built [t::listing build/$first/mag]

        # the leaf cells take the table's name, so both folders load in one
        # session; Magic renames a cell that it finds in two folders on
        # relative paths
        t::expect {[file exists build/$first/mag/${first}_ring_ptap_corner.mag]
            && ![file exists build/$first/mag/ring_ptap_corner.mag]} "leaf cells: [glob -tails -directory build/$first/mag *]"
        set log [t::magic [format {
            addpath %s
            addpath %s
            load both_folders
            getcell ex_n1to2
            getcell mirror_n1to4
            expand
            puts "loaded [lsort [cellname list allcells]]"
        } build/$first/mag build/mag]]
        t::expect {![regexp {Duplicate cell|name conflict|unavailable} $log]} "session: [string range $log end-600 end]"
        t::expect {[regexp {loaded .*ex_n1to2.*mirror_n1to4} $log]} "session: [string range $log end-600 end]"

        lassign [t::make SIZES=$two] status output
        t::expect {$status == 0} "make SIZES=$two: $output"
        lassign [t::make] status output
        t::expect {$status == 0} "make: $output"
        t::expect {[t::listing build/$first/mag] eq $built} "build/$first/mag changed"
        t::expect {[t::listing build/mag] eq $reference} "build/mag changed"
        t::expect {[file mtime build/primitives.stamp] == $stamp} "the reference build ran again"

        lassign [t::make clean SIZES=$one] status output
        t::expect {$status == 0 && ![file exists build/$first] && [file isdirectory build/$second]} \
            "make clean SIZES=$one: $output"
        t::expect {[t::listing build/mag] eq $reference} "make clean of a table's own touched build/mag"
    } finally {
        file delete -force build/$first build/$second
    }
}

t::check "tables: a refused row stops make with the refusal alone, before Magic starts" {
    foreach {table line pattern} {
        tests/cases/own_bad_device.tbl 6 "own_p1to8: device 'pfet_01v9' is not one of *"
        tests/cases/own_narrow.tbl 5 "own_n1to2: W 0.4 um of nfet_01v8 is below 0.42 um"
        tests/cases/own_reference_name.tbl 5 "cell mirror_n1to4 is a reference cell (primitives/sizes.tbl:*); give it a name of its own"
    } {
        set name [file rootname [file tail $table]]
        lassign [t::make SIZES=$table] status output
        t::expect {$status != 0} "make SIZES=$table passed"
        set lines [split [string trim $output] \n]
        t::expect {[llength $lines] == 1} "more than one line: $output"
        t::expect {[string match "Makefile:*: \\*\\*\\* size table $table:$line: $pattern.  Stop." [lindex $lines 0]]} \
            "wrong refusal: $output"
        t::expect {![file exists build/$name]} "build/$name was written"
    }
}

t::check "tables: a table named after a folder of the reference build is refused" {
    set table [t::copy_table tests/cases/example.tbl lef]
    lassign [t::make SIZES=$table] status output
    t::expect {$status != 0} "make SIZES=$table passed"
    t::expect {[string match "*build/lef is a folder of the reference build*" $output]} "wrong refusal: $output"
    lassign [t::make SIZES=[list tests/cases/example.tbl $table]] status output
    t::expect {$status != 0 && [string match "*one table of one's own at a time*" $output]} "two tables: $output"
}

# every mirror, device, quad, MiM array and resistor kind of the reference table
t::check "tables: the generated bench simulates every cell of the reference table" {
    set values [t::bench build/bench/sizes.sp]
    dict for {cell row} $t::plan {
        switch -- [dict get $row kind] {
            mirror {
                set ratio [expr {double([dict get $row b]) / [dict get $row a]}]
                t::expect {abs([dict get $values ${cell}_ratio] / $ratio - 1) < 1e-6} \
                    "$cell: ratio [dict get $values ${cell}_ratio] against $ratio"
                t::expect {[dict get $values ${cell}_err_pct] < 0.5} "$cell: [dict get $values ${cell}_err_pct] %"
            }
            quad {
                t::expect {[dict get $values ${cell}_vos_mv] < 0.2} "$cell: [dict get $values ${cell}_vos_mv] mV"
            }
            device {
                t::expect {[dict get $values ${cell}_id_ua] > 0 && [dict get $values ${cell}_id_err_pct] < 1e-6} \
                    "$cell: [dict get $values ${cell}_id_ua] uA, [dict get $values ${cell}_id_err_pct] % from the kit stack"
            }
            mim {
                set units [naptile::bench::active $row]
                t::expect {abs([dict get $values ${cell}_units] - $units) < 1e-6} "$cell: [dict get $values ${cell}_units] units"
            }
            res {
                t::expect {abs([dict get $values ${cell}_segments] - [dict get $row stack]) < 1e-3} \
                    "$cell: [dict get $values ${cell}_segments] segments"
            }
        }
    }

    # a MiM unit is 0.310 pF at nominal; a res_xhigh_po segment is 2 kohm a
    # square over the card's effective length and width, which at 0.35 um
    # takes 59 nm off the length and 79 nm off the width
    set c [dict get $values mim_4x4_c_pf]
    t::expect {abs($c / (16 * 0.310) - 1) < 0.05} "mim_4x4: $c pF against 16 units of 0.310 pF"
    set segment [expr {2.0 * (10 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))}]
    set r [dict get $values res_xhigh_r_kohm]
    t::expect {abs($r / (4 * $segment) - 1) < 0.02} "res_xhigh: $r kohm against 4 segments of $segment kohm"

    # a second simulation: the reference mirror bench holds OUT the same way
    set reference [t::bench benches/mirrors.sp]
    t::expect {abs([dict get $values mirror_n3to5_ratio] - [dict get $reference n3to5_ratio]) < 1e-9} \
        "mirror_n3to5: [dict get $values mirror_n3to5_ratio] against [dict get $reference n3to5_ratio]"
}

t::check "tables: the input current of a mirror is its input units at the unit current" {
    set deck [naptile::bench::deck "test" [dict filter $t::plan key mirror_n3to5 mirror_p1to40]]
    t::expect {[regexp -line {^Iin_mirror_n3to5 vdd sin_mirror_n3to5 dc (\S+)$} $deck -> n3to5] && abs($n3to5 - 120e-9) < 1e-15} \
        "n3to5: 6 units of 20n"
    t::expect {[regexp -line {^Iin_mirror_p1to40 sin_mirror_p1to40 0 dc (\S+)$} $deck -> p1to40] && abs($p1to40 - 10e-9) < 1e-15} \
        "p1to40: 1 unit of 10n"
}

t::check "tables: each mirror and quad of a table has its sign-off row" {
    set text {}
    dict for {part cells} [naptile::bench::parts sizes $t::plan] {
        append text [naptile::bench::rows $part build/bench/$part.sp $cells]
    }
    dict for {cell row} $t::plan {
        switch -- [dict get $row kind] {
            mirror {
                set row "\[\[spec\]\]\nname = \"${cell}_ratio\"\nfigure = \"sizes.${cell}_err_pct\"\nmax = 0.5\n"
            }
            strings {
                # the outputs measured against IN, or against OUT1 in a gated row
                set outputs [lindex [naptile::strings::measured $row] 1]
                set figure [expr {[llength $outputs] == 1 ? $cell : "${cell}_[string tolower [lindex $outputs end]]"}]
                set row "\[\[spec\]\]\nname = \"${figure}_ratio\"\nfigure = \"sizes_strings.${figure}_err_pct\"\nmax = 0.1\n"
            }
            quad {
                set row "\[\[spec\]\]\nname = \"${cell}_offset\"\nfigure = \"sizes.${cell}_vos_mv\"\nmax = 0.2\n"
            }
            device {
                set row "\[\[spec\]\]\nname = \"${cell}_stack\"\nfigure = \"sizes.${cell}_id_err_pct\"\nmax = 0.5\n"
            }
            mim {
                set units [naptile::bench::active $row]
                set row "\[\[spec\]\]\nname = \"${cell}_units\"\nfigure = \"sizes.${cell}_units\"\nmin = [expr {$units - 0.5}]\n"
            }
            res {
                set segments [dict get $row stack]
                set row "\[\[spec\]\]\nname = \"${cell}_segments\"\nfigure = \"sizes.${cell}_segments\"\nmin = [expr {$segments - 0.5}]\nmax = [expr {$segments + 0.5}]\n"
            }
        }
        t::expect {[string first $row $text] >= 0} "no row of $cell"
    }
    t::expect {[string match "*\ncells = \\\[\"mirror_n1to1\", \"mirror_n1to1_wide\", *" [naptile::bench::cells $t::plan]]} \
        [naptile::bench::cells $t::plan]
    t::refuses {naptile::bench::deck test {odd {kind nokind}}} "odd: no bench for kind nokind"
}

t::check "tables: a table's name must be a lower-case identifier" {
    set table [t::copy_table tests/cases/example.tbl My-cells]
    lassign [t::make SIZES=$table] status output
    t::expect {$status != 0 && [string match "*its name 'My-cells' is not a lower-case identifier*" $output]} "make: $output"
    t::expect {![file exists build/My-cells]} "build/My-cells was written"
}

# the table's bench around netlists with one active MiM unit tied to BOT and
# one resistor segment shorted, both past their rows
t::check "tables: a lost MiM unit and a shorted resistor segment fall outside their rows" {
    global env
    set plan [dict filter $t::plan key mim_4x4 res_xhigh]
    set folder [t::tempdir]
    t::spiceinit $folder
    set lines [list "* broken cells" ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".param vdd=1.8"]
    foreach {cell from to} {mim_4x4 "XC1_1 TOP BOT" "XC1_1 BOT BOT" res_xhigh "XR1 R0 n1 SUB" "Vshort R0 n1 0\nXR1 R0 n1 SUB"} {
        set channel [open build/spice/$cell.spice r]
        set text [read $channel]
        close $channel
        t::expect {[string first $from $text] >= 0} "$cell: no '$from'"
        lappend lines [string map [list $from $to] $text]
    }
    lappend lines [naptile::bench::deck broken $plan]
    set channel [open [file join $folder broken.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b broken.sp 2>@1} log]
    cd $here
    t::expect {!$failed} "ngspice: [string range $log end-400 end]"
    t::expect {[regexp -line {^mim_4x4_units = (\S+)$} $log -> units] && abs($units - 15) < 1e-6} "mim_4x4: [regexp -inline -line {^mim_4x4_units.*$} $log]"
    t::expect {[regexp -line {^res_xhigh_segments = (\S+)$} $log -> segments] && abs($segments - 3) < 1e-3} "res_xhigh: [regexp -inline -line {^res_xhigh_segments.*$} $log]"

    set rows [naptile::bench::rows sizes build/bench/sizes.sp $plan]
    t::expect {[regexp {name = "mim_4x4_units"\nfigure = "[^"]+"\nmin = (\S+)} $rows -> least] && $units < $least} "mim_4x4: $units units against $rows"
    t::expect {[regexp {name = "res_xhigh_segments"\nfigure = "[^"]+"\nmin = (\S+)} $rows -> least] && $segments < $least} "res_xhigh: $segments segments against $rows"
}
