Design review
=============

The readout channel is one site of the dual-slope current-to-digital converter
of *Active CMOS Sensor Array for Electrochemical Biomolecular Detection*,
section III.B. The design review of its plan lists twelve findings, and each
was fixed in the plan without easing any limit of the specification. The first
table gives every finding with its severity, the case in which it fails, the
fix, the test or run that covers it, and its status.

The primitive library is built: leaf units, guard rings, ratioed
common-centroid mirrors, cross-coupled input quads, MiM arrays, the resistor
segment, their benches and the layout checks (build steps 1 and 2). The
design-point study and the integrator amplifier on schematic, with its
operating-point, DC-gain, offset and loop benches, are built (build step 3 in
part). The blocks that most other findings concern do not exist yet, so those
findings are open, and their status names the block and the build step whose
test will cover them.
Build steps are numbered as in *naptile architecture*, section Build order.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 7 27 24 18 12

   * - finding
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - Input pair headroom
     - high
     - A pfet_01v8 pair of W/L 50/2 at 1 uA needs a source-gate voltage of
       0.98 V at tt and 1.09 V at sf_cold. With its inputs at 0.90 V a W/L
       10/1 device conducts only 1.4 nA at sf_cold, so the tail has no
       headroom and no integrator row can pass.
     - The input quad is tiled from pfet_01v8_lvt units, which need 0.65 V
       in W/L 40/2 at sf_cold, and VAGND is lowered to 0.80 V. The pfet_01v8
       quad stays in the library as a reference size.
     - Amplifier operating-point bench at every corner, printing the
       source-drain voltage of the tail and the saturation margin of each
       device, and the ``dc_gain`` and ``offset_sigma`` rows.
     - met on the extracted layout of ``opamp`` at every CI corner
       (``signoff run signoff/channel.toml`` at commit 87feacb, report
       "Layout of the integrator amplifier"): the smallest saturation
       margin over the 21 devices that must saturate is 211.7 mV (fs_hot),
       the tail keeps 325 mV (sf_cold) to 686 mV (fs_hot), ``dc_gain`` is
       at least 89.78 dB and ``offset_sigma`` 1.25 mV. The figures that
       follow are those of the schematic with the first bias mirrors. The
       ``op`` bench prints the tail's source-drain voltage and the smallest
       saturation margin over the amplifier's devices with the output at
       VAGND - 0.47 V, VAGND and VAGND + 0.47 V. Over the CI corners the tail keeps 323
       mV (sf_cold) to 682 mV (fs_hot), the smallest margin is 211.7 mV
       (fs_hot) against the limit of 0 of the project's row
       ``opamp_headroom``, ``dc_gain`` is at least 90.4 dB and
       ``offset_sigma`` is 1.31 mV (``signoff run signoff/channel.toml`` at
       commit 4ae4eb7). With IBIAS at the ends of its spread the margin is
       239.3 mV at ss_cold (13.9 nA) and 204.2 mV at ff_hot (29.7 nA)
       (``signoff sim signoff/channel.toml op --corner C --schematic --at
       ibias=I`` at commit 4ae4eb7). The ``quad`` bench of the library
       gives the source-gate voltage of the lvt quad at VAGND as 0.32 V
       (fs_hot) to 0.68 V (sf_cold), and of the pfet_01v8 quad as 0.91 to
       1.10 V at a common mode of 0.5 V (``signoff sim
       signoff/primitives.toml quad --corner C`` at commit bfd30d1)
   * - Input current outside t1
     - high
     - The electrode current still reaches Cf in decide, t2 and idle. At
       +50 nA against an Iref of 20 nA a net 30 nA drives VINT away at
       6 mV/us and the comparator never flips. Below Iref the count becomes
       t2 = IIN (t1 + t_d) / (Iref - IIN), which gives 37 counts at 6.25 nA
       where 25 are expected. Switching IN directly would move 20 pC (Cdl
       times 2 mV).
     - The input buffer holds IN at VWE for the whole frame. Its unipolar
       output (IIN plus an offset IB) and a matched IB source are steered into
       N during t1 only and into the dump node at all other times.
     - ``fullscale`` and ``inl`` benches with the Randles model in parallel
       with the current source, and the 6.25 nA points compared with the hand
       value of 25 counts.
     - open, arrives with ``channel`` (build step 5, fullscale and inl
       benches); the buffer itself exists on schematic (``inbuf``, report
       "Input buffer on schematic")
   * - Phase margin in reset
     - high
     - In reset the follower drives Cdl through Rs = 275 ohm. For Cdl of
       100 pF to 1 nF a macromodel with the budgeted currents gives 8 to 36
       degrees, and the best point of a sweep over Cc, Ron and Rc reaches
       44.6 degrees against the 55 degrees required.
     - The input buffer takes the electrode out of the integrator loop. The
       buffer loop carries the Randles load and has its own row,
       ``input_phase_margin``, with the same 55 degree limit.
     - ``phase_margin`` in state 0 and ``input_phase_margin`` with
       Rs = 275 ohm and Cdl of 100 pF, 1 nF and 10 nF.
     - met on extraction: the loop bench carries the extracted ``inbuf`` and
       ``opamp`` with the Randles model; ``phase_margin`` at least 73.82
       degrees and ``input_phase_margin`` at least 63.57 degrees at every
       CI corner (``signoff run signoff/channel.toml`` at commit df9ab8d,
       report "Layout of the input buffer")
   * - Supply current at the bias maximum
     - high
     - Every branch follows the PTAT bias, which reaches 1.345 times nominal
       at ff_hot with res low, or 1.48 times with the tc1 of the resistor. A
       nominal budget of 6.5 uA then grows to 8.3 to 8.8 uA against the 8 uA
       limit. The CI set paired res high with hot and res low with cold, so
       the two effects cancelled and neither end of the bias was simulated.
     - The nominal budget is 4.3 uA, which is 6.4 uA at the bias maximum.
       The CI corners are tt, ss_cold with res high, ff_hot with res low,
       sf_cold and fs_hot.
     - ``supply_current`` row at ff_hot in CI, and the design-point script
       printing Iref at all 11 corners and failing when the CI set lacks the
       lowest or the highest.
     - partly covered. ``make design-point`` prints Iref at all 11 corners
       (13.86 nA at ss_cold to 29.70 nA at ff_hot with the continuous card's
       tc1) and fails when the CI set lacks the corner of the lowest or the
       highest Iref; ``make test`` holds a CI set without either end, in
       both orders, and a renamed set (report "Design point", at commit
       58bf12d). The integrator amplifier draws 1.019 uA at tt and 1.516 uA
       at ff_hot with IBIAS at 29.7 nA, against 1.8 uA nominal in the budget
       (``signoff sim signoff/channel.toml op``, at commit 4ae4eb7). The
       ``supply_current`` row stays open until ``channel`` exists (build
       step 5)
   * - Resistor temperature coefficient
     - medium
     - The model card of res_xhigh_po gives a tc1 of about -2.5e-3/K, but
       ngspice returns the same resistance at -10, 27 and 70 C. With the tc1
       included Iref spans 13.9 to 29.7 nA, and with a 10 us reset the frame
       margin shrinks to about 5 us.
     - The reset phase is limited to 5 us, the frame budget is computed with
       the tc1, and the plan and the datasheet state that the simulator omits
       it.
     - Frame table of the design-point script, and a note in the datasheet.
     - partly covered. ``make design-point`` reads both model cards of the
       res_xhigh_po body from the kit and prints the frame table three ways.
       With a 5 us reset the worst frame margin is 2.45 us at ss_cold with
       the continuous card's tc1 (-2.47e-3/K at tt), 8.28 us with the
       legacy base card and 16.28 us as ngspice simulates, and a margin just
       below zero fails in ``make test`` (report "Design point", at commit
       58bf12d). The run ``sh runs/res_xhigh_temperature.sh`` shows that
       ngspice drops a model's temperature coefficients on the behavioural
       body of the combined library. The datasheet note stays open (build
       step 6)
   * - Reference selection in decide
     - medium
     - Iref- sinks current from N, so it raises VINT at Iref/Cf. The earlier
       rule selected it when VINT was already above VAGND, which runs VINT
       into the rail.
     - VINT below VAGND selects Iref- and VINT above VAGND selects Iref+.
       The plan, the testbenches and the Verilog model follow the same rule.
     - Test of the Verilog model, and the ``fullscale`` bench at both
       polarities.
     - open, arrives with the Verilog model and ``channel`` (build step 5)
   * - Loop bench operating point
     - medium
     - In integrate Cf blocks DC, so the amplifier offset times its gain sets
       VINT. At 70 dB and 0.2 mV of offset VINT moves by 0.63 V, and the AC
       result then describes a saturated stage.
     - A DC servo sets the operating point in four states (reset and
       integrate at three VINT levels). The bench fails when VINT is more
       than 10 mV from the level of its state.
     - ``loop`` bench printing VINT at the operating point.
     - covered on the schematic. ``benches/loop.sp`` sets each state by a
       DC servo (an inductor of 1e17 H from VINT, shifted by the state's
       level, to N), prints the error (now ``vint_off_mv``) at electrode
       currents of -50, 0 and +50 nA, and quits with an error when it
       exceeds 10 mV. Over all 240 runs of the CI corners the error stays
       within 0.11 mV (``signoff run signoff/channel.toml`` at commit
       4ae4eb7). The test "loop bench: a point whose VINT is off its
       level" holds the amplifier's output at 0.3 V and requires the bench
       to fail
   * - Phase margin at a rising crossing
     - medium
     - In integrate with Rct = 1 Mohm the loop gain rises through unity near
       0.6 Hz with a phase of +89 degrees, which a first-crossing rule reads
       as 269 degrees. A loop without any crossing had no defined result.
     - The margin is the smallest over every downward unity crossing, the
       sweep starts at 0.01 Hz, and a loop with no downward crossing
       prints -180.
     - Hand check of the crossing near GBW x Cf / (Cf + C_N) with a margin
       of about 90 degrees, and a case with reduced gain that must fail.
     - covered on the schematic. ``checks/margin.tcl`` takes the smallest
       margin over every downward crossing of the three loop files of a run
       (sweep from 0.01 Hz), prints -180 for a loop without one and refuses
       a margin above 180. ``make test`` holds synthetic loops just above and
       below 55 degrees, two crossings of unequal margin in both orders, the
       rising crossing of +89 degrees near 0.6 Hz, a loop without a crossing,
       and missing and garbled files. The real loop at state 2 and tt crosses
       at 464 kHz with 96.4 degrees, 3 % above the hand value of 450 kHz
       from gm1 = 3.83 uS, Cc = 1.24 pF, Cf = 4.96 pF and Cf + C_N = 5.42 pF
       (``make test``, "opamp: crossover", at commit 4ae4eb7). The smallest
       margin over the CI corners is 79.7 degrees at ff_hot in state 3
       (``signoff run signoff/channel.toml`` at commit 4ae4eb7)
   * - Centroid fault patch
     - medium
     - Every slot of a quad row holds a unit, so moving one unit by a pitch
       overlaps its neighbour and merges two devices. The copy then fails
       DRC and LVS before the centroid check is reached.
     - The ``quad_off_centroid`` patch swaps one A unit with the B unit
       beside it (ABBA becomes BABA). The copy stays clean in DRC and LVS
       and the A centroid moves by half a pitch.
     - Fault entry that must fail with the centroid message, and a test that
       the patched copy is clean in DRC and LVS.
     - covered. The fault ``quad_off_centroid`` fails ``make
       check-layout`` with the centroid message (the A and B groups 5550 nm
       apart in x, half the 11.1 um unit pitch), and ``sh
       tests/faults/clean_copy.sh tests/faults/quad_off_centroid.patch``,
       which ``.ci/run`` calls, shows the patched copy clean in DRC and LVS
       (``signoff run signoff/primitives.toml``, faults 2 of 2, at commit
       90856ce)
   * - Reference matching target
     - medium
     - At ss_cold the full-scale count is 267, so keeping e/2 x 267 within
       1 LSB allows a mismatch e of 0.75 % at most before any other term. At
       20 nA and a 0.9 V drain, single 1/20 um nfet outputs differ from their
       diode by +1.8 to +2.4 %, and four-unit series stacks by +0.4 to
       +0.5 %.
     - Systematic target of 0.5 % at every corner of the full set. Both
       chains have the same number of mirror stages, the output drains are
       held at the diode voltage, and the outputs are tiled from series
       stacks of long units. The random part of all stages together stays
       within the 1.5 % sigma of ``iref_sigma``.
     - ``iref`` bench printing e at every corner of the full set, and a hand
       check of (e/2) x N_FS against the ``inl`` bench at ss_cold.
     - open, arrives with ``refs`` (build step 4). The library mirrors are
       already tiled from series stacks (four 1/5 um gates a unit), and
       their drains are held at the diode voltage in the ``mirrors`` bench.
       The output of ``mirror_n1to4`` has 1.77 % sigma in 40 samples at tt
       (``signoff run signoff/primitives.toml`` at commit bef8caa), so the
       reference outputs need larger stacks than this reference size
   * - CI time budget
     - medium
     - The budget counted only the 8.5 ms of the INL bench. The fullscale
       and supply runs and the ``feedback_quarter`` fault add 6 ms, and at
       100 to 200 s per simulated ms for about 110 MOS with parasitics the
       total is 25 to 50 minutes of simulation.
     - The supply row shares the fullscale runs and every INL frame ends at
       the comparator flip. The first extracted run time of every bench is
       recorded, and a bench is shortened before any corner is dropped.
     - Run times kept with the short run reports at build step 5.
     - open, arrives with ``channel`` (build step 5)
   * - Swing at the capacitor corner
     - medium
     - At cap low Cf is about 4.47 pF, so the full-scale current swings VINT
       by 0.447 V instead of 0.40 V.
     - The output range is VAGND plus and minus 0.45 V (0.35 to 1.25 V), and
       the linear range of the amplifier is sized for it.
     - ``fullscale`` bench at ff_hot, which carries cap low.
     - open, arrives with ``channel`` (build step 5). The extracted
       ``mim_4x4`` is 4.397 pF at ff_hot with cap low and 5.010 pF at tt
       (``signoff sim signoff/primitives.toml mimarrays --corner C`` at
       commit 90856ce), a little under the 4.47 pF of the plan. The full-scale
       swing with the 2.5 nA offset current is then 0.478 V, so VINT spans
       0.322 to 1.278 V, about 8 mV past each end of the planned 0.33 to
       1.27 V, and the amplifier's linear range must cover that

