#!/bin/sh
# sh runs/model_limits.sh: runs single MOS devices in ngspice under
# ngbehavior=hsa, as sign-off runs them, on the edges of their bins, then at
# the limits that the size reader gives, at every process corner, and 5 nm
# past each limit at the corner that sets it
set -eu
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
work=build/runs/model_limits

# hsa runs with the kit's compatibility mode and BSIM4's checks on, kit runs
# with the kit's start-up file as it stands (ng_nomodcheck turns the checks
# off), plain runs with no start-up file
mkdir -p "$work/hsa" "$work/kit" "$work/plain"
echo "set ngbehavior=hsa" > "$work/hsa/.spiceinit"
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$work/kit/.spiceinit"
rm -f "$work/plain/.spiceinit"

simulate() {
    local device=$1 w=$2 l=$3 corner=$4 mode=${5:-hsa}
    local folder="$work/$mode"
    local deck="${device}_${w}_${l}_$corner.sp"
    cat > "$folder/$deck" <<DECK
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
DECK
    # ngspice reads .spiceinit and writes its BSIM4 check log in the folder it runs in
    local log
    log=$(cd "$folder" && ngspice -b "$deck" 2>&1 || true)
    printf '%s W=%s L=%s %s %s: ' "$device" "$w" "$l" "$corner" "$mode"
    local card
    card=$(printf '%s\n' "$log" | grep -m1 -oE 'x1:[a-z_]+\.[0-9]+' | cut -d: -f2 || true)
    if printf '%s\n' "$log" | grep -q '^i(vd) = '; then
        echo "simulates with $card"
    else
        echo "stops${card:+ with $card}: $(printf '%s\n' "$log" | grep -m1 -E 'could not find a valid modelname|Fatal:' || echo 'no result')"
    fi
}

# bin edges: under hsa a size is held by a card if min <= size < max in
# single precision, so the card that starts on a shared edge takes it and
# the outermost lmax and wmax are held by none
simulate nfet_01v8 4.0 20.195 tt
simulate nfet_01v8 4.0 20.2 tt
simulate nfet_01v8 4.0 20.2 tt plain
simulate nfet_01v8 4.0 20.199997 tt
simulate nfet_01v8 4.0 20.199998 tt
simulate nfet_01v8 4.0 8.0 tt
simulate nfet_01v8 4.0 8.0 tt plain
simulate nfet_01v8 4.0 7.995 tt
simulate nfet_01v8 1009.995 3.0 tt
simulate nfet_01v8 1010 3.0 tt
simulate pfet_01v8 0.55 10.0 ff
simulate pfet_01v8 0.55 10.0 ff plain
simulate pfet_01v8 0.5499999 10.0 tt
simulate pfet_01v8 0.54999999 10.0 tt
simulate pfet_01v8 1.0 3.0 tt
simulate pfet_01v8 1.0 3.0 tt plain
simulate pfet_01v8 7.0 10.0 ff
simulate pfet_01v8 7.0 10.0 ff plain
simulate pfet_01v8_lvt 4.0 1.5 tt
simulate pfet_01v8_lvt 4.0 1.495 tt
simulate pfet_01v8_lvt 0.42 0.35 tt

# device, W, L at the limit, L 5 nm past it, corner that sets the limit
while read -r device w at past corner; do
    for each in tt ss ff sf fs; do
        simulate "$device" "$w" "$at" "$each"
    done
    simulate "$device" "$w" "$past" "$corner"
done <<LIMITS
nfet_01v8 4.0 20.195 20.2 tt
nfet_01v8 0.42 18.8 18.805 ss
pfet_01v8 0.42 19.965 19.97 ss
pfet_01v8 0.545 6.31 6.315 ff
pfet_01v8 0.545 19.555 19.55 ff
pfet_01v8 1.0 5.555 5.56 ss
pfet_01v8 1.005 5.94 5.945 ss
pfet_01v8 6.975 7.995 8.0 ff
pfet_01v8 7.0 20.195 20.2 tt
pfet_01v8_lvt 0.545 0.89 0.895 ff
LIMITS

# the kit's start-up file turns BSIM4's checks off, so a size past a pclm
# limit runs there
simulate pfet_01v8 1.0 5.56 ss kit
simulate nfet_01v8 0.42 18.805 ss kit
simulate nfet_01v8 4.0 20.2 tt kit
