#!/bin/sh
# sh runs/strings_width.sh
# one nfet_01v8 string of 40 gates of 4/20 um against two parallel strings of
# 40 gates of 2/20 um (the same W/L) and against one string like itself, and
# one pfet_01v8 string of 33 gates of 8/20 um against two of 4/20 um, each
# output held at the diode's voltage, at 20 nA and 27 C at the five process
# corners; kit devices only
set -e
run=build/strings_width
mkdir -p $run
echo "set ngbehavior=hsa" > $run/.spiceinit
string() {
    echo ".subckt $1 d g s b"
    below=s
    for k in $(seq 1 $4); do
        above=n$k
        [ $k -eq $4 ] && above=d
        echo "X$k $above g $below b $2 W=$3 L=20"
        below=$above
    done
    echo ".ends"
}
for corner in tt ss ff sf fs; do
    {
        echo "* string widths at $corner"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
        string n4 sky130_fd_pr__nfet_01v8 4 40
        string n2 sky130_fd_pr__nfet_01v8 2 40
        string p8 sky130_fd_pr__pfet_01v8 8 33
        string p4 sky130_fd_pr__pfet_01v8 4 33
        cat <<'DECK'
Vdd vdd 0 1.8
Inin vdd nin 20n
Xn0 nin nin 0 0 n4
Ehn hn 0 nin 0 1
Vnarrow hn narrow 0
Xna narrow nin 0 0 n2
Xnb narrow nin 0 0 n2
Vsame hn same 0
Xns same nin 0 0 n4
Ipin pin 0 20n
Xp0 pin pin vdd vdd p8
Ehp hp 0 pin 0 1
Vpnarrow pnarrow hp 0
Xpa pnarrow pin vdd vdd p4
Xpb pnarrow pin vdd vdd p4
.control
set num_threads=1
op
let n_narrow_pct = (i(vnarrow) / 20n - 1) * 100
let n_same_pct = (i(vsame) / 20n - 1) * 100
let p_narrow_pct = (i(vpnarrow) / 20n - 1) * 100
print n_narrow_pct n_same_pct p_narrow_pct
.endc
.end
DECK
    } > $run/$corner.sp
    (cd $run && ngspice -b $corner.sp 2>&1) | grep -E '_pct = ' | tr '\n' ' ' | sed "s/^/$corner: /"
    echo
done
