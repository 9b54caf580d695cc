#!/usr/bin/env bash
# sh runs/pbias_supply.sh: runs pbias_supply.sp on the built mirror_p1to1 schematic at the CI corners
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
work=build/runs/pbias_supply
mkdir -p "$work"
for corner in tt:27 ss:-10 ff:70 sf:-10 fs:70; do
    process=${corner%%:*}
    temp=${corner#*:}
    {
        echo "* pbias_supply at $process $temp C"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
        echo ".temp $temp"
        cat build/spice/mirror_p1to1.spice
        tail -n +2 runs/pbias_supply.sp
    } > "$work/$process.sp"
    printf '%s %s C: ' "$process" "$temp"
    ngspice -b "$work/$process.sp" 2>&1 | grep -E '^(iout0|iout1|shift_pct_per_mv) =' | tr '\n' ' '
    echo
done
