Block rules
===========

The channel is assembled from the primitives of the library. The integrator
amplifier ``opamp`` exists as a schematic (``blocks/opamp/opamp.spice``); its
layout and the other blocks are not built yet. The rules below are binding for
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
       from -50 to +50 nA
   * - ``inbuf``
     - Its loop is simulated at electrode currents of -50, 0 and +50 nA at
       every point of the loop bench, because the common-gate gm and with it
       the crossover rise with the current.
     - ``loop`` bench, smallest ``pm_in_deg`` over the three currents
   * - ``opamp``
     - Every device of the integrator amplifier stays in saturation (Vds
       above the larger of Vdsat and four thermal voltages) with the output
       at VAGND and at both ends of its range, at every CI corner.
     - ``op`` bench, row ``opamp_headroom`` of the project's configuration
   * - ``opamp``
     - The loop bench holds VINT within 10 mV of its state's level by a DC
       servo and fails otherwise, and the margin is the smallest over every
       downward unity crossing from 0.01 Hz.
     - ``loop`` bench and ``checks/margin.tcl``

Budgets
-------

The figures below are the plan's (*naptile architecture*, sections "Design
point", "Supply budget" and "Area budget"). The measured column names the run
that made each figure; a part that is not built has none.

IB, the offset current drawn through the input buffer's common-gate device and
returned by its matched twin, is 300 nA nominal in the plan, 225 nA at ss_cold
with res high. The offset current IOS, from the twin's mismatch and the buffer
amplifier's offset through Rct, is bounded by 2.5 nA.

.. list-table:: Supply budget (8 uA limit, shared bias excluded; nominal bias of 20 nA)
   :header-rows: 1
   :widths: 46 18 36

   * - block
     - nominal current
     - measured
   * - integrator amplifier, first stage
     - 0.8 uA
     - 0.397 uA at tt (``op`` bench)
   * - integrator amplifier, second stage and its bias
     - 1.0 uA
     - 0.621 uA at tt: 0.601 uA second stage and 20 nA in the two bias
       diodes (``op`` bench, idd 1.019 uA less the first stage)
   * - input buffer amplifier and its bias
     - 0.7 uA
     - not built
   * - IB and its matched source
     - 0.6 uA
     - not built
   * - comparator (average at 2 MHz)
     - 0.9 uA
     - not built
   * - local bias diodes, cascode biases, Iref+ and Iref-
     - 0.3 uA
     - not built
   * - nominal total
     - 4.3 uA
     -
   * - at ff_hot with res low (x 1.48)
     - 6.4 uA
     - the integrator amplifier draws 1.516 uA at ff_hot with IBIAS at
       29.7 nA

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
     - 6000 um2
     - not built
   * - integrator amplifier and input quad
     - 2500 um2
     - 3003 um2 in six cells: ``quad_plvt_long`` 1136, ``mirror_p1to60``
       748, ``mirror_p1to40`` 518, ``mirror_n1to1_wide`` 454, ``res_xhigh``
       111 and ``device_n_short`` 36 um2
   * - input buffer, IB source and its twin
     - 3000 um2
     - not built
   * - comparator and switches
     - 1500 um2
     - not built
   * - guard rings, routing and spacing
     - 8000 um2
     - not built
   * - total
     - about 29000 um2
     - the two parts drawn so far are 2061 um2 over their budget

The integrator amplifier's cells exceed their share by 503 um2 and the
compensation array by 1558 um2. The stretch row is not measured until the
channel is laid out.

Integrator amplifier
--------------------

``opamp`` (ports INN, INP, OUT, IBIAS, VDD, VSS) is a two-stage Miller
amplifier tiled from the library's cells. All currents are copied from IBIAS
(20 nA nominal), which enters the diode units of two pMOS mirrors on the
amplifier's VDD, 10 nA each.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - instance
     - cell
     - role and size
   * - ``Xtail``
     - ``mirror_p1to40``
     - tail current, 400 nA; pfet_01v8 units of W/L = 1/2 um
   * - ``Xsource``
     - ``mirror_p1to60``
     - current-source load of the second stage, 600 nA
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
amplifier".

