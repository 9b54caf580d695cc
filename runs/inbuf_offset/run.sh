#!/bin/sh
# sh runs/inbuf_offset/run.sh VARIANT [RUNS]
# IN - VWE of the input buffer at zero electrode current with Rct = 1 Mohm on IN, at each
# run folder of `signoff sim signoff/channel.toml inbuf_dc --schematic --samples 40` (run
# that first; it leaves a header and the schematic netlists in every folder), or of the
# folder RUNS that another configuration's run left, with the top mirror's line of inbuf
# replaced by the lines of runs/inbuf_offset/VARIANT.spice (base keeps it); prints the
# corners, then the mean and sigma of the samples. The operating points are found by
# source stepping alone, which also solves the variants on which inbuf_dc's dynamic gmin
# stepping overflows.
set -e
variant=$1
runs=${2:-build/signoff/channel-ci.sim.inbuf_dc/spec/inbuf_dc}
fragment=runs/inbuf_offset/$variant.spice
if [ -z "$variant" ] || [ ! -f "$fragment" ] || [ ! -d "$runs" ]; then
    echo "usage: sh runs/inbuf_offset/run.sh VARIANT, after signoff sim ... inbuf_dc --schematic --samples 40" >&2
    exit 2
fi
out=build/inbuf_offset/$variant-$(echo "$runs" | cut -d/ -f3)
rm -rf "$out"
mkdir -p "$out"
for folder in "$runs"/*; do
    point=$(basename "$folder")
    mkdir -p "$out/$point"
    awk -v fragment="$fragment" '
        $0 == "Xtop X GATE VDD mirror_plvt_top" {
            found = 1
            while ((getline line < fragment) > 0) if (line !~ /^\*/) print line
            next
        }
        { print }
        END { if (!found) { print "no top mirror line" > "/dev/stderr"; exit 1 } }' \
        "$folder/cells.spice" > "$out/$point/cells.spice"
    cat > "$out/$point/deck.sp" <<DECK
* input buffer offset, $variant at $point
.include $(pwd)/$folder/header.spice
.include cells.spice
.param vwe=0.5 ibias=20n rct=1meg
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwe we 0 {vwe}
Ibias ibias 0 {ibias}
Xdut in in we out twin ibias vdd vss inbuf
Vout out 0 0.8
Vtwin twin 0 0.8
Rct in we {rct}
.options noopiter gminsteps=0
.control
set num_threads=1
op
let vos_mv = (v(in) - v(we)) * 1000
print vos_mv v(xdut.gate) v(xdut.x)
.endc
.end
DECK
    echo "set ngbehavior=hsa" > "$out/$point/.spiceinit"
    (cd "$out/$point" && ngspice -b deck.sp > run.log 2>&1)
    if grep -q "Transient op" "$out/$point/run.log"; then
        echo "$point: the operating point was not solved" >&2
        exit 1
    fi
    vos=$(awk '$1 == "vos_mv" {print $3}' "$out/$point/run.log")
    [ -n "$vos" ] || { echo "$point: no vos_mv in $out/$point/run.log" >&2; exit 1; }
    echo "$point $vos"
done | tee "$out/vos.txt"
awk '$1 ~ /_sample_/ {n++; s += $2; q += $2 * $2}
     END { if (n < 2) { print "fewer than two samples" > "/dev/stderr"; exit 1 }
           m = s / n; printf "samples %d, mean %.3f mV, sigma %.3f mV\n", n, m, sqrt((q - n * m * m) / (n - 1)) }' "$out/vos.txt"
