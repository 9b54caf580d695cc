#!/bin/sh
# sh runs/strings_headroom.sh
# the diode voltage and gm/ID of each reference string mirror at its design
# current, and the change of its output current when the output drain sits
# 0.4 V from the rail rather than at the diode voltage, at the CI corners,
# on the schematic netlists of build/spice; gm/ID from a 1 % step of the
# input current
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
alter Inin dc=20.2n
alter Ipin dc=20.2n
op
let n_gm_id = ln(1.01) / (v(nin) - op1.n_vgs)
let p_gm_id = ln(1.01) / (1.8 - v(pin) - op1.p_vsg)
print op1.n_vgs n_gm_id op1.n_err_pct op1.p_vsg p_gm_id op1.p_err_pct
.endc
.end
DECK
    (cd $run && ngspice -b $1.sp > $1.log 2>&1) || { echo "ngspice failed at $1" >&2; exit 1; }
    figures=$(grep -E '^(op[12]\.)*(n_vgs|n_gm_id|n_err_pct|p_vsg|p_gm_id|p_err_pct) = ' $run/$1.log | sed -E 's/^(op[12]\.)*//')
    [ $(echo "$figures" | wc -l) -eq 6 ] || { echo "figures missing at $1, see $run/$1.log" >&2; exit 1; }
    echo "$1 $2 C:" $figures
done
