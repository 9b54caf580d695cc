#!/bin/sh
# sh runs/inbuf_offset/trim.sh CORNER
# attempt 3's trim in time, on the schematic netlists and the CORNER's header of
# `sh runs/inbuf_offset/attempt.sh attempt3` (run that first): the power-up from every node
# at 0 V, supplies ramped in 10 us, TRIM high until 5 ms (start-up), and a second run that
# starts acquired, lets TRIM fall at 1 us and holds for a second (charge injection, droop);
# Rs = 275 ohm, Cdl = 100 pF and Rct = 1 Mohm on IN, no electrode current
set -e
corner=$1
folder=build/signoff/var-attempt3-ci.sim.inbuf_dc/spec/inbuf_dc/$corner
if [ -z "$corner" ] || [ ! -f "$folder/cells.spice" ]; then
    echo "usage: sh runs/inbuf_offset/trim.sh CORNER, after sh runs/inbuf_offset/attempt.sh attempt3" >&2
    exit 2
fi
out=build/inbuf_offset/trim_$corner
rm -rf "$out"
mkdir -p "$out"
echo "set ngbehavior=hsa" > "$out/.spiceinit"
circuit="
.include $(pwd)/$folder/header.spice
.include $(pwd)/$folder/cells.spice
.param vwe=0.5 ibias=20n
Vss vss 0 0
Xdut in in we out twin ibias vdd vss inbuf
Rs in el 275
Cdl el we 100p
Rct el we 1meg
"
cat > "$out/startup.sp" <<DECK
* attempt 3, start-up at $corner
$circuit
.param trim_end=5m hold_l=1n
Vdd vdd 0 PWL(0 0 10u {vdd})
Vwe we 0 PWL(0 0 10u {vwe})
Ibias ibias 0 PWL(0 0 10u {ibias})
Vout out 0 PWL(0 0 10u 0.8)
Vtwin twin 0 PWL(0 0 10u 0.8)
.options noopiter gminsteps=0
.control
set num_threads=1
tran 2u 20m uic
let vos_mv = (v(in) - v(we)) * 1000
let final_mv = vos_mv[length(vos_mv) - 1]
meas tran vos_final_mv find vos_mv at=19.9m
let off = abs(vos_mv - final_mv)
meas tran start_ms when off=0.1m fall=last
let start_ms = start_ms * 1000
print vos_final_mv start_ms
.endc
.end
DECK
cat > "$out/hold.sp" <<DECK
* attempt 3, hold for a second at $corner
$circuit
.param trim_end=1u hold_l=1n
Vdd vdd 0 {vdd}
Vwe we 0 {vwe}
Ibias ibias 0 {ibias}
Vout out 0 0.8
Vtwin twin 0 0.8
.options noopiter gminsteps=0
.control
set num_threads=1
op
let acquired_mv = (v(in) - v(we)) * 1000
print acquired_mv
tran 10u 1 0 10m
let vos_mv = (v(in) - v(we)) * 1000
meas tran held_10ms_mv find vos_mv at=10m
meas tran held_1s_mv find vos_mv at=1
let droop_mv_per_s = held_1s_mv - held_10ms_mv
print droop_mv_per_s
.endc
.end
DECK
for deck in startup hold; do
    (cd "$out" && ngspice -b $deck.sp > $deck.log 2>&1) || { echo "$deck: ngspice failed, see $out/$deck.log" >&2; exit 1; }
    if grep -q "Transient op started\|rror" "$out/$deck.log"; then
        echo "$deck: see $out/$deck.log" >&2
        exit 1
    fi
    grep -E "^(vos_final_mv|start_ms|acquired_mv|held_10ms_mv|held_1s_mv|droop_mv_per_s) " "$out/$deck.log"
done
