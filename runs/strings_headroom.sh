#!/bin/sh
# sh runs/strings_headroom.sh
# the diode voltage of each reference string mirror at its design current
# and the change of its output current when the output drain sits 0.4 V
# from the rail rather than at the diode voltage, at the CI corners, on the
# schematic netlists of build/spice
set -e
run=build/strings_headroom
mkdir -p $run
echo "set ngbehavior=hsa" > $run/.spiceinit
for corner in "tt 27" "ss -10" "ff 70" "sf -10" "fs 70"; do
    set -- $corner
    cat > $run/$1.sp <<DECK
* string mirrors at $1, $2 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1
.include $(pwd)/build/spice/string_n1to1.spice
.include $(pwd)/build/spice/string_p1to1to1.spice
.temp $2
Vdd vdd 0 1.8
Inin vdd nin 20n
Vnout nout 0 0.4
Xn nin nout 0 string_n1to1
Ipin pin 0 20n
Vpout pout 0 1.4
Vpout2 pout2 0 1.4
Xp pin pout pout2 vdd string_p1to1to1
.control
set num_threads=1
op
let n_vgs = v(nin)
let n_err_pct = (-i(vnout) / 20n - 1) * 100
let p_vsg = 1.8 - v(pin)
let p_err_pct = (i(vpout) / 20n - 1) * 100
print n_vgs n_err_pct p_vsg p_err_pct
.endc
.end
DECK
    (cd $run && ngspice -b $1.sp 2>&1) | grep -E '^(n_vgs|n_err_pct|p_vsg|p_err_pct) = ' | tr '\n' ' ' | sed "s/^/$1 $2 C: /"
    echo
done
