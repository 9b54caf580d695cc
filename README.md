# naptile

    make                             # every layout, schematic netlist, LEF and symbol of the library, and the block layouts, into build/
    make SIZES=path/to/name.tbl      # the same for a size table of one's own, into build/name/
    make test                        # the project's own tests
    make check-layout                # centroid, row-end dummy and guard-ring checks of every built cell and block
    make design-point                # LSB, swing, ferrocene peaks, and Iref and frame margin at every full corner

naptile is a Magic Tcl library for the SKY130 process (sky130A under `$PDK_ROOT`). Small leaf cells, painted box by box by the package's own procedures, are tiled into parameterised analog primitives. The primitives will in turn build one readout channel of the dual-slope current-to-digital converter of "Active CMOS Sensor Array for Electrochemical Biomolecular Detection" (section III.B).

## Tools

The kit is read from `$PDK_ROOT/sky130A`. `make` takes `/opt/pdk` when `PDK_ROOT` is not set, but Magic's start command and the `.lib` line of an ngspice deck below need it in the environment (`export PDK_ROOT=/opt/pdk` for a kit installed there). The build needs Magic, ngspice and tclsh 8.6, the layout checks Python 3 with KLayout's `klayout.db` module, and the symbol tests xschem. Sign-off needs `signoff`, which runs the kit's DRC decks, Magic and netgen for LVS, extraction, the LEF check and the specification benches. Only a run whose last line is `SIGNOFF PASS` is signed off. The primitive library ends `SIGNOFF PASS`. The channel ends `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are not built or not laid out yet; both of its blocks so far, the integrator amplifier and the input buffer, are laid out. A size table of one's own is signed off by `signoff/table.toml` (section "Tables of one's own").

    signoff run signoff/primitives.toml
    signoff run signoff/channel.toml
    signoff run signoff/table.toml -D table=name

