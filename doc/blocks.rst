Block rules
===========

The channel is assembled from the primitives of the library. The integrator
amplifier ``opamp`` and the input buffer ``inbuf`` exist as schematics
(``blocks/opamp/opamp.spice``, ``blocks/inbuf/inbuf.spice``) and are laid
out (``blocks/opamp/build.tcl``, ``blocks/inbuf/build.tcl``); the other
blocks are not built yet. The rules below are binding for
their design and come from the plan and its design review, where each has a
case that breaks without it. A block is finished only when its bench shows the
rule held.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - block
     - rule
     - shown by
   * - ``refs``
     - The summed random mismatch of the Iref+ and Iref- chains is designed
       for about 0.25 % sigma, not the 1.5 % that ``iref_sigma`` allows,
       because a mismatch e costs e/2 of the full-scale count in INL (1.5 LSB
       at tt for e = 1.5 %). The systematic part stays within 0.5 % at every
       corner of the full set. Both chains pass through the same number of
       mirror stages, and their output drains are held at the diode voltage.
     - ``iref`` bench at every corner, INL over mismatch samples in
       ``make mc``
   * - ``refs``, ``bias``
     - The gate line of Iref+ is made inside ``channel`` by a pMOS diode on
       the channel's VDD, fed by a bias current from ``bias``. A PBIAS
       voltage made on VDDB is not distributed, because a mirror_p1to1
       output moves by 1.1 to 1.4 % per mV of VDD - VDDB at 20 nA a unit.
     - ``iref`` bench with VDD and VDDB 1 mV apart
   * - ``inbuf``
     - IB and the buffer amplifier's gain are chosen together so that the
       INL share through Rct = 1 Mohm stays near 0.2 LSB at ss_cold, and so
       that a full-scale step of the electrode current settles within one
       200 us frame at Cdl = 10 nF. Raising IB reduces the curvature of the
       common-gate device fastest.
     - DC sweep of ``inbuf`` with Rct = 1 Mohm, a frame-to-frame step bench
       from -50 to +50 nA: on the extracted layout the INL share is at most
       0.026 LSB and settling at most 0.169 LSB at Rs = 275 ohm over the CI
       corners; at Rs = 10 kohm the step is out of reach at 9.97 to 12.65
       LSB (``signoff run signoff/channel.toml`` at commit df9ab8d; report
       "Settling at Rs = 10 kohm" for the attempts)
   * - ``inbuf``
     - Its loop is simulated at electrode currents of -50, 0 and +50 nA at
       every point of the loop bench, because the common-gate gm and with it
       the crossover rise with the current.
     - ``loop`` bench, smallest ``pm_in_deg`` over the three currents: at
       least 63.57 degrees over the CI corners on the extracted layout with
       IBIAS at 20 nA (commit df9ab8d); with IBIAS at 29.7 nA it was 42.5
       degrees at sf_cold on the schematic of commit 295aabd and has not been
       run on the present design
   * - ``opamp``
     - Every device of the integrator amplifier stays in saturation (Vds
       above the larger of Vdsat and four thermal voltages) with the output
       at VAGND and at both ends of its range, at every CI corner.
     - ``op`` bench, row ``opamp_headroom`` of the project's configuration
   * - ``opamp``
     - The loop bench holds VINT within 10 mV of its state's level by a DC
       servo and fails otherwise, as it fails with IN more than 20 mV off
       VWE or an operating point that ngspice did not solve, and the margin
       is the smallest over every downward unity crossing from 0.01 Hz.
     - ``loop`` bench and ``checks/margin.tcl``

Budgets
-------

The figures below are the plan's (*naptile architecture*, sections "Design
point", "Supply budget" and "Area budget"). The measured column names the run
that made each figure; a part that is not built has none.

IB, the offset current drawn through the input buffer's common-gate device and
returned by its matched twin, is 300 nA nominal in the plan, 225 nA at ss_cold
with res high. The offset current IOS, from the twin's mismatch and the buffer
amplifier's offset through Rct, is bounded by 2.5 nA. The built buffer gives
about 24 to 27 nA at three sigma (report "Input buffer offset"), which leaves the
frame at ss_cold 39.7 us short.

