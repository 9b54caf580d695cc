#!/bin/sh
# sh runs/inbuf_offset/attempt.sh NAME
# the channel's benches of the input buffer on the schematic with blocks/inbuf/inbuf.spice
# replaced by runs/inbuf_offset/NAME_inbuf.spice: inbuf_dc at the CI corners and over 40
# samples, the loop bench at its 240 points and the settling rows; the configuration is a
# copy of signoff/channel.toml in build/, named var-NAME
set -e
name=$1
schematic=runs/inbuf_offset/${name}_inbuf.spice
if [ -z "$name" ] || [ ! -f "$schematic" ]; then
    echo "usage: sh runs/inbuf_offset/attempt.sh NAME, with runs/inbuf_offset/NAME_inbuf.spice" >&2
    exit 2
fi
config=build/var-$name.toml
sed -e "s|^name = \"channel-\$corners\"|name = \"var-$name-\$corners\"|" \
    -e "s|^schematic = \"blocks/inbuf/inbuf.spice\"|schematic = \"$schematic\"|" signoff/channel.toml > "$config"
grep -q "$schematic" "$config" || { echo "the schematic line was not replaced" >&2; exit 1; }
# each run prints its rows and says which it missed; a missed row is this study's result,
# so the exit status of each is printed rather than stopping the script
for bench in inbuf_dc loop settling; do
    if [ $bench = inbuf_dc ]; then samples="--samples 40"; else samples=""; fi
    status=0
    signoff sim "$config" $bench --schematic $samples || status=$?
    echo "$bench: signoff sim exited with $status"
done

# signoff gives no sigma when a sample fails, so the samples that solved are counted here
cat build/signoff/var-$name-ci.sim.inbuf_dc/spec/inbuf_dc/tt_sample_*/command.log |
    awk '$1 == "vos_mv" { n++; s += $3; q += $3 * $3 }
         END { if (n < 2) { print "fewer than two samples solved" > "/dev/stderr"; exit 1 }
               m = s / n; printf "vos_mv over %d solved samples: mean %.3f mV, sigma %.3f mV\n", n, m, sqrt((q - n * m * m) / (n - 1)) }'