`.ci/run` builds, runs the tests, the layout checks and `make design-point`, builds and checks the example table `tests/cases/example.tbl` into `build/example/`, shows that the copies carrying the planted quad and string faults stay clean in DRC and LVS (`tests/faults/clean_copy.sh`), runs the three sign-off configurations whole (the table's on the example) and prints `signoff/pending`.

## Library

| cell | content |
|---|---|
| `mirror_n1to1`, `mirror_p1to1` | 1:1 mirror tiled as 2:2, pattern ABBA |
| `mirror_n1to4`, `mirror_p1to4` | 1:4 mirror, pattern BBABB |
| `mirror_n3to5`, `mirror_p3to5` | 3:5 mirror tiled as 6:10 in one row of 16 |
| `device_n`, `device_p` | one unit alone in its guard ring, ports D, G, S and B, for device characterisation |
| `mirror_n1to1_wide` | 1:1 nfet_01v8 mirror of units of four 2/5 um gates in series, the integrator amplifier's load |
| `mirror_p1to40`, `mirror_p1to60` | pfet_01v8 mirrors of single 1/2 um gates, 1:40 and 1:60 in one row, the first tail and second-stage source of the integrator amplifier, kept as library sizes |
| `device_p_diode`, `device_p_wide` | one pfet_01v8 of W/L = 2/2 um and one of 20/2 um, the integrator amplifier's bias diode and its ten output devices |
| `device_n_short` | one nfet_01v8 of W/L = 3/5 um, the integrator amplifier's second stage |
| `quad_p`, `quad_plvt` | cross-coupled input quad of pfet_01v8 or pfet_01v8_lvt units, ABBA over BAAB, ports DA, DB, GA, GB, S and B |
| `quad_plvt_long` | the lvt quad with units of 10/4 um, the integrator amplifier's input pair |
| `string_n1to1` | 1:1 nfet_01v8 string mirror, input and output each two parallel strings of 40 gates of 2/20 um (4/800 um a side), pattern ABBA repeated over 160 columns |
| `string_p1to1to1` | 1:1:1 pfet_01v8 string mirror, a diode and two outputs, each one string of 33 gates of 8/20 um (8/660 um), pattern ABCCBA repeated with a Latin block of nine columns at the centre |
| `string_n_ib` | 1:1 nfet_01v8 string mirror, each group one string of 20 gates of 5/20 um (5/400 um); the input buffer's N0 and N1, two rows in parallel |
| `string_p_ib` | gated pfet_01v8 string mirror (ratio G:1:1): two output groups OUT1 and OUT2 on a gate G of their own, each one string of 14 gates of 10/20 um (10/280 um); the input buffer's P1 and P2, two rows in parallel on P0's gate |
| `device_p_narrow` | one pfet_01v8 of seven 0.84/20 um gates in series; two in series are the input buffer's P0 |
| `mim_2x2` | 2x2 active MiM units (1.24 pF) between TOP and BOT, in a ring of 12 dummy units |
| `mim_4x4` | 4x4 active MiM units (4.96 pF, the channel's feedback capacitor) between TOP and BOT, in a ring of 20 dummy units |
| `res_xhigh` | four res_xhigh_po segments of 0.35 by 10 um in series from R0 to R1, a dummy segment at each end of the row, p-tap guard ring as port SUB |

A is the diode-connected input group (port IN) and B the output group (port OUT). The n-type mirrors have a third port VSS, the p-type mirrors VDD. Every row ends in a dummy unit at each end, with its gate, source and drain on the rail, and a closed guard ring of contacted tap (p-tap for nfet_01v8, n-tap in the n-well for pfet_01v8) surrounds the row and ties the body.

In a quad the A units form one side of a differential pair (drain DA, gate GA) and the B units the other (DB, GB), with every source on S. Each row ends in a dummy on B, the n-well and its ring. The upper row is drawn as the mirror image of the lower one about a channel of four metal-2 tracks, and the two source rails meet in a metal-1 strap inside the ring on the left. In `quad_p` and `quad_plvt` a unit is 10/2 um, so that one side is W/L = 40/2 um as the plan's input pair; the integrator amplifier takes `quad_plvt_long`, 40/4 um a side, for its offset.

The sizes are read from `primitives/sizes.tbl`. One unit is a series stack of four nfet_01v8 or pfet_01v8 gates of W/L = 1/5 um on one diffusion strip, so that a unit is a 1/20 um device with the area of four short ones, at a design current of 20 nA per unit. The rows that the integrator amplifier uses depart from that unit where its currents and its offset ask for it, as the table gives.

The reader refuses a row before anything is written, with the table's path, the line and the cell in its message. It refuses a W or L off the 0.005 um grid or below the device's smallest size, a MOS size that the kit's models do not cover at every process corner (section "Model limits"), zero units, a mirror in more than one row (mirrors are tiled as one row), a garbled row and a kit other than sky130A. It also computes the cell's outline as the tiler will draw it and refuses a row whose farthest diffusion point lies more than 14.915 um from the nearest contact of its ring, the reach of the latch-up rules LU.2 and LU.3 as Magic's full deck grows it from the contact. A wide 1:8 mirror of W/L = 4/8 um in stacks of four is refused at 18.585 um. Magic's own latch-up check flags that row too, but passes a 2:3 mirror of W/L = 4/30 um at 17.085 um (a length that the reader now refuses first, as past the models), so the reader is the stricter of the two (the report "Primitives at other sizes", section "Latch-up reach", from `make test` at commit 3b478fa).

A MiM unit is a cap_mim_m3_1 top plate of 12.3 x 12.3 um, 0.310 pF at nominal (2 fF/um2 over the plate grown by 0.15 um each way). Every unit of an array, active or dummy, is drawn alike on one metal3 bottom plate, which is port BOT. The active top plates are joined on metal4 by a strap along each row and a spine in the centre gap, which leaves through the top row of dummies to port TOP. Each dummy top plate is strapped outwards to a via3 on the bottom plate, so that no plate floats. The reader refuses a MiM row whose active array is not written as columns x rows (such as 4x4) or whose stack, rows and unit current are not `-`.

In `res_xhigh` each segment is a uhrpoly body between two xpc heads, and the segments are linked on li1 at alternate ends. R0 and R1 are metal1 pads on the free heads of the first and last segment. Both heads of each dummy are tied to the ring. The drawn uhrpoly is 0.16 um shorter than the l of the size table, because Magic counts 80 nm of each head into the body, so that the extracted L equals l. A res row takes one of the kit's res_xhigh_po widths (0.35, 0.69, 1.41, 2.85 or 5.73 um), and the reader refuses any other.

A string mirror is one row of single-gate columns between a dummy column at each end. A matched device is a string of columns of one group joined in series on metal, so that a device of L = 800 um is 40 gates of the longest L that the models cover rather than a stack on one diffusion strip, whose length the latch-up reach limits. The l column of a strings row is the gate of one column, the stack column the columns of one string, the ratio the parallel strings (fingers) of the input group and of each output group, and iunit the current of one finger. Every output finger has the width of an input finger, because nfet_01v8 strings of 2 um columns against 4 um columns at the same W/L and 20 nA err by -5.4 to -9.4 % over the five process corners (finger widths in one mirror of the table are therefore equal by construction). The columns of all groups are interleaved by `naptile::interleave` so that every group's mean column lies at the row's centre. Even counts are placed in mirror pairs, in rounds that run forwards and back (ABBA, ABCCBA), one odd count takes the centre column and three odd counts take the Latin block ABCBCACAB there. Two odd counts in a row of even length cannot balance and are refused. Within a group the fingers are folded over its columns (a b b a), so that each finger keeps the centre as well when its column count is even.

The drain end of every string is the top of its last column, and the links alternate between the bottom and the top from there, so that the rail end of a string of an even count is at the top. Each column end is taken by a metal-1 stub to a metal-2 track, the links on tracks packed next to the row above and below it, the outputs and IN on full-length tracks above those, and a rail end straight into the ring. All active gates lie on one poly line with a contact in every gap to IN. A strings row has two or three groups, whose ports are IN and OUT, or IN, OUT1 and OUT2, and the rail. A ratio written G:A:B makes a gated row: no group is a diode, every group has an output of its own (OUT1, OUT2), and the gate line goes to a track G beyond the outputs, for strings that take their gate from a diode outside the row (the input buffer's P1 and P2 on P0). Its bench drives G from OUT1's voltage through a unity source, so that OUT1 takes the input current as a diode would, and holds OUT2 against it. The reader refuses a row whose tracks take the columns past the latch-up reach (nine strings of 40 gates of 20 um are refused at 16.085 um, six pass at 14.585 um) and a gate past the models, as for any MOS row.

The common-centroid placement is computed by `naptile::arrange`, which pairs every slot with its mirror image through the centre of the array and hands whole pairs to each group. A ratio whose coordinate sums cannot be whole, such as 3:5 in eight units, is refused, and `naptile::balance` takes the smallest multiple that balances within 64 units in all, refusing a ratio that needs more. The limit was 32 until the 1:60 mirror of the integrator amplifier, which balances in 61 units.

## Model limits

The largest sizes of nfet_01v8, pfet_01v8 and pfet_01v8_lvt are read by `naptile::models` from the model cards that the benches and sign-off load. These are the sections tt, ss, ff, sf and fs of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` with every file that they include, and a MOS row is accepted only if its W and L simulate at all five as sign-off runs ngspice. The l column of a row is the L of each gate of a stack, so it is checked as it stands. The library is read once in a process. `PDK_ROOT` is taken from the environment and otherwise, inside Magic, from the variable that the magicrc sets, and `make` exports its own default. A missing `PDK_ROOT`, a model file that cannot be read, a missing section or device, a device without binned cards and a card without one of its four limits, or with a limit that is not a plain number, all stop the reader.

Each device is a subcircuit whose MOS line names a family of binned cards (`pshort_model.1` to `pshort_model.48` for pfet_01v8), each holding a range of L and W. Sign-off starts ngspice 45 with `set ngbehavior=hsa`, as the kit's own ngspice start-up file does, and under hsa the card is chosen in two steps. When the device's subcircuit is expanded, ngspice keeps only the cards with lmin <= L < lmax and wmin <= W < wmax, where the W and L written on the instance line are multiplied by the models' scale of 1e-6 and compared with the card's limits in single precision. Of these it takes the last card of the file that holds the size within 1 nm. A size on the edge that two bins share is therefore held by the bin that starts there, and the outermost lmax (20.2 um) and wmax (1010 um) are held by none. The largest sizes on the 5 nm grid are L = 20.195 um and W = 1009.995 um for all three devices, at every corner. Rounding to single precision moves a size by a few pm at most, so on the grid only a size exactly on an edge is affected. The rule applies to sizes written as plain numbers, which is how the schematic netlists write them. ngspice started without hsa holds a size within 1 nm of either limit, takes the card read later on a shared edge and simulates L = 20.2 um, so a deck run without the kit's start-up file can pick a different card from sign-off.

A size inside a bin can still stop ngspice. BSIM4 sizes each parameter of a card as P + PL/Leff + PW/Weff + PP/(Leff Weff) and stops the run on a pclm that is not positive, among other checks. The reader computes the parameters that depend on the size and that this check reads (pclm, drout, dsub, delta and u0) for the card that ngspice takes at each corner, with Leff and Weff moved by the corner's sw_polycd and sw_activecd. hsa leaves these values as they are. BSIM4 also checks vsat at the simulation temperature, which the reader does not follow. In the kit's cards pclm turns negative near some bin edges at ss or ff, so that the lengths covered depend on W. Sign-off's start-up file also sets `ng_nomodcheck`, under which ngspice skips these checks and runs such a size. The reader refuses it all the same, because BSIM4 takes a pclm that is not positive as a fault of the card.

| device | W (um) | L covered (um) | ended by |
|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 to 18.8 | pclm at ss |
| nfet_01v8 | 0.425 | 0.15 to 19.49 | pclm at ss |
| nfet_01v8 | 0.43 to 1009.995 | 0.15 to 20.195 | lmax |
| pfet_01v8 | 0.42 to 0.505 | 0.15 to 19.965 at W = 0.42, rising to 20.045 at W = 0.505 | pclm at ss |
| pfet_01v8 | 0.51 to 0.545 | 0.15 to 7.71 and 17.385 to 20.055 at W = 0.51, narrowing to 0.15 to 6.31 and 19.555 to 20.175 at W = 0.545 | pclm at ff around the gap, at ss above |
| pfet_01v8 | 0.55 to 0.995 | 0.15 to 20.195 | lmax |
| pfet_01v8 | 1 to 1.035 | 0.15 to 5.555 at W = 1, rising to 7.865 at W = 1.035 | pclm at ss |
| pfet_01v8 | 1.04 to 6.97 | 0.15 to 20.195 | lmax |
| pfet_01v8 | 6.975 to 6.995 | 0.15 to 7.995 at W = 6.975, falling to 7.98 at W = 6.995 | pclm at ff |
| pfet_01v8 | 7 to 1009.995 | 0.15 to 20.195 | lmax |
| pfet_01v8_lvt | 0.42 to 0.54 | 0.35 to 20.195 | lmax |
| pfet_01v8_lvt | 0.545 | 0.35 to 0.89 | pclm at ff |
| pfet_01v8_lvt | 0.55 to 1009.995 | 0.35 to 20.195 | lmax |

The table sums up `tclsh scripts/model_limits.tcl` at commit 1a5d7c6, which steps W by 5 nm up to 10 um and by 1 um above, and `sh runs/model_limits.sh` at the same commit runs single devices in ngspice under hsa on bin edges and at ten of these limits. Each limit simulates at all five corners and stops 5 nm outside it at the corner that sets it (report "MOS model limits"). A row outside these lengths is refused with the limit in its message, for example `L 19.97 um of pfet_01v8 at W 0.42 um is above 19.965 um, the largest that its models cover (at ss, bin pshort_model.41 gives pclm -9.25e-05, which the parameter check of BSIM4 refuses)`. A length in a gap is refused with the lengths that are covered at that W, and a W above 1009.995 um with that limit.

`make test` runs its benches, its single devices and the netlisted symbol in folders of their own, each with a `.spiceinit` that holds `set ngbehavior=hsa`, so that they bin sizes as sign-off does. It leaves `ng_nomodcheck` out, so that BSIM4's checks still stop a run.

## Layout

| layer | use |
|---|---|
| poly | gates of a stack, joined across the gaps between active units and taken up by a spine in each gap |
| li1 | source rail of the row, drain and gate contacts, dummy shorts, resistor links and dummy ties |
| met1 | guard ring, drain and gate stubs, resistor ports |
| met2 | the IN and OUT tracks above the row, with the port labels, and the series links of a string mirror above and below its row |

The schematic netlist of each cell is written from the size table by `naptile::schematic`, separately from the layout code, and lists every series device and dummy.

A dummy of one gate has its source and drain on the rail, and a dummy resistor segment has both ends on SUB. Magic's extractor gathers the ends of a device by net, so it finds one end on such a device, writes the device with both ends on that net and warns that a terminal is missing (`device missing 1 terminal; connecting remainder to node VDD`). No drawing with every terminal on the rail avoids the warning, and the device that Magic writes is the dummy of the schematic, so LVS matches. Mirrors and quads of one-gate units therefore warn once for each dummy, two a row, and every resistor twice. A dummy stack of two or more gates has a series net between its gates and gives no warning, and neither does a MiM dummy, because Magic takes the top plate of a capacitor as its gate and needs the bottom plate as its only terminal. After the flat extraction of each cell the build reads Magic's feedback and writes one line into the build log (`build/primitives.log`, or the log of a table's own folder) in place of Magic's bare count of warnings, for example

    quad_p: 4 dummies of one gate have gate, source and drain on B, and Magic extracts each with one diffusion terminal and a warning that the other is missing

A warning of another kind, or one on a device with a terminal off the net that Magic names, is written with its place and Magic's text as an unexplained extraction warning, and `make test` fails on it.

The build checks every cell with Magic's full rule deck in a second Magic process, which loads the saved `.mag` files and flattens each cell, because a leaf unit alone has no tap and breaks the latch-up rules that its ring satisfies in context. A cell with any error stops the build. The second process reads what was saved and leaves the drawing session, which may be a user's, without flattened copies.

Magic 8.3.629 leaves the URPM implant of a res_xhigh_po body out of every GDS write of a cell after the first in a session. Each resistor therefore draws its segment leaf afresh under a name of its own (`res_xhigh_segment`), and a test builds resistors one after another in one session and finds URPM in every GDS. A resistor cell whose GDS is written again by hand in the same session comes out without the implant.

## Ports

Every primitive takes its ports, in order, from one list in `naptile/ports.tcl`. The `.subckt` line of the schematic netlist, the numbered port labels of the layout (and so the LEF) and the pins of the xschem symbol all follow it.

| kind | ports (direction, use) |
|---|---|
| mirror | IN (input), OUT (output), VSS or VDD (inout, ground or power, from the device's rail) |
| strings | IN (input), OUT (output) for two groups or OUT1, OUT2 (output) for three, VSS or VDD (inout, from the device's rail); a gated row OUT1, OUT2 (output), G (input) and the rail |
| device | D (inout), G (input), S (inout), B (inout) |
| quad | DA, DB (output), GA, GB (input), S, B (inout) |
| mim | TOP, BOT (inout) |
| res | R0, R1 (inout), SUB (inout, ground) |

The build writes an xschem symbol of every cell into `build/xschem/`. The symbol carries the cell's subcircuit, the same text as in `build/spice/`, in its `spice_sym_def` attribute. A schematic that places it is netlisted as a call of the cell (`x1 IN OUT VSS mirror_n1to4`), and xschem writes the `.subckt` into the deck once, however many instances there are. The deck then needs only the kit's model library, and a symbol copied away from the build folder works the same.

A symbol is placed by its file name alone (`C {mirror_n1to4.sym} ...`), which xschem looks up on its library path. The path is set in an `xschemrc` in the folder where xschem is started, or in `~/.xschem/xschemrc`, with the clone's absolute path in place of `<clone>`:

```
append XSCHEM_LIBRARY_PATH :<clone>/build/xschem
```

A size table of one's own is built into `build/<table name>/xschem`, which is appended with a line of its own. A schematic is netlisted in batch with `xschem -n -s -q -x -o OUTDIR --rcfile xschemrc FILE.sch`, which writes `OUTDIR/FILE.spice`.

The model library is added to the deck by hand or as a `code_shown.sym` element of the schematic whose value is the line, here for a kit under `/opt/pdk`:

```
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
```

ngspice 45 also accepts `$PDK_ROOT/sky130A/...` when the variable is set, and stops with "Cannot read environmental variable PDK_ROOT" when it is not. A literal path does not depend on the environment.

A symbol that is not on the library path is not an error to xschem. It writes `*  x1 -  mirror_n1to4  IS MISSING !!!!` in place of the call and exits with status 0, and ngspice then runs the deck without the cell. xschem 3.4.7 gives a non-zero status for other faults, such as an output pin that nothing drives (status 10), but not for a missing symbol. A netlist must therefore be searched for `IS MISSING` before it is simulated (`grep -c "IS MISSING" deck.spice` must give 0).

The facts of each device (Magic layers, tap type, rail and its use, SPICE model, smallest W and L, resistor widths) are kept in one table, `naptile/kit.tcl`, which the reader, the leaf painters, the schematic writer and the tilers all read. The table also names the ngspice library and the process corners from which `naptile/models.tcl` reads the largest MOS sizes.

## Using the library from Magic

One call builds one primitive from the fields of one size-table row and writes its views into the subfolders of the folder given, as a build does (`mag` with its leaf cells, `gds`, `spice`, `lef`, `xschem` and the flat extraction in `ext`), after which the cell is checked with Magic's full rule deck, its line is printed as `make` prints it, and the cell is loaded. The kit is the one that Magic has loaded. Started in the top folder of a clone:

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

    % lappend auto_path naptile
    % package require naptile
    % naptile::primitive {mirror_n2to3 mirror nfet_01v8 1.5 2.0 2 2:3 1 50n} build/calls

A row that the reader refuses writes nothing, and the error names the row as `naptile::primitive:1`. The call returns the path of the `.mag` file (`build/calls/mag/mirror_n2to3.mag`) and prints

    built mirror_n2to3 (ABBBA), 0 magic drc errors, diffusion within 4.085 um of a ring contact

with the placement pattern, the count of Magic's full rule deck and the farthest diffusion point from a contact of the ring. `python3 checks/layout.py --build build/calls mirror_n2to3` runs the layout checks on it. The leaf cells take the folder's name as a prefix (`calls_unit_nfet_01v8_w1500_l2000_s2`), for the reason given under "Tables of one's own". For many cells, a size table of one's own is the better route.

## Tables of one's own

A size table written as `primitives/sizes.tbl` is built with `make SIZES=path/to/name.tbl` into `build/name/`, which holds the same subfolders as the reference build in `build/`:

| folder | content |
|---|---|
| `mag/` | the cells and their leaf cells, for Magic |
| `gds/`, `lef/` | GDS and LEF of each cell |
| `spice/` | the schematic netlist of each cell |
| `xschem/` | the xschem symbol of each cell |
| `ext/` | the flat extraction that the layout checks read |
| `bench/` | a testbench of every cell of the table (`name.sp`, and `name_strings.sp` for its string mirrors) and its sign-off rows (`name.toml`, `cells.toml`) |
| `primitives.log` | Magic's output of the build |

Building one table leaves `build/` and every other table's folder as they were, and `make` of the reference tables leaves `build/name/` alone, so each table is built once and stays until `make clean SIZES=path/to/name.tbl` (or `make distclean`, which removes every build). A table builds one folder. Its name must be a lower-case identifier and may not be that of a folder of the reference build (such as `lef` or `bench`), and its cells may not take the name of a reference cell, because a Magic session or a deck that reads both folders would then find two cells of one name. The leaf cells of the folder take the table's name as a prefix (`mine_unit_nfet_01v8_w2000_l4000_s1`, `mine_ring_ptap_corner`) for the same reason: Magic, finding one cell name in two folders on relative paths, renames one of them (`Cell name conflict`), and a `writeall` then leaves the other cell's `.mag` naming a file that does not exist.

The columns of a row are those of `primitives/sizes.tbl`, whose head comments give them in full:

| column | content |
|---|---|
| cell | the cell's name, a lower-case identifier |
| kind | `mirror`, `strings`, `device`, `quad`, `mim` or `res` |
| device | nfet_01v8, pfet_01v8 or pfet_01v8_lvt for MOS kinds, cap_mim_m3_1 or res_xhigh_po |
| w, l | um, of one gate of a stack, of one MiM top plate or of one resistor segment |
| stack | gates in series in one unit, columns in series in one string, or resistor segments in series (`-` for a MiM array) |
| ratio | A:B for a mirror (input:output units before balancing), A:B or A:B:C for a string mirror (the fingers of each group), G:A:B for a gated string mirror, `-` for a device, 4:4 for a quad, columns x rows of active units for a MiM array |
| rows | 1 for a mirror, string mirror or device, 2 for a quad, `-` otherwise |
| iunit | the design current of one unit or finger (such as 20n), which the table's bench feeds; `-` for MiM arrays and resistors |

A Magic session places the cells after `addpath build/name/mag` (and `addpath build/mag` for the reference cells), for example `getcell my_n1to2`. An ngspice deck reads the kit's models and the cell's netlist:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include build/name/spice/my_n1to2.spice

The `.lib` line is the one of section "Ports", and a relative include path is read from the folder where ngspice runs. A schematic in xschem places the symbols of `build/name/xschem`, which bring their netlists. `make check-layout SIZES=path/to/name.tbl` runs the layout checks on the table's cells.

`make` reads the tables before Magic starts. A refused row stops it with one line, which names the table, the line and the cell, and nothing is written:

    Makefile:29: *** size table mine.tbl:6: my_p1to8: device 'pfet_01v9' is not one of nfet_01v8 pfet_01v8 pfet_01v8_lvt.  Stop.

Magic's own start-up lines and any error of a later step go to `build/name/primitives.log`, whose error lines are printed when the build fails.

The table is signed off, once it is built, with

    signoff run signoff/table.toml -D table=name

which runs drc, lvs, pex and lef on every cell of `build/name/` and the table's bench at every CI corner. Without `-D` the configuration takes the example table `tests/cases/example.tbl`, which must then be built into `build/example/`. Each mirror is held to its own ratio (`CELL_ratio`, the output current with OUT held at the voltage of IN, within 0.5 % of B/A, the limit of the reference mirrors). Because both drains sit at one voltage, that row catches a unit wired to the wrong group or a leak in the layout. It does not hold the error that the output resistance gives when OUT sits at another voltage, which depends on the circuit that the mirror is placed in. A string mirror is held in the same way at each output, within 0.1 % of its finger ratio, the systematic share that the plan gives the reference mirrors (`CELL_ratio`, or `CELL_out1_ratio` and `CELL_out2_ratio` for three groups; a gated row of two groups holds OUT2 against OUT1 as `CELL_ratio`). Each quad is held to the reference quad's offset (`CELL_offset`, at most 0.2 mV as a differential pair). A device is held to a stack of kit devices of its size beside it in the bench (`CELL_stack`, drain current within 0.5 % at |VGS| = |VDS| = VDD / 2), and a resistor to its count of segments (`CELL_segments`, its resistance over that of one kit segment, within half a segment). An array must hold at least its count of active units less half a unit (`CELL_units`, its capacitance over that of one kit unit). The wiring between the plates only adds to an array and has no upper bound, because at small units it is a large share: 23 % of a 2x2 array of 1 x 1 um units at tt and 31 % at ff_hot, against 1.0 % for `mim_4x4` (`signoff sim signoff/primitives.toml sweep --corner C` and `sizes --corner tt` at commit bd6f595). The spread of mirrors, string mirrors and quads over 40 mismatch samples at tt, a device's drain current, an array's capacitance and wiring share and a resistor's resistance are printed as stretch rows for the datasheet and gate nothing. A clean table ends `SIGNOFF PASS`, and the report is in `build/signoff/table-name/`. The example table's figures and a trial of this section on a clean clone are in the report "Tables of one's own". The build writes the same bench for the reference tables into `build/bench/`, and `signoff/primitives.toml` takes the rows of both from there, so every reference cell and every row of the sweep is simulated and its spread recorded.

## Size sweep

`primitives/sweep.tbl` holds rows off the reference sizes, which `make` builds beside the reference cells and `signoff/primitives.toml` lists for drc, lvs, pex and lef. They have no rows of the specification, and the rows that the build writes for them (section "Tables of one's own") hold each mirror to its ratio and each quad to its offset. Each passed drc, lvs, pex, lef and the layout checks in `signoff run signoff/primitives.toml` and `make check-layout` at commit 3b478fa (report "Primitives at other sizes"). `sweep_n2to3_long`, shortened twice since, passed them again at its present size in the same two commands at commit 1a5d7c6, where sign-off also simulated every row of the sweep's bench at every CI corner and ended `SIGNOFF PASS`.

| cell | what it exercises |
|---|---|
| `sweep_p2to3_odd` | pfet_01v8 2:3 mirror, W/L = 0.855/1.41 um (W an odd number of 5 nm steps), stack of four |
| `sweep_device_p_odd` | pfet_01v8 device, W/L = 0.575/1.295 um, stack of two |
| `sweep_n1to1_min` | nfet_01v8 at its smallest W/L = 0.42/0.15 um, one gate |
| `sweep_device_p_min` | pfet_01v8 at its smallest W/L = 0.42/0.15 um, one gate |
| `sweep_plvt1to4_min` | pfet_01v8_lvt 1:4 mirror at its smallest W/L = 0.42/0.35 um |
| `sweep_n1to8` | nfet_01v8 1:8 mirror, W/L = 2/1 um, stack of two |
| `sweep_n2to3_long` | nfet_01v8 2:3 mirror of W/L = 4/20.195 um, 12.085 um from the ring's contacts, the longest gate that the reader accepts for this row, set by the models as ngspice bins them under hsa (`make` at commit 1a5d7c6) |
| `sweep_quad_n_odd` | nfet_01v8 quad of W/L = 1.005/0.505 um, stack of two |
| `sweep_string_n3` | nfet_01v8 1:1:1 string mirror of three gates of 1/2 um a string, the Latin block alone |
| `sweep_string_plvt` | pfet_01v8_lvt string mirror of five gates of 0.845/3.005 um, one input and two output fingers, the odd input group on the centre column |
| `sweep_string_single` | nfet_01v8 string mirror of one gate of 0.42/0.15 um a finger, two fingers a side, no links |
| `sweep_string_p_long` | pfet_01v8 string mirror of two gates of 0.55/20.195 um, two input fingers and one output finger |
| `sweep_mim_min`, `sweep_mim_odd` | 2x2 MiM array of 1 x 1 um units, 3x1 array of 5.005 x 3.005 um units |
| `sweep_res_min`, `sweep_res_wide` | one res_xhigh_po segment of 0.35 x 0.51 um, three of 1.41 x 5 um |
| `sweep_res_psdm` | two segments of 5.73 x 1.625 um, where a ring margin of 600 nm left the heads' PSDM 375 nm from the ring's, under the 380 nm of psdm.1 |

`tclsh scripts/size_draw.tcl COUNT SEED` prints a table of random rows within the reader's limits, leaving out and counting the rows that the reader refuses, for a wider probe than the sweep (`make SIZES=draw.tbl`). Its runs are scores recorded in `runs/`, and CI does not run it.

## Adding a primitive

A new kind touches these files:

| file | change |
|---|---|
| `naptile/sizes.tcl` | the kind and its devices in `kinds`, the checks of its own columns in `entry`, its placement pattern in `naptile::arranged` |
| `naptile/ports.tcl` | its ports, in subcircuit order |
| `naptile/KIND.tcl` | `frame`, which returns the ring's edges and the diffusion boxes in nm without drawing, and `build`, which draws the cell from the leaf cells and labels each port with `naptile::pin` |
| `naptile/schematic.tcl` | `schematic::KIND`, which writes the netlist from the size-table row alone |
| `naptile/bench.tcl` | `bench::KIND`, the test circuit of a cell of that kind and its figures, and its sign-off row in `bench::rows` |
| `naptile/naptile.tcl` | the new file in the list of parts |
| `naptile/kit.tcl` | a device that is not in the table yet |

The new kind then needs a row in a size table, tests in `tests/`, its cells in `signoff/primitives.toml` and its committed LEF. The 5 nm grid, the ring pieces and the leaf cells stay as they are, the schematic is written without reading the layout, and the port order of a released kind stays fixed because LEF views and symbols depend on it.

## Design point

`make design-point` runs `scripts/design_point.tcl` on `scripts/design_point.in`, `signoff/corners-full.toml` and `signoff/corners-ci.toml`, which may also be given as its three arguments. The input file holds one key, value and unit a line, and a missing key, an unknown key, a value that is not a number or a unit of the wrong kind stops the script with the file and line. The script prints the converter's figures, the ferrocene peaks of equation (1) of the paper against the LSB and the noise floor, and Iref, t2 at full scale and the frame margin at every corner of the full set. Iref is computed from the simulated resistance of one res_xhigh segment and from the temperature coefficients of the kit's two model cards of its body. ngspice runs one small deck for each process and r+c corner, in `build/design_point/`. The script exits non-zero when a frame margin is negative, when the CI corners lack the corner of the lowest or the highest Iref (matched by process, temperature, res, cap and supply), or when equation (1) misses the paper's own case of section IV.D by more than 0.5 pA. The figures and the findings on the temperature coefficient are in the report "Design point".

## Integrator amplifier

`blocks/opamp/opamp.spice` is the schematic of the integrator amplifier `opamp` (ports INN, INP, OUT, IBIAS, VDD, VSS), written by hand from the library's cells: the `quad_plvt_long` input quad, the `mirror_n1to1_wide` load, the `device_n_short` common-source second stage, one `device_p_diode` on IBIAS (20 nA) and ten `device_p_wide` copying it, four into the tail and six into the second stage, and Miller compensation by `mim_2x2` in series with `res_xhigh`. It holds no ideal element; its `.include` lines name the built netlists in `build/spice/`. The sizes and budgets are in the block rules (`doc/blocks.rst`), the figures at every CI corner in the report "Integrator amplifier".

| bench | prints | row |
|---|---|---|
| `benches/op.tcl` with `benches/op.sp` | follower with its output at VAGND - 0.47 V, VAGND and VAGND + 0.47 V: `tail_vsd_mv`, `sat_margin_mv` (Vds less the larger of Vdsat and 4 UT, the least over every device that must saturate), `saturating_devices`, the stage currents and the supply | `opamp_headroom` of the project's configuration, above 0 at every CI corner |
| `benches/dcgain.sp` | `gain_db` at 1 Hz with the output held by a DC servo at the row's `vout` | `dc_gain` |
| `benches/offset.sp` | `vos_mv` of the follower at VAGND | `offset_sigma`, 40 samples |
| `benches/loop.tcl` with `benches/loop.sp` | the integrator with `mim_4x4` as Cf and an nfet reset switch, states 0 to 3 set by a DC servo, and `inbuf` with the Randles model on IN, at electrode currents of -50, 0 and +50 nA; `vint_off_mv` (VINT from its level; the deck quits with an error past 10 mV), `in_off_mv` (IN from VWE; past 20 mV), `stepped_ops` (operating points of the measuring run that needed stepping), and both loop gains by Tian's probe into `loop_0` to `loop_2` and `loop_in_0` to `loop_in_2`, which the script passes to `checks/margin.tcl ... -as pm_in ...` | `phase_margin`, `input_phase_margin` |

The buffer's outputs go to N in states 1 to 3 and to the dump node at VAGND in state 0, and 50 fF on N stands in for the steering switches. The test "opamp: crossover" compares the crossover of the loop at state 2 with GBW Cf / (Cf + C_N) from the operating point and the capacitances of the same circuit.

Every ac analysis solves its operating point again, and from the kit's initial guess Newton's method does not reach the operating point of these amplifiers, whose nodes are fed by currents of tens of nA. So the loop bench is a script, `benches/loop.tcl`, which runs `benches/loop.sp` twice: first for the operating point at no electrode current alone, by source stepping, writing its node voltages with ngspice's `wrnodev`; then for the measurement, with those voltages as `.nodeset` lines, from which every operating point converges in a few Newton iterations (relative tolerance 1e-4, KLU solver). A run whose log shows ngspice's transient fallback (the end of a 10 us transient taken as the operating point) fails, as does a point with VINT or IN off its level. The causes, the figures before and after at every point and the times are in the report "Loop bench without gmin stepping".

The extraction renumbers every device, so the `op` bench is a script, `benches/op.tcl`, which signoff runs with the netlist of each run (`command` with `cell = "opamp"` in `signoff/channel.toml`). It reads the schematic's subcircuits or the flat extracted cell, finds every MOS with a diffusion end on one of the amplifier's signal nets (INN, INP, OUT, IBIAS, TAIL, DA, DB, CZ) that is not diode-connected and not a dummy, and writes those devices' probes into the deck `benches/op.sp` at its marked lines. That is the drain-side gate of every unit that must saturate, 21 devices of the amplifier, where the former deck read one named device of each group.

### Layout of the amplifier

`blocks/opamp/build.tcl`, which `make` runs after the primitives, places the sixteen built cells of the schematic as subcells (with the instance names of the schematic) and joins them on metal 3 (horizontal runs) and metal 4 (vertical runs), which no primitive but the MiM array uses, with a via stack at each pin, inside the block's own closed p-tap ring on VSS. The ports are metal-4 squares labelled in the top cell over the ring's lower and upper bands: INN, INP, OUT and VSS below, IBIAS and VDD above. It writes `build/mag/opamp.mag`, `build/gds/opamp.gds`, `build/lef/opamp.lef` (committed as `lef/opamp.lef`) and the flat extraction `build/ext/opamp.ext`, and checks the block with Magic's full rule deck as the primitives are checked. The procedures are `naptile/block.tcl`: `put` places a cell by its box, `at` finds a point on a pin of a placed cell from the cell's LEF view, `path` draws a run of points or pins, and `ring` and `pin` draw the ring and the ports. `python3 scripts/render_layout.py build/gds/opamp.gds opamp doc/opamp.png 1000` draws the picture of `doc/blocks.rst`. Figures, times and the layout checks on the block are in the report "Layout of the integrator amplifier".

## Input buffer

`blocks/inbuf/inbuf.spice` is the schematic of the input buffer `inbuf` (ports IN, SENSE, VWE, OUT, TWIN, IBIAS, VDD, VSS): a folded-cascode buffer amplifier from `quad_p_fast`, `mirror_plvt_top` and the `device_*` cells of the size table, the common-gate device `device_n_cg`, and IB with its twin from `string_p_ib`, `string_n_ib` and `device_p_narrow`. SENSE is tied to IN in the channel. The sizes are in the block rules (`doc/blocks.rst`), the figures in the reports "Input buffer on schematic" and "Settling at Rs = 10 kohm", and the offset's parts, the frame at three sigma and trials of the top mirror in the report "Input buffer offset" (`sh runs/inbuf_offset/run.sh VARIANT` runs a trial).

| bench | prints | row |
|---|---|---|
| `benches/inbuf_dc.tcl` with `benches/inbuf_dc.sp` | the smallest saturation margin at -50, 0 and +50 nA over the devices found by their nets, `vos_mv`, `vos_abs_mv`, `ib_na`, `twin_na`, `ib_diff_pct`, `ib_match_pct`, `idd_ua`, and the delivered current over 17 electrode currents into `inbuf_dc`, which the script passes to `checks/inl_share.tcl` | `inbuf_inl_share`, `ib_match`, `ib_sigma`, `inbuf_offset` (40 samples) and `inbuf_offset_systematic` |
| `benches/settling.sp` | the error current after a step from -50 to +50 nA and back, in LSB per second, into `settle_up` and `settle_down`, which `checks/settling.tcl` integrates over the t1 of the frames that start 200 us after each step | `settling` (Rs = 275 ohm), `settling_rs10k` (Rs = 10 kohm, out of reach) |

`sh runs/settling_rs10k/run.sh` runs the settling trials of the report on a buffer variant. Its variants and `runs/settling_rs10k/strings.spice` keep the strings of the schematic of their commit, and `runs/settling_rs10k/attempt1.md` to `attempt3.md` are the records of the three attempts that `out_of_reach` of the row names.

The `inbuf_dc` bench is a script for the same reason as the `op` bench: `benches/inbuf_dc.tcl` reads the netlist that signoff gives, chooses every MOS with a diffusion end on TAIL, FL, FR, X, GATE, OUT, IN, TWIN, N0 or P0 that is not diode-connected (42 devices), writes their margins into `benches/inbuf_dc.sp` at its @PROBES@ line, runs it and passes the sweep to `checks/inl_share.tcl`.

### Layout of the input buffer

`blocks/inbuf/build.tcl` places the 50 built cells of the schematic in rows (from the bottom: the two `string_n_ib` rows; the bias strings, the quad, the twelve fold sinks, the cascodes, the top mirror and the common-gate device; the tail and bias devices; the two `string_p_ib` rows; P0 standing at the right) and joins them on metal 3 and metal 4 over the cells. GATE and X, whose capacitance sets the input loop's margin, run as short metal-2 lines onto the top mirror's tracks instead. Every wire that the script draws carries its net (`naptile::block::net`), and the build stops when two wires of different nets on one metal touch or lie closer than the metal's least space (`naptile::block::clashes`), which Magic's rule check does not see. Ports: IN, SENSE, VWE, OUT and VSS on the lower edge, TWIN, IBIAS and VDD on the upper. `python3 scripts/render_layout.py build/gds/inbuf.gds inbuf doc/inbuf.png 1200` draws the picture of `doc/blocks.rst`. Figures, times and the layout checks are in the report "Layout of the input buffer". The test "opamp: crossover" compares the crossover of the loop at state 2 with GBW Cf / (Cf + C_N) from the operating point and the capacitances of the same circuit.

## Layout checks

`make check-layout` runs `checks/layout.py` on every cell of the size table. It prints one line for each check and cell, marked `pass`, `FAIL` or `n/a`, and exits with a non-zero status if any check failed. Devices and their nets are read from `build/ext/CELL.ext`, Magic's extraction of the flattened cell, and the guard ring from `build/gds/CELL.gds`.

| check | rule |
|---|---|
| centroid | the area-weighted centroids of all groups lie within one 5 nm grid step of each other in x and in y; a cell with one group compares it with the centroid of all its units, dummies included |
| row-ends | the leftmost and rightmost device of every row (devices of equal y), and the lowest and highest plate of every column of a capacitor array, belong to dummy units |
| ring | the tap is one polygon with one hole, it encloses every gate (poly over diff), resistor body and capacitor plate, and tap contacts lie on each of its four sides |

A unit is one device, or a series chain of MOS or resistor devices joined by internal nets, which touch exactly two diffusion or resistor ends and no gate, port or other terminal. Units are grouped by model and by the pair of nets at their two ends. A unit whose gates and ends, or both plates, are all on one net is a dummy and belongs to no group.

The gates of a string, single-gate columns linked in series on metal, form one unit through their links, wherever its columns lie among those of other strings along a row or in the next row. A unit other than a dummy that ends at a net which is no port and touches no other device end, gate, body or plate has a broken series link. Both the centroid and the row-ends check fail it as a garbled group, naming the net, the device count of the chain and its other end.

A missing file, an empty device list and an extraction line that is not read each fail the check with their own message. A cell of one unit has no row to judge, and a cell with neither a ring nor a diffusion device has no ring to judge. Both are printed as `n/a`.

`python3 checks/layout.py --block opamp` judges a block. A placed primitive is a subcell of the block's GDS with an extraction of its own in `build/ext`. Each device of the block's flat extraction is assigned to the placed primitive whose box holds it, and every placed primitive is judged by the centroid and row-ends checks on its own devices, with the block's nets and with every net that also reaches a device outside its box taken as a port; the ring check judges the tap of each placed primitive in place. The block's own ring is the tap that no placed primitive holds, and it must be one closed loop with contacts on all four sides around every device of the block. A device that lies in no placed primitive, or in two, fails the check, and a cell that places no built primitive is no block. `make check-layout` runs the block checks after the cell checks. Lines name the block and the placed cell (`centroid pass opamp/quad_plvt_long: ...`), with `#2`, `#3` after cells placed more than once.

## Phase margin

`tclsh checks/margin.tcl FILE...` reads loop gains written by ngspice's `wrdata`, one complex vector a file as rows of frequency, real and imaginary part, and prints `pm_deg`, `pm_hz` and `crossings`. One header row starting with `frequency`, as written under `set wr_vecnames`, is skipped. A relative name is read from `SIGNOFF_DIR` when it is set. The loop gain T carries the sign that makes a negative-feedback loop positive real at low frequency, and its phase is unwrapped from the first row, whose principal value lies in (-180, 180] degrees.

A downward crossing lies between two rows where |T| passes from at least 1 to below 1. Its frequency is interpolated linearly in log frequency on |T| in dB, its phase linearly in log frequency at that frequency, and its margin is 180 degrees plus that phase. `pm_deg` is the smallest margin over every crossing of every file, `pm_hz` its frequency and `crossings` the number read. A file without a downward crossing counts as -180 degrees at 0 Hz. Rising crossings are never read (design review, "Phase margin at a rising crossing"). The figures are printed in full, so that no rounding carries a margin across its limit.

The script fails, naming the file and where there is one the line, on no file given, a missing file, a row that is not three finite numbers, a frequency that is not positive or does not rise, and a file of fewer than two rows. It also fails on a downward crossing whose margin is above 180 degrees, a phase that leads at the crossing, because that is what a loop gain of the wrong sign (a probe put in backwards) and a phase that turns by more than 180 degrees between two rows (a sharp resonance, which the unwrapping takes the short way round) both give; neither can then be read. A first row on the negative real axis is taken at -180 degrees, a lag, so that a loop of two integrators reads its margin. The tests hold the margin of two-pole loops sampled at 20 points a decade to within 0.05 degrees of the exact value. A loop whose true phase at the first row lies beyond -180 degrees is still read 360 degrees off, and then refused only if that puts its margin above 180.

## INL share

`tclsh checks/inl_share.tcl FILE` reads a DC sweep of the input buffer written by ngspice's `wrdata` without a header, as rows of electrode current x (A) and delivered current y (LSB). The endpoint line runs through the first and the last row. The script prints `inl_share_lsb`, the largest |y - line(x)| over every row, and `inl_share_at`, the x of that row. Of rows that tie, the first is taken. A relative name is read from `SIGNOFF_DIR` when it is set, and the figures are printed in full.

The script fails on no file or more than one. It fails, naming the file and where there is one the line, on a missing file, a row that is not two finite numbers, an x that does not rise, a file of fewer than three rows and an endpoint span that is not finite. It also fails when both ends deliver the same current, because a flat output lies on its own endpoint line and would read no INL at all.

## Settling

`tclsh checks/settling.tcl FILE START END ?FILE START END ...?` reads transients written by ngspice's `wrdata` without a header, as rows of time t (s) and error current e, already divided by the charge of one LSB (LSB/s). For each triple, e is integrated over the window from START to END (s) by the trapezoid rule, and its values at the two edges are interpolated linearly between samples. The script prints `frame_N_lsb`, the signed integral of the N-th triple counted from 1, and `settling_lsb`, the largest magnitude over every triple. A relative name is read from `SIGNOFF_DIR` when it is set, and the figures are printed in full.

Every argument is checked before a file is read. The script fails on no arguments or a count that is not a multiple of three, a START or END that is not a finite number, and a START that is not below its END, naming the arguments. It fails, naming the file and where there is one the line, on a missing file, a row that is not two finite numbers, a time that does not rise, a file of fewer than two rows, a window that does not lie inside the file's time range and an integral that is not finite.

## Files

| path | content |
|---|---|
| `naptile/` | the Tcl package: kit table, model limits, port lists, size table reader, arrangement, schematic, symbol and bench writers, painting, leaf cells, guard ring, tilers, build procedures |
| `primitives/` | reference size table, size sweep, the Magic build script and `plan.tcl`, which reads the tables for `make` before Magic starts |
| `scripts/` | random size-table draw, table of the MOS model limits, design-point study and its inputs, and the layout picture of a built GDS (`scripts/render_layout.py`) |
| `checks/` | layout checks of the built cells and blocks (`checks/layout.py`), read from `build/ext` and `build/gds`, the phase margin of loop-gain files (`checks/margin.tcl`), and the input buffer's INL share (`checks/inl_share.tcl`) and frame settling (`checks/settling.tcl`) |
| `benches/` | ngspice decks, one for each bench of the specification or of the project's own rows, and the scripts `benches/op.tcl`, `benches/inbuf_dc.tcl` and `benches/loop.tcl`, which write their benches' decks for each netlist and run them |
| `lef/` | committed LEF views, equal to the built ones |
| `signoff/` | sign-off configurations (`table.toml` for a table of one's own), the locked limits and corners, the pending list |
| `tests/` | own tests (`tests/run.tcl`), test inputs in `tests/cases/` |
| `blocks/` | hand-written schematics of the channel's blocks, one folder a block, and the layout script of each block laid out (`blocks/opamp/build.tcl`) |
| `doc/` | design review table, block rules and the layout pictures of the amplifier and the input buffer (`doc/opamp.png`, `doc/inbuf.png`, from `scripts/render_layout.py`) |
| `runs/` | short reports of runs, each naming its command and commit |