Open questions
--------------

Two points of the design review have no demonstrated failure. They stay open
until the row that measures them exists.

.. list-table::
   :header-rows: 1
   :widths: 16 44 24 16

   * - question
     - what is known
     - row or bench that will show it
     - status
   * - Input buffer noise
     - The voltage noise of the input buffer acts across Cdl and therefore
       appears as input current noise. Its size is not known yet.
     - ``noise`` stretch row (``noise.in_pa_rms``)
     - open, arrives with ``channel`` (build step 6, noise row)
   * - Input buffer loop stability
     - With the common-gate device alone in the forward path the loop has a
       pole at gm/Cdl, about 20 Hz at 100 nA and 10 nF, and almost no margin
       against a single-pole amplifier. The plan therefore uses a
       single-stage buffer amplifier of moderate gain whose own pole lies
       well above crossover. The design review gives at least 64 degrees
       for a macromodel of that loop (gain 30 to 100, pole at 0.3 to 1 MHz,
       common-gate current 50 to 150 nA, all 12 Randles cases).
     - ``input_phase_margin`` row of the ``loop`` bench
     - answered for the built buffer: at least 63.57 degrees on its
       extraction at every CI corner (report "Layout of the input buffer")

Cases found by reading the plan
-------------------------------

The five cases below were found by a second reading of the plan and the
specification. Each concerns a block that is not built, so its rule is written
into the description of that block in the block rules (``doc/blocks.rst``)
and the case is named in the reason of the pending row that the block will
close. The pending list cannot take rows of its own for them, because the
locked list is its ceiling. Only the supply sensitivity of case 4 could be
simulated with what exists today. The other cases rest on the hand figures of
the second reading and have not been simulated here.

