.. ---------------------------------------------------------------------------
.. phase_offset_mismatch.rst : attempts on the mismatch offset with vtoi
.. ---------------------------------------------------------------------------

======================================
Static phase offset with vtoi mismatch
======================================

1. Finding
==========

With vtoi and loop_filter loading prop and ref, the core bench takes the lock
point where the mean current into ctrl is zero. In five mismatch samples at
typical (core bench, schematic, cells of this release) the lock moved by
5.67, 5.52 and 5.46 ps in samples 1 to 3, sample 5 gave 1.86 ps, and sample 4
found no self-heated operating point. The nominal offset is 0.47 ps.

vtoi's pair currents reach ctrl through a 1:4 hv pMOS mirror (10 um by
0.5 um units) and a 1:4 nMOS sink (20 um by 0.5 um), which carry about 35 uA
of standing current each. A threshold mismatch of about 4 mV in such a unit
gives about 4 % of that current, so the three mirror pairs leave about 2 uA
of offset against a detector gain of 0.46 uA/ps, which is 4 to 5 ps.

2. Attempts
===========

Each attempt ran the core bench at typical with its five samples
(``signoff sim signoff/remcdr.toml core --corner typical``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change in vtoi
     - Result
   * - 1
     - pMOS mirrors 40 um by 2 um, nMOS sink 60 um by 1.5 um (16 and 9 times the area)
     - nominal run and samples 2 and 4 found no self-heated operating point (NaN in the thermal limiter, KLU and Sparse 1.3)
   * - 2
     - pMOS mirrors 30 um by 1.5 um, nMOS sink 60 um by 1.5 um (9 times the area)
     - nominal run and three samples found no operating point
   * - 3
     - pMOS mirrors 40 um by 2 um, nMOS sink unchanged
     - nominal run and two samples found no operating point

3. Outcome
==========

The larger mirrors would bring the offset under the limit by the area
estimate above, but the core deck's self-heated operating point then fails,
so no offset was measured. vtoi keeps its 10 um by 0.5 um units, and the row
stays pending with its best sample of 1.86 ps. The next step is an operating
point that does not depend on the thermal nodes (selft=0 with each device's
temperature rise, as the lane deck does), after which the larger mirrors can
be measured.
