Block rules
===========

The channel is assembled from the primitives of the library. Its blocks are
not built yet. The rules below are binding for their design and come from
the plan and its design review, where each has a case that breaks without
it. A block is finished only when its bench shows the rule held.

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