.. list-table:: Supply budget (8 uA limit, shared bias excluded; nominal bias of 20 nA)
   :header-rows: 1
   :widths: 46 18 36

   * - block
     - nominal current
     - measured
   * - integrator amplifier, first stage
     - 0.8 uA
     - 0.375 uA at tt (``op`` bench on the extracted layout, commit
       87feacb)
   * - integrator amplifier, second stage and its bias
     - 1.0 uA
     - 0.589 uA at tt: 0.569 uA second stage and 20 nA in the bias diode
       (``op`` bench, idd 0.964 uA less the first stage, commit 87feacb)
   * - input buffer amplifier and its bias
     - 1.2 uA
     - about 1.59 uA at tt (``inbuf_dc`` bench on the extracted layout,
       block supply less IB, its twin and P0, commit df9ab8d); the sixth
       fold sink a side adds 0.24 uA
   * - IB and its matched source
     - 0.6 uA
     - about 0.68 uA at tt; the block draws 2.27 uA at tt and 2.25 to 2.28
       uA over the CI corners at IBIAS 20 nA, against 1.8 uA
   * - comparator (average at 2 MHz)
     - 0.9 uA
     - not built
   * - local bias diodes, cascode biases, Iref+ and Iref-
     - 0.3 uA
     - not built
   * - nominal total
     - 4.8 uA
     -
   * - at ff_hot with res low (x 1.48)
     - 7.1 uA
     - the integrator amplifier drew 1.516 uA at ff_hot with IBIAS at
       29.7 nA with its first bias mirrors (report "Integrator amplifier");
       not run again with the present bias

.. list-table:: Area budget (stretch row, 30000 um2)
   :header-rows: 1
   :widths: 46 18 36

   * - part
     - area
     - drawn cells (LEF outlines, without routing)
   * - Cf, 4x4 MiM array with a dummy ring
     - 6500 um2
     - ``mim_4x4``, 6707 um2
   * - compensation, 2x2 MiM array with dummies
     - 1500 um2
     - ``mim_2x2``, 3058 um2: its ring of 12 dummies around 4 active units
       is twice the budget
   * - reference mirrors, cascodes and local bias devices
     - 12000 um2
     - not built
   * - integrator amplifier and input quad
     - 2500 um2
     - 3478 um2 in sixteen cells (the figures ``CELL.area_um2`` of
       ``signoff run signoff/primitives.toml`` at commit 87feacb):
       ``quad_plvt_long`` 1136, ten ``device_p_wide`` of 166,
       ``mirror_n1to1_wide`` 465, ``res_xhigh`` 117, ``device_n_short`` 59
       and ``device_p_diode`` 37 um2; the laid-out block with ``mim_2x2``,
       its routing and its ring is 9287 um2
   * - input buffer, IB source and its twin
     - 5000 um2
     - 36478 um2 in 50 cells (the figures ``CELL.area_um2`` of ``signoff
       run signoff/primitives.toml`` at commit df9ab8d): two
       ``string_p_ib`` of 8409, two ``string_n_ib`` of 6170, two
       ``device_p_narrow`` of 615, 24 ``device_n_sink`` of 123, ten
       ``device_p_tail`` of 202, ``quad_p_fast`` 592 and nine small cells;
       the laid-out block is 51290 um2
   * - comparator and switches
     - 1500 um2
     - not built
   * - guard rings, routing and spacing
     - 8000 um2
     - not built
   * - total
     - about 37000 um2
     - the four parts drawn so far (Cf, the compensation, the amplifier's
       and the buffer's cells) are 34221 um2 over their shares, the input
       buffer's strings most of it

The integrator amplifier's cells exceed their share by 978 um2, the
compensation array by 1558 um2 and the input buffer's cells by 31478 um2.
The IB strings hold 19200 um2 of gate as the schematic sizes them (P1 and P2
20/280 um, N0 and N1 10/400 um), near four times the plan's share for the
whole buffer; ``ib_sigma`` is 0.081 % against its bound of 0.1 %, so the
gate area could shrink by about a third at most before that row binds. Each of the ten bias devices sits in its own
ring, which is most of its 166 um2; the two bias mirrors that they replace
held 1266 um2 in two rows but 102 MOS. The stretch row is not measured until
the channel is laid out.

Integrator amplifier
--------------------

``opamp`` (ports INN, INP, OUT, IBIAS, VDD, VSS) is a two-stage Miller
amplifier tiled from the library's cells. All currents are copied from IBIAS
(20 nA nominal), which enters one pMOS diode on the amplifier's VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - instance
     - cell
     - role and size
   * - ``Xdiode``
     - ``device_p_diode``
     - the bias diode, pfet_01v8 W/L = 2/2 um at 20 nA
   * - ``Xtail1`` to ``Xtail4``
     - ``device_p_wide``
     - tail current, about 375 nA at tt in four pfet_01v8 devices of W/L =
       20/2 um
   * - ``Xsource1`` to ``Xsource6``
     - ``device_p_wide``
     - current-source load of the second stage, about 570 nA at tt in six
       devices of the same size
   * - ``Xquad``
     - ``quad_plvt_long``
     - input quad, four pfet_01v8_lvt units of W/L = 10/4 um a side (160
       um2 a side), 50 nA a unit, in weak inversion; GB is the
       non-inverting input
   * - ``Xload``
     - ``mirror_n1to1_wide``
     - nMOS mirror load, two units of W/L = 2/20 um a side (four 2/5 um
       gates in series)
   * - ``Xstage``
     - ``device_n_short``
     - common-source second stage, nfet_01v8 W/L = 3/5 um at 600 nA, the
       current density of the load, so that its gate sits at the load's
       voltage with no systematic offset
   * - ``Xrc``, ``Xcc``
     - ``res_xhigh``, ``mim_2x2``
     - Miller compensation: about 230 kohm in series with 1.24 pF; the
       resistor lies above 1 / gm of the second stage, which puts the zero
       in the left half-plane

The first sizing used the ``quad_plvt`` quad (W/L = 10/2 um units) and the
``mirror_n1to1`` load. Its offset sigma was 1.79 mV over 40 samples at tt,
close to the 2 mV limit (``signoff sim signoff/channel.toml offset --corner
tt --schematic --samples 40`` at commit c3b85ee). Doubling the quad's gate
length brought it to 1.42 mV, and doubling the load's width, with the second
stage widened to match, to 1.31 mV at commit 4ae4eb7. The intermediate step
ran the same command on a working tree that was not committed. The input pair
gives most of the offset: widening the load alone, with the short quad, gave
1.70 mV.

The figures of every bench at every CI corner are in the report "Integrator
amplifier" for the first bias, two mirrors of 1/2 um units (``mirror_p1to40``
and ``mirror_p1to60``), and in the report "Layout of the integrator amplifier"
for the present one. The plan (*naptile architecture*, section "Blocks") asks
for the tail and second-stage sources in a few wide output devices, because
the mirrors of unit gates were about 100 devices of every extracted frame. The
ten output devices have W = 20 um against the diode's 2 um: at 10 um, the
kit's width bins gave each device about half of five diodes' current (a tail
of 197 nA at tt), and at 20 um the tail is 375 nA and the second stage 569 nA
at tt, 360 to 380 nA and 549 to 577 nA over the CI corners (``signoff sim
signoff/channel.toml op --corner C --schematic`` at commit 87feacb). Tail and
source follow one diode with one device size, so the second stage keeps the
load's current density and no systematic offset appears.

