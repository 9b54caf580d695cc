#!/bin/sh
# sh runs/strings_bench.sh [FOLDER]
# the bench of the two reference string mirrors at tt, on the schematic
# netlists of build/spice or on those in FOLDER (the extracted netlists that
# signoff writes into build/signoff/primitives-ci/netlists), with the wall
# time of ngspice and the device count of each netlist
set -e
netlists=${1:-build/spice}
run=build/strings_bench
mkdir -p $run
tclsh <<TCL
lappend auto_path naptile
package require naptile
set plan [naptile::plan primitives/sizes.tbl]
set strings [dict filter \$plan script {cell row} {expr {[dict get \$row kind] eq "strings"}}]
set deck [naptile::bench::deck "string mirrors at tt" \$strings]
set lines [list "* string mirrors" ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" ".param vdd=1.8"]
foreach cell [dict keys \$strings] {
    lappend lines ".include [file normalize $netlists/\$cell.spice]"
}
set channel [open $run/bench.sp w]
puts \$channel [join \$lines \n]
puts \$channel [join [lrange [split \$deck \n] 1 end] \n]
close \$channel
TCL
for cell in string_n1to1 string_p1to1to1; do
    echo "$cell: $(grep -c '^[XM]' $netlists/$cell.spice) devices in $netlists/$cell.spice"
done
echo "set ngbehavior=hsa" > $run/.spiceinit
cd $run
start=$(date +%s.%N)
ngspice -b bench.sp > bench.log 2>&1
end=$(date +%s.%N)
grep -E '_(ratio|dev_pct) = ' bench.log
echo "ngspice: $(echo "$end - $start" | bc) s"
