#!/bin/sh
# sh runs/bench_equations.sh RUN_FOLDER...: the circuit equations of runs
# that `signoff sim` left (each folder holds run.sp and cells.spice), from
# ngspice's "rusage all" after the deck's own control lines; the deck is
# copied, with its include of cells.spice made absolute, into a scratch folder
set -eu
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
for folder in "$@"; do
    folder=$(cd "$folder" && pwd)
    [ -f "$folder/run.sp" ] && [ -f "$folder/cells.spice" ] || { echo "bench_equations: $folder has no run.sp and cells.spice" >&2; exit 1; }
    sed -e "s|^\.include cells\.spice|.include $folder/cells.spice|" -e 's|^\.endc|rusage all\n.endc|' "$folder/run.sp" > "$scratch/run.sp"
    grep -q "^.include $folder/cells.spice" "$scratch/run.sp" || { echo "bench_equations: $folder/run.sp has no line .include cells.spice" >&2; exit 1; }
    (cd "$folder" && ngspice -b "$scratch/run.sp" > "$scratch/run.log" 2>&1) || { echo "bench_equations: ngspice failed in $folder" >&2; exit 1; }
    equations=$(sed -n 's/^Circuit Equations = //p' "$scratch/run.log" | tail -n 1)
    [ -n "$equations" ] || { echo "bench_equations: no equation count for $folder" >&2; exit 1; }
    echo "$folder: $equations equations"
done
