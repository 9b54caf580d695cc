#!/usr/bin/env bash
# sh runs/model_limits.sh: runs single MOS devices in ngspice on the edges of
# their bins, then at the limits that the size reader gives, at every
# process corner, and 5 nm past each limit at the corner that sets it
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
work=build/runs/model_limits
mkdir -p "$work"

simulate() {
    local device=$1 w=$2 l=$3 corner=$4
    local deck="$work/${device}_${w}_${l}_$corner.sp"
    cat > "$deck" <<EOF
* $device W=$w L=$l at $corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner
X1 d g 0 0 sky130_fd_pr__$device W=$w L=$l
Vd d 0 0.9
Vg g 0 0.9
.control
set num_threads=1
op
print i(Vd)
show m.x1.msky130_fd_pr__$device : model
.endc
.end
EOF
    # ngspice writes its BSIM4 check log into the folder it runs in
    local log
    log=$(cd "$work" && ngspice -b "$(basename "$deck")" 2>&1 || true)
    printf '%s W=%s L=%s %s: ' "$device" "$w" "$l" "$corner"
    local card
    card=$(grep -m1 -oE 'x1:[a-z_]+\.[0-9]+' <<< "$log" | cut -d: -f2 || true)
    if grep -q '^i(vd) = ' <<< "$log"; then
        echo "simulates with $card"
    else
        echo "stops${card:+ with $card}: $(grep -m1 -E 'could not find a valid modelname|Fatal:' <<< "$log" || echo 'no result')"
    fi
}

# a size within 1 nm of lmax is in the bin; where two bins hold a size,
# ngspice takes the one read last
simulate nfet_01v8 4.0 20.2009 tt
simulate nfet_01v8 4.0 20.2011 tt
simulate pfet_01v8 1.0 10.0 ss
simulate pfet_01v8 1.005 10.0 ss
simulate pfet_01v8 7.0 10.0 ff
simulate pfet_01v8 7.005 10.0 ff

# device, W, L at the limit, L 5 nm past it, corner that sets the limit
while read -r device w at past corner; do
    for each in tt ss ff sf fs; do
        simulate "$device" "$w" "$at" "$each"
    done
    simulate "$device" "$w" "$past" "$corner"
done <<EOF
nfet_01v8 4.0 20.2 20.205 tt
nfet_01v8 0.42 18.8 18.805 ss
pfet_01v8 0.42 19.965 19.97 ss
pfet_01v8 0.55 6.19 6.195 ff
pfet_01v8 0.55 19.595 19.59 ff
pfet_01v8 1.005 5.94 5.945 ss
pfet_01v8 7.0 7.97 7.975 ff
pfet_01v8_lvt 0.545 0.89 0.895 ff
EOF