Layout
~~~~~~

.. image:: opamp.png
   :alt: layout of the integrator amplifier

The picture is drawn from ``build/gds/opamp.gds`` by ``python3
scripts/render_layout.py build/gds/opamp.gds opamp doc/opamp.png 1000`` at
commit 87feacb: n-well outlined in light blue, diffusion green, poly red, local
interconnect violet, metal 1 blue, metal 2 pink, metal 3 teal, MiM plates
brown and metal 4 gold. ``blocks/opamp/build.tcl`` places the sixteen cells
of the schematic: the load ``mirror_n1to1_wide``, the second stage, Rc, three
source devices and the diode in the lower row, the quad above them, the
compensation array ``mim_2x2`` on the right, and the remaining seven bias
devices in two rows above the quad. The nets run on metal 3 across and metal
4 up and down, which no cell but the MiM array uses, and a closed p-tap ring
on VSS surrounds the block. The bottom plate of the compensation array, the
larger parasitic, is on OUT, which the second stage drives.

.. list-table:: Ports of ``opamp`` (metal-4 squares over the ring, 1 um a side)
   :header-rows: 1
   :widths: 14 14 18 54

   * - port
     - direction
     - place
     - use
   * - INN
     - input
     - lower edge
     - inverting input, the quad's GA side
   * - INP
     - input
     - lower edge
     - non-inverting input (VAGND in the channel), the quad's GB side
   * - OUT
     - output
     - lower edge
     - amplifier output, VINT of the channel
   * - IBIAS
     - input
     - upper edge
     - bias current, 20 nA nominal, into the diode
   * - VDD
     - supply
     - upper edge
     - 1.8 V, the wells and sources of the pMOS devices
   * - VSS
     - ground
     - lower edge
     - the nMOS rings, Rc's ring and the block's ring

