#!/bin/sh
# sh runs/loop_compare.sh BEFORE AFTER
# the loop bench's margins and crossing frequencies at every point that two run folders
# of `signoff sim signoff/channel.toml loop` both hold (BEFORE/<point>/loop_* against
# AFTER/<point>/loop_*), read by checks/margin.tcl: one line a point and loop file with
# both margins, their difference in degrees and the crossings' ratio less one, then the
# largest of each over all of them
set -e
before=$1
after=$2
if [ ! -d "$before" ] || [ ! -d "$after" ]; then
    echo "usage: sh runs/loop_compare.sh BEFORE AFTER (two folders of run folders)" >&2
    exit 2
fi
count=0
for point in $(ls "$before"); do
    [ -d "$after/$point" ] || continue
    for file in loop_0 loop_1 loop_2 loop_in_0 loop_in_1 loop_in_2; do
        a=$(env -u SIGNOFF_DIR tclsh checks/margin.tcl "$before/$point/$file")
        b=$(env -u SIGNOFF_DIR tclsh checks/margin.tcl "$after/$point/$file")
        printf '%s %s %s %s\n' "$point" "$file" "$(echo "$a" | awk '$1 ~ /^pm_(deg|hz)$/ {printf "%s ", $3}')" \
            "$(echo "$b" | awk '$1 ~ /^pm_(deg|hz)$/ {printf "%s ", $3}')"
        count=$((count + 1))
    done
done | awk '
    { d = $5 - $3; if (d < 0) d = -d; r = $6 / $4 - 1; if (r < 0) r = -r
      printf "%s %s pm %.4f -> %.4f deg (%.4f), crossing %.6g -> %.6g Hz (%.2e)\n", $1, $2, $3, $5, d, $4, $6, r
      if (d > dmax) { dmax = d; dwhere = $1 " " $2 }
      if (r > rmax) { rmax = r; rwhere = $1 " " $2 }
      n++ }
    END { if (n == 0) { print "no point in both folders"; exit 1 }
          printf "%d loop files; largest margin difference %.4f deg (%s), largest crossing ratio less one %.2e (%s)\n", n, dmax, dwhere, rmax, rwhere }'
