# procedures and data shared by the test files

proc t::balanced {pattern} {
    lassign [naptile::centroid $pattern A] ax ay
    lassign [naptile::centroid $pattern B] bx by
    t::expect {abs($ax - $bx) < 1e-9 && abs($ay - $by) < 1e-9} \
        "centroids differ in $pattern: A $ax $ay, B $bx $by"
}

proc t::table {body} {
    return "kit sky130A\n$body\n"
}

# devices of a netlist as dicts of name, drain, gate, source, body, model, w, l
proc t::devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lassign $line name d g s b model w l
            regsub {^W=} $w "" w
            regsub {^L=} $l "" l
            lappend found [dict create name $name d $d g $g s $s b $b model $model w $w l $l]
        }
    }
    return $found
}

# the start-up file that sign-off writes for the kit, which bins sizes
# under ngbehavior=hsa. ng_nomodcheck is left out, so that BSIM4's
# parameter checks still stop a run.
proc t::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    close $channel
}

# runs a bench deck with the kit's tt models, the built schematics and the hand-written blocks
# named, in a folder of its own that t::folder then holds; returns name = value pairs
proc t::bench {deck {blocks {}}} {
    global env
    variable folder
    set folder [t::tempdir]
    set lines [list "* [file tail $deck] on schematic netlists" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".param vdd=1.8"]
    foreach netlist [lsort [glob build/spice/*.spice]] {
        lappend lines ".include [file normalize $netlist]"
    }
    # a hand-written block's own includes name the same netlists, so they are left out
    foreach block $blocks {
        set channel [open $block r]
        foreach line [split [read $channel] \n] {
            if {![string match -nocase ".include *" $line]} {
                lappend lines $line
            }
        }
        close $channel
    }
    set channel [open $deck r]
    gets $channel
    lappend lines [read $channel]
    close $channel
    set path [file join $folder bench.sp]
    t::spiceinit $folder
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    # ngspice runs in the folder, so that the files a deck writes land there
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# runs a command bench of benches/ as signoff would, in a folder of its own that t::folder
# then holds: SIGNOFF_HEADER names the kit's tt models and the parameters given, and
# SIGNOFF_NETLIST the netlists given, each without its own includes (by default the
# built schematics and the hand-written blocks named); returns the exit status and
# the output
proc t::command_bench {script parameters blocks {netlists {}}} {
    global env
    variable folder
    set folder [t::tempdir]
    set header [file join $folder header.spice]
    set lines [list "* tt" ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".param vdd=1.8"]
    foreach {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    set out [open $header w]
    puts $out [join $lines \n]
    close $out
    if {![llength $netlists]} {
        set netlists [lsort [glob build/spice/*.spice]]
    }
    set lines {}
    foreach netlist [list {*}$netlists {*}$blocks] {
        set channel [open $netlist r]
        foreach line [split [read $channel] \n] {
            if {![string match -nocase ".include *" $line]} {
                lappend lines $line
            }
        }
        close $channel
    }
    set netlist [file join $folder cells.spice]
    set out [open $netlist w]
    puts $out [join $lines \n]
    close $out
    t::spiceinit $folder
    set status 0
    if {[catch {exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
            [info nameofexecutable] $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set status $code
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# runs a Tcl script in magic with the kit loaded and naptile required;
# returns the output, or an error with its tail when the script fails
proc t::magic {script {environment {}}} {
    global env root
    set folder [t::tempdir]
    set path [file join $folder script.tcl]
    set channel [open $path w]
    puts $channel [list lappend auto_path [file join $root naptile]]
    puts $channel "package require naptile"
    puts $channel [format {if {[catch %s message]} {puts "script failed: $message"; exit 1}} [list $script]]
    puts $channel "quit -noprompt"
    close $channel
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set failed [catch {exec env {*}$environment magic -dnull -noconsole -rcfile $rc $path << "" 2>@1} log]
    if {$failed || [string match "*script failed:*" $log]} {
        error "magic: [string range $log end-600 end]"
    }
    return $log
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set t::plan [naptile::plan primitives/sizes.tbl]

# runs checks/margin.tcl without SIGNOFF_DIR unless the environment sets it;
# returns the figures as a dict, or an error with the script's output
proc t::margin {files {environment {}}} {
    return [t::post margin.tcl $files {pm_deg pm_hz crossings} $environment]
}

# runs a post script of checks/ without SIGNOFF_DIR unless the environment sets it; returns
# the figures as a dict, or an error with the script's output when it fails or lacks a name
proc t::post {script arguments names {environment {}}} {
    if {[catch {exec env -u SIGNOFF_DIR {*}$environment [info nameofexecutable] checks/$script {*}$arguments 2>@1} output]} {
        error "$script failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in '$output'"
        }
    }
    return $figures
}

# writes rows of two numbers as ngspice's wrdata does, one vector without a header
proc t::wrdata {name rows} {
    set path [file join [t::tempdir] $name]
    set out [open $path w]
    foreach {x y} $rows {
        puts $out [format " % .17e % .17e " $x $y]
    }
    close $out
    return $path
}

# runs checks/layout.py, returns its exit status and printed lines
proc t::layout {args} {
    set status 0
    if {[catch {exec python3 checks/layout.py {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "checks/layout.py did not run: $output"
        }
        set status $code
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [split $output \n]]
}
