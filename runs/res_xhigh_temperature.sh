#!/usr/bin/env bash
# sh runs/res_xhigh_temperature.sh: res_xhigh_temperature.sp at tt in the kit's two ngspice libraries, then resistor_tc.sp
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
work=build/runs/res_xhigh_temperature
mkdir -p "$work"
for library in combined ngspice; do
    {
        echo "* res_xhigh_temperature with libs.tech/$library at tt"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/$library/sky130.lib.spice tt"
        tail -n +2 runs/res_xhigh_temperature.sp
    } > "$work/$library.sp"
    printf '%s: ' "$library"
    ngspice -b "$work/$library.sp" 2>&1 | grep -E '^ohm_(cold|27|hot) =' | tr '\n' ' '
    echo
done
printf 'plain and behavioural at 70 C: '
ngspice -b runs/resistor_tc.sp 2>&1 | grep -E '^(plain|behavioural)_\w+ =' | tr '\n' ' '
echo