.. list-table:: Figures on the extracted layout (C extraction, as in CI)
   :header-rows: 1
   :widths: 28 18 18 36

   * - row
     - tt
     - worst CI corner
     - run
   * - ``dc_gain`` (at least 70 dB)
     - 90.08 dB
     - 89.78 dB, ss_cold
     - ``signoff run signoff/channel.toml``, commit 87feacb
   * - ``opamp_headroom`` (at least 0 mV)
     - 226.5 mV
     - 211.7 mV, fs_hot
     - ``signoff run signoff/channel.toml``, commit 87feacb
   * - ``offset_sigma`` (at most 2 mV, 40 samples)
     - 1.25 mV
     - tt only
     - ``signoff run signoff/channel.toml``, commit 87feacb
   * - ``phase_margin`` (at least 55 degrees), with the input buffer on
       schematic
     - 88.51 degrees
     - 75.84 degrees, ff_hot
     - ``signoff run signoff/channel.toml``, commit 87feacb, not judged then
   * - ``phase_margin``, both blocks extracted
     - 86.33 degrees
     - 73.82 degrees, ff_hot
     - ``signoff run signoff/channel.toml``, commit df9ab8d

The extraction's largest capacitances, the loop margin of each corner against
the schematic, the layout checks on the block and the run time of each bench
are in the report "Layout of the integrator amplifier".


Input buffer
------------

``inbuf`` (ports IN, SENSE, VWE, OUT, TWIN, IBIAS, VDD, VSS) holds IN at VWE
with a regulated common-gate stage. SENSE is the buffer amplifier's inverting
input and is tied to IN in the channel, so that the loop bench can break the
loop there. The common-gate device passes IB - IIN from OUT into IN, and the
twin sources IB into TWIN, so that OUT and TWIN together deliver IIN. The
figures of its first design on schematic, the offset that misses its row, the
bias spread and the supply against the plan are in the report "Input buffer on
schematic"; the present design, its layout and its figures on extraction are
in the report "Layout of the input buffer", and the parts of its offset in the
report "Input buffer offset".

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - instances
     - cells
     - role and size
   * - ``Xpair``
     - ``quad_p_fast``
     - input pair, four pfet_01v8 units of W/L = 8/1 um a side, about
       400 nA a side; small, so that its gate capacitance and feedthrough
       stay out of the loop that crosses near 10 MHz with Rs = 10 kohm
   * - ``Xtail1`` to ``Xtail10``, ``Xdiode``, ``Xcopy1``, ``Xcopy2``
     - ``device_p_tail``, ``device_p_bias``
     - tail of about 0.8 uA and the bias copies, from one pfet_01v8 diode on
       IBIAS
   * - ``Xsinkl1`` to ``Xsinkl6``, ``Xsinkr1`` to ``Xsinkr6``, ``Xnb*``,
       ``Xvc*``
     - ``device_n_sink``, ``device_n_vc``
     - fold sinks of six 2/20 um units a side (about 720 nA) on a string of
       six such gates at 20 nA, and the cascode bias
   * - ``Xcascl``, ``Xcascr``, ``Xtop``
     - ``device_n_cascode``, ``mirror_plvt_top``
     - cascodes at about 320 nA and the top mirror, whose units set the gain
       and most of the offset
   * - ``Xcg``
     - ``device_n_cg``
     - the common-gate device (nfet_01v8, 0.42/1 um); its gate GATE is the
       amplifier's output and carries no capacitor of its own
   * - ``Xps1`` to ``Xps6``, ``Xp0a``, ``Xp0b``
     - ``device_n_sink``, ``device_p_narrow``
     - the 20 nA copy of NB into P0, a diode of two devices of seven
       0.84/20 um gates (0.84/280 um), which sets IB near 300 nA
   * - ``Xpa``, ``Xpb``
     - ``string_p_ib``
     - P1 (OUT1, the twin into TWIN) and P2 (OUT2, into N0): a gated string
       mirror on P0's gate, each group one string of 14 gates of 10/20 um a
       row, two rows in parallel (20/280 um a device)
   * - ``Xna``, ``Xnb``
     - ``string_n_ib``
     - N0 (IN, the diode) and N1 (OUT, the sink at IN): a string mirror,
       each group one string of 20 gates of 5/20 um a row, two rows in
       parallel (10/400 um a device)

Only P1 against P2 and N1 against N0 must match. Each row of a string mirror
holds both of its groups in common centroid, so the two rows in parallel are
balanced as a pair; P0 is common to P1 and P2 and its error moves both.

