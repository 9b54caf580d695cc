#!/bin/sh
# usage: [STOP=TIME FRAMES=N] sh runs/settling_rs10k/run.sh CORNER TEMP BUFFER NETLIST [NAME=VALUE...]
# runs the settling trial on a buffer variant with the kit's combined models at one process
# corner, and prints the input margin at -50 nA and the settling error; run from the project's root
set -e
corner=$1 temp=$2 buffer=$3 netlist=$4
shift 4
root=$(pwd)
here=$(cd "$(dirname "$netlist")" && pwd)
folder=$(mktemp -d build/settling_rs10k.XXXXXX)
{
    echo "* settling trial of $buffer at $corner, $temp C"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".param vdd=1.8"
    # the variant's includes made absolute
    sed "s|^\.include \([^/].*\)|.include $here/\1|" "$root/$netlist"
    sed -e "s/BUFFER/$buffer/" -e '1d' -e '/^\.control/,$d' "$root/runs/settling_rs10k/trial.sp"
    # parameters given last take the place of the trial's defaults
    for value in "$@"; do echo ".param $value"; done
    sed -n '/^\.control/,$p' "$root/runs/settling_rs10k/trial.sp" | sed "s/^tran 0.2u 650u/tran 0.2u ${STOP:-650u}/"
} > "$folder/deck.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"
(cd "$folder" && ngspice -b deck.sp > run.log 2>&1) || { tail -20 "$folder/run.log"; exit 1; }
cd "$folder"
tclsh "$root/checks/margin.tcl" -as pm_in loop_in
# FRAMES=N takes the t1 of each of the N frames after the first step instead, with STOP long
# enough and the step back (back=) after it
if [ -n "$FRAMES" ]; then
    windows=""
    frame=1
    while [ "$frame" -le "$FRAMES" ]; do
        windows="$windows settle_up $((frame * 200 + 5))e-6 $((frame * 200 + 45))e-6"
        frame=$((frame + 1))
    done
    tclsh "$root/checks/settling.tcl" $windows
else
    tclsh "$root/checks/settling.tcl" settle_up 205e-6 245e-6 settle_down 605e-6 645e-6
fi
cd "$root"
rm -rf "$folder"