.. list-table::
   :header-rows: 1
   :widths: 14 42 28 16

   * - case
     - what the plan allows
     - suggested direction
     - status
   * - Reference mismatch and INL
     - The plan lets the random mismatch of both reference chains reach
       1.5 % sigma, and a mismatch e costs e/2 of the full-scale count. A
       one-sigma part then has 1.5 LSB of INL at tt (200 counts), and about
       half of all parts exceed the 1 % that 1 LSB allows (0.75 % at
       ss_cold). The ``inl`` row runs without mismatch and ``iref_sigma``
       passes at 1.5 %, so no row shows it.
     - A target of about 0.25 % sigma for the summed chains, mirrors and
       area sized for it, and INL over mismatch samples reported by
       ``make mc``.
     - open, not built yet (``refs``), named under
       ``channel:spec:iref_sigma`` on the pending list
   * - Input buffer settling
     - At tt with IB = 100 nA, buffer gain 30, Cdl = 10 nF and Rs = 275 ohm,
       a step of the electrode current from -50 to +50 nA moves IN by
       1.3 mV, which is 13 pC on Cdl against the 2 pC of one conversion. With
       about 24 kohm of input resistance the time constant is near 240 us,
       so one frame later the current is still about 20 nA (80 counts) off.
     - Size IB (about 300 nA) and the buffer gain together for settling
       within one frame at 10 nF, add a bench with a full-scale step between
       frames, and rebudget the IB mismatch.
     - open, not built yet (``inbuf``), named under ``channel:spec:inl``
       on the pending list
   * - Buffer gain and INL through Rct
     - The ``inl`` bench places Rct = 1 Mohm from IN to VWE, so any movement
       of IN diverts input current. At ss_cold with res high (IB = 75 nA)
       the logarithmic gate-source voltage of the common-gate device lies
       9.1 mV off the endpoint line at mid-scale, which a gain of 30 turns
       into 0.30 nA in Rct, or 1.6 LSB (0.5 LSB at a gain of 100).
     - Derive the buffer gain and IB from an INL share of about 0.2 LSB at
       ss_cold, where raising IB reduces the curvature fastest. Check it at
       build step 3 with a DC sweep of ``inbuf`` and Rct = 1 Mohm.
     - open, not built yet (``inbuf``), named under ``channel:spec:inl``
       on the pending list
   * - PBIAS supply difference
     - PBIAS is made on VDDB, but the Iref+ device has its source on VDD, so
       any difference between the two supplies adds to its source-gate
       voltage while Iref- is unaffected. With gm/ID of about 10 per volt at
       20 nA, 1 mV moves Iref+ by at least 1 %, or 1.3 LSB of INL at
       ss_cold, and 16 channels at 6.4 uA through 10 ohm of wiring already
       drop 1 mV. Two ``mirror_p1to1`` cells at 20 nA a unit, the output
       sources 1 mV above the diode's supply and the drains at 0.9 V, move
       the output by 1.12 % (fs_hot) to 1.36 % (sf_cold) per mV over the CI
       corners, from ``sh runs/pbias_supply.sh`` at commit fc9d69f on the
       schematic netlists. That is 1.8 LSB at ss_cold for 1 mV, so the case
       holds.
     - Distribute a bias current instead of the PBIAS voltage, place the
       pMOS diode that makes the gate line inside ``channel`` on VDD, and
       keep equal stage counts in both references.
     - open, sensitivity simulated, fix not built yet (``bias``, ``refs``),
       named under ``channel:spec:iref_match`` on the pending list
   * - Input phase margin at full-scale current
     - The ``loop`` bench sets no electrode current, although the crossover
       of the input loop follows the gm of the common-gate device. At
       ss_cold (IB = 75 nA) an input of -50 nA raises that current to 125 nA
       and its gm by 1.67 times, so with Cdl = 100 pF, Rs = 275 ohm and a
       buffer pole that gives 55 degrees at zero current the margin falls to
       about 45 degrees.
     - Run every point of the ``loop`` bench at electrode currents of -50, 0
       and +50 nA and print the smallest input phase margin.
     - met on extraction with IBIAS at 20 nA: at least 63.57 degrees over
       the CI corners, each point at the three currents (commit df9ab8d);
       at the top of the bias spread see finding 17 below