Two changes from the first design came with the layout. The gate of 0.42/0.6
um that put about 2 fF on GATE is gone: the extracted wiring and the top
mirror's own tracks put 4.4 fF on GATE, and the margin at Rs = 275 ohm and
Cdl = 100 pF falls by about 3 degrees a femtofarad there. A sixth fold sink
a side raises the cascode current from 200 to about 320 nA, which lowers the
amplifier's output resistance and raises its mirror pole, so that the input
loop keeps at least 63.6 degrees on extraction; it costs 0.24 uA of supply,
lowers the gain (``settling`` 0.169 LSB at fs_hot, ``inbuf_inl_share`` 0.026
LSB, both well inside their rows) and raises the top mirror's share of the
offset. On the schematic alone, without the wiring, the Rs = 10 kohm case of
the present design has 51.6 degrees at sf_cold and 53.5 at ss_cold; signoff
judges the extraction.

Layout
~~~~~~

.. image:: inbuf.png
   :alt: layout of the input buffer

The picture is drawn from ``build/gds/inbuf.gds`` by ``python3
scripts/render_layout.py build/gds/inbuf.gds inbuf doc/inbuf.png 1200`` at
commit df9ab8d, in the colours of the amplifier's picture. ``blocks/inbuf/build.tcl``
places the 50 cells of the schematic in rows: the two ``string_n_ib`` rows at
the bottom; the VC diodes, the NB and P0-bias strings, a corridor, the quad,
the twelve fold sinks, ``Xcascr``, the top mirror, the common-gate device and
``Xcascl``; the tail and bias devices; the two ``string_p_ib`` rows; and P0
standing at the right beside a VDD line. Nets run on metal 3 across and
metal 4 up and down over the cells; N0 and P0 pass between the rows in the
corridor. GATE and X run as short metal-2 lines from the cascodes' drains onto
the top mirror's tracks, from the two sides of the mirror, so that they run
side by side only inside it. The block is 336.68 by 152.34 um, and its lower
right (about 80 by 80 um below the tail row, right of the N0/N1 rows) is
empty.

.. list-table:: Ports of ``inbuf`` (metal-4 squares over the ring, 1 um a side)
   :header-rows: 1
   :widths: 14 14 18 54

   * - port
     - direction
     - place
     - use
   * - IN
     - inout
     - lower edge
     - the working electrode: the common-gate device's source and N1's
       drain
   * - SENSE
     - input
     - lower edge
     - the amplifier's inverting input (the quad's GB side), tied to IN in
       the channel
   * - VWE
     - input
     - lower edge
     - the working electrode's set voltage, 0.50 V, at which every figure
       of this block is measured (the quad's GA side)
   * - OUT
     - output
     - lower edge
     - IB - IIN from the common-gate device's drain, steered to N or the
       dump node
   * - TWIN
     - output
     - upper edge
     - IB from P1, steered with OUT
   * - IBIAS
     - input
     - upper edge
     - bias current, 20 nA nominal, into the diode
   * - VDD
     - supply
     - upper edge
     - 1.8 V, the wells and sources of the pMOS devices
   * - VSS
     - ground
     - lower edge
     - the nMOS rings and the block's ring

.. list-table:: Figures on the extracted layout (C extraction, as in CI; ``signoff run signoff/channel.toml`` at commit df9ab8d)
   :header-rows: 1
   :widths: 34 16 20 30

   * - row
     - tt
     - worst CI corner
     - note
   * - ``input_phase_margin`` (at least 55 degrees)
     - 64.29 degrees
     - 63.57 degrees, ff_hot
     - Rs = 275 ohm, Cdl = 100 pF; the Rs = 10 kohm case at least 69.76
       (sf_cold)
   * - ``phase_margin`` (at least 55 degrees)
     - 86.33 degrees
     - 73.82 degrees, ff_hot
     - the integrator's loop, both blocks extracted
   * - ``settling`` (at most 0.5 LSB)
     - 0.073 LSB
     - 0.169 LSB, fs_hot
     - Rs = 275 ohm
   * - ``settling_rs10k`` (at most 0.5 LSB)
     - 11.01 LSB
     - 12.65 LSB, fs_hot
     - out of reach, pending
   * - ``inbuf_inl_share`` (at most 0.2 LSB)
     - 0.0238 LSB
     - 0.0263 LSB, ff_hot
     -
   * - ``ib_match`` (at most 0.2 %)
     - 0.145 %
     - 0.168 %, ss_cold
     -
   * - ``ib_sigma`` (at most 0.1 %, 40 samples)
     - 0.081 %
     - tt only
     - 0.084 % over 200 samples
   * - ``inbuf_offset`` (at most 0.33 mV, 40 samples)
     - 7.21 mV
     - tt only
     - missed, pending; 6.80 mV over 200 samples