Second review: the input buffer
-------------------------------

Findings 14, 15 and 17 to 19 of the second review concern the input buffer.
It now exists on schematic, and each finding has a row of the project's own
configuration. The figures were first taken on the schematic at commit
295aabd; the buffer is now laid out, and each status gives the figure on its
extraction from ``signoff run signoff/channel.toml`` at commit df9ab8d, with
IBIAS held at 20 nA (report "Layout of the input buffer").

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - finding
     - severity
     - fix in the plan
     - test or run that covers it
     - status
   * - 14, settling of a full-scale step
     - high
     - IB of 300 nA and a buffer gain near 60
     - ``settling`` bench at Rs = 275 ohm, row ``settling``
     - met on extraction, at most 0.169 LSB (fs_hot); 0.020 LSB on the
       first design's schematic, before the sixth fold sink a side lowered
       the gain
   * - 15, INL through Rct
     - high
     - IB of 300 nA and a buffer gain near 60
     - ``inbuf_dc`` bench, row ``inbuf_inl_share``; the printed share
       against a hand value from the bow of the common-gate device's VGS
       (``make test``)
     - met on extraction, at most 0.026 LSB (ff_hot); 0.045 LSB at ss_cold
       with IBIAS at 15 nA on the first design's schematic, not run again
   * - 17, input margin at full-scale current
     - medium
     - the loop bench runs -50, 0 and +50 nA at every point
     - ``loop`` bench, row ``input_phase_margin``
     - met on extraction, at least 63.57 degrees (ff_hot, Rs = 275 ohm,
       Cdl = 100 pF); with IBIAS at 29.7 nA, the top of the bias spread,
       the extracted buffer keeps 54.98 degrees at sf_cold (Rs = 10 kohm,
       Cdl = 100 pF), 0.02 under the row's limit, and 57.08 to 63.43 at the
       other CI corners (42.5 on the first design's schematic); that case is
       no row of the specification and is not gated
   * - 18, settling at Rs = 10 kohm
     - high
     - row ``settling_rs10k`` with three recorded attempts
     - ``settling`` bench at Rs = 10 kohm; report "Settling at Rs = 10
       kohm"
     - out of reach: 12.65 LSB at fs_hot on extraction (9.12 LSB on the
       first design's schematic), after three attempts whose records
       ``out_of_reach`` names
   * - 19, offset currents in the budgets
     - medium
     - offset current bound of 2.5 nA from IB against its twin and the
       buffer's offset
     - ``inbuf_dc`` bench, rows ``ib_match``, ``ib_sigma`` and
       ``inbuf_offset``
     - on extraction ``ib_match`` met (at most 0.168 %), ``ib_sigma`` met
       (0.081 %, 0.084 % over 200 samples); ``inbuf_offset`` missed (7.21
       mV sigma, 6.80 mV over 200 samples, against 0.33 mV), and the
       systematic offset reaches 5.43 mV at fs_hot, so the budget is broken
       (reports "Input buffer on schematic", section Offset, and "Layout of
       the input buffer")

Review of build step 4: matched devices
---------------------------------------

Findings 21, 22 and 25 of the review of build step 4 concern the matched
devices of the reference mirrors and of the IB source with its twin. The
library now draws such devices as string mirrors (kind ``strings``), and the
reference rows ``string_n1to1`` and ``string_p1to1to1`` are signed off with
the primitive library. The input buffer now draws IB and its twin with them
(``string_p_ib``, a gated string mirror, and ``string_n_ib``); ``refs`` is
not built yet, so the rows of the specification that the findings name are
still on the pending list. Figures
are from ``signoff run signoff/primitives.toml`` at commit 792f750 (report
"String mirrors").

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - finding
     - severity
     - fix in the plan
     - test or run that covers it
     - status
   * - 21, reference matching budget
     - high
     - systematic part at most 0.1 %, random part at most 0.14 % sigma,
       matched devices near 0.07 % each
     - rows ``string_n1to1_ratio``, ``string_p1to1to1_out1_ratio`` and
       ``string_p1to1to1_out2_ratio`` (at most 0.1 % at every CI corner)
       and their sigma rows over 40 samples; ``iref_systematic`` and
       ``iref_random`` arrive with ``refs``
     - the library's part is met: ratio errors at the solver's precision
       on the extracted layout, ratio sigma 0.098 % (nMOS) and 0.099 % and
       0.074 % (pMOS outputs), that is about 0.07 % a device; the block rows
       stay pending
   * - 22, device budget of the CI transients
     - high
     - gates of 20 um in few series gates, about 150 MOS in the reference
       strings
     - device count of each string mirror in the report "String mirrors"
     - open: the two reference string mirrors hold 259 active gates and 4
       dummies, because N1 must be drawn in two fingers and N0 must then
       be drawn in two fingers of the same width (see below)
   * - 25, gm/ID of the matched devices
     - high
     - strong inversion with long L, nfet 4/800 um and pfet 8/660 um
     - the string mirrors' sigma rows and the diode voltages at the CI
       corners (``sh runs/strings_headroom.sh``)
     - met in the library: at 20 nA the nfet strings sit at 0.70 to 0.76 V
       with gm/ID of 8.5 to 10.4 per volt and the pfet strings at 1.17 to
       1.34 V with 7.3 to 8.5 per volt over the CI corners, against the
       plan's 9.7 and 7.9 at tt

N1 in parallel fingers, as the plan asks so that the fault
``iref_minus_finger`` can remove one, cannot be matched to a single N0
string of twice the width. Two parallel nfet_01v8 strings of 40 gates of
2/20 um against one string of 40 gates of 4/20 um err by -5.4 to -9.4 % over
the five process corners at 20 nA (``sh runs/strings_width.sh``). N0 is
therefore drawn in two fingers as well, which doubles the nMOS gate count to
160 and puts the reference strings at about 260 MOS against the 150 of the
device budget. The CI cost of that count is to be measured when ``refs``
and the INL bench exist.

Layout of the integrator amplifier
----------------------------------

The integrator amplifier is laid out (``blocks/opamp/build.tcl``) and signed
off with the channel's configuration: drc, lvs, pex and lef pass, and
``dc_gain``, ``opamp_headroom`` and ``offset_sigma`` hold on its extraction at
every CI corner (report "Layout of the integrator amplifier", commit
87feacb). Finding 22 of the review of build step 4 bears on it.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - finding
     - severity
     - fix in the plan
     - test or run that covers it
     - status
   * - 22, device budget of the CI transients
     - high
     - wide output devices for the amplifier's bias mirrors
     - LVS device count of ``opamp`` in ``signoff run
       signoff/channel.toml``; the run times of its benches in the report
     - met for the amplifier: the 1:40 and 1:60 mirrors of 1/2 um gates
       (102 MOS) are replaced by one 2/2 um diode and ten 20/2 um devices,
       and the extracted amplifier holds 70 MOS instead of 165; the
       channel's count waits for the other blocks

The loop with the extracted amplifier has about 6 degrees less margin at
every CI corner than the whole schematic (75.8 degrees at ff_hot against
81.8), which stays above the 55 of ``phase_margin``; the row itself is
judged now that the input buffer is laid out: 73.82 degrees at ff_hot with
both blocks extracted (commit df9ab8d). The block is 9287 um2 with its
compensation array, against 4000 um2 for the amplifier, its quad and the
compensation in the plan's area table; each bias device carries its own
ring, and the compensation array's dummy ring is twice its budget. The area
is a stretch row of the channel and is not judged until the channel is laid
out.

Layout of the input buffer
--------------------------

The input buffer is laid out (``blocks/inbuf/build.tcl``) and signed off
with the channel's configuration: drc, lvs (218 devices), pex and lef pass,
and ``input_phase_margin``, ``phase_margin``, ``settling``,
``inbuf_inl_share``, ``ib_match`` and ``ib_sigma`` hold on its extraction at
every CI corner; ``inbuf_offset`` is missed and ``settling_rs10k`` is out of
reach, both on the pending list (report "Layout of the input buffer", commit
df9ab8d). The case below was found by the extraction, and finding 22 bears on
the block's device count.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - finding
     - severity
     - fix
     - test or run that covers it
     - status
   * - the buffer amplifier's output node has no room for wiring (found on
       the first extraction)
     - high
     - the design put a 2 fF gate on GATE to balance the input loop between
       Rs = 275 ohm and Rs = 10 kohm; the extraction adds 4.4 fF there even
       with GATE on short metal-2 lines, and each femtofarad costs about 3
       degrees at Rs = 275 ohm, Cdl = 100 pF; the gate is removed and a
       sixth fold sink a side lowers the amplifier's output resistance
     - ``input_phase_margin`` on the extracted block at every CI corner;
       the attribution by deleting extracted capacitors is in the report
     - met: 63.57 degrees at ff_hot (38.47 with the first routing); the
       schematic alone now has 51.6 degrees at sf_cold with Rs = 10 kohm,
       and signoff judges the extraction; the offset rose from about 5.2
       to 6.8 mV and the supply by 0.24 uA
   * - 22, device budget of the CI transients
     - high
     - IB and its twin as string mirrors of 20 um gates
     - LVS device count of ``inbuf``; the run times of its benches in the
       report
     - open: the extracted buffer holds 218 MOS, 144 of them in its two
       string mirrors and 14 in P0; the loop bench took 553 s at tt on
       one core with both blocks extracted, against 290 s with the
       amplifier alone
   * - the documents gave no value for VWE, and near VAGND the buffer
       no longer holds IN at VWE
     - medium
     - the port table of ``inbuf`` names 0.50 V
     - every bench holds VWE at 0.50 V
     - met in the block rules

Loop bench without gmin stepping
--------------------------------

Every ac analysis of the loop bench solved its operating point again, and each
of the fifteen solves of a point failed direct iteration and spice3 gmin
stepping before source stepping reached it. The bench now runs twice, the
second run starting from the first run's node voltages as nodesets
(``benches/loop.tcl``; report "Loop bench without gmin stepping").

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - finding
     - severity
     - fix
     - test or run that covers it
     - status
   * - an operating point that ngspice did not solve is taken as solved:
       after a failed ladder, ngspice-45 takes the end of a 10 us transient
       and says so in a note; such points had IN 82 to 237 mV off VWE
     - high
     - the bench fails when a log shows the transient fallback, and the
       deck quits when IN is more than 20 mV off VWE (as it did for VINT
       past 10 mV)
     - tests "loop bench: a log that shows the transient fallback",
       "a circuit without an operating point fails the bench" (a
       deliberately unsolvable circuit) and "a point whose VINT is off its
       level"; IN at most 5.58 mV off VWE over the 240 points
     - met
   * - the operating points took most of the CI time: 15 solves a point,
       each by failed direct iteration, failed gmin stepping and source
       stepping (11.5 s a point on one core, extracted)
     - medium
     - source stepping once at no electrode current; the measurement from
       its node voltages as nodesets, KLU, relative tolerance 1e-4
     - every point: no gmin stepping, one source stepping in the first run
       and none in the second (``stepped_ops`` is 0 at all 240 points);
       3.2 s a point; figures within 0.049 degrees and 0.19 % of the
       crossing frequency at all 1440 loop files
     - met; the spec check's time on two cores is in the report
   * - from nodesets, Newton's method stops at the first step within the
       default relative tolerance of 1e-3, which moved the input margin by
       up to 0.37 degrees
     - medium
     - relative tolerance 1e-4 in the measuring run
     - the comparison above, against source stepping at 1e-3
     - met

Input buffer offset
-------------------

The offset of the input buffer was measured on the built block and traced to its
top mirror (report "Input buffer offset"). The findings of the plan's review of
the fix stand as below; the three attempts and the trim are not made yet.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - finding
     - severity
     - fix
     - test or run that covers it
     - status
   * - 26, the buffer amplifier's offset has no way to 0.33 mV sigma
     - high
     - offset taken in the fast amplifier, the systematic part held to
       0.3 mV at every CI corner, a trim acquired at power-up as the
       further route
     - rows ``inbuf_offset`` and ``inbuf_offset_systematic``; the frame
       and swing at three sigma by the design-point study
     - open: 7.21 mV sigma and -1.62 to 5.43 mV systematic on the
       extraction; the top mirror carries the systematic part (an exact
       copy leaves 0.014 mV) and about 4.7 mV of the sigma; cascoded and
       degenerated top mirrors on the schematic left 0.7 to 2.0 mV and
       -1.2 to 0.3 mV; a trim acquired at power-up reaches 0.301 mV sigma
       and -0.054 to 0.213 mV in its acquired state but latches from power-up
       and droops 23 mV/s (three attempts in the report); at three sigma the
       frame margin at ss_cold is -39.7 us and the swing -0.19 V
       (``design:frame_three_sigma`` pending)
   * - 28, a nulling path that follows the signal turns the fast loop's
       gain error into a settling error through Rct
     - high
     - no path follows the signal during conversions
     - ``settling`` at Cdl = 100 pF with Rct = 1 Mohm (not yet a point of
       the row)
     - the buffer has no nulling path; the row's new point is not built
   * - 29, a large pair on IN breaks the input loop at Rs = 10 kohm
     - high
     - a large pair senses IN through about 1 Mohm of res_xhigh_po
     - ``input_phase_margin`` with the pair in place
     - not applicable yet: the buffer has no large pair
   * - 30, a trim that starts anywhere in its range holds the channel off
     - medium
     - an acquisition window after power-up, a clamped range and a row of
       its start-up
     - row ``inbuf_trim_startup`` if a trim is used
     - open: the trim of attempt 3 (schematic only) latches from power-up
       with IN 274 mV off VWE at tt; the row waits for a trim in the block
   * - 31, an integrating trim node missing from the area budget
     - medium
     - no slow integrating null; a trim's gm from a divided bias or a held
       current, in the area and device tables
     - channel area; the device count of the extracted buffer
     - not applicable yet: no trim is built
