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

Attempts 4 to 7 changed the bench as well as vtoi. Each row names its run
(core bench, schematic, cells of this release with pd_core unchanged).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result
   * - 4
     - Bench only. Every npn13G2 runs with selft=0 at its temperature rise
       from the electrothermal fixed point of the core deck (bench/thermal.py),
       so the deck has no thermal nodes. vtoi unchanged.
     - typical, nominal
     - fixed point in 3 steps, lock 0.11 ps from the window centre (0.41 ps
       with the self-heated operating point), 145 CPU s
   * - 5
     - vtoi: pMOS mirror units of 20 um by 1 um, MBN copies nb 1:1 so the
       nMOS sink divides by 4 at full current, sink units of 40 um by 1 um.
       Bench of attempt 4, with the rises of the deck without mismatch,
       because thermal.py does not read the kit's mismatch card.
     - typical, five samples
     - nominal 0.25 ps, samples 1, 4 and 5 at 1.98, 0.02 and 4.72 ps.
       Samples 2 and 3 found no operating point (NaN in the bias cell,
       starting from the bias nets)
   * - 6
     - Bench: the lock runs average from bit 32 instead of bit 6 (82 bits a
       run), and a sample's operating point starts from the one without
       mismatch. vtoi as in attempt 5.
     - typical, five samples, and the other corners nominal
     - nominal 0.35 ps, samples 0.45, 2.98, 2.64, 0.72 and 3.75 ps, 128 to
       200 CPU s a run. slow_hot 1.15 ps, slow_cold 0.12 ps, fast_cold 0.54 ps
   * - 7
     - vtoi of this release's start (10 um by 0.5 um units) on the bench of
       attempt 6, for comparison.
     - typical, five samples
     - nominal 0.48 ps, samples 2.21, 4.87, 5.02, 2.72 and 2.32 ps, so
       sample 3 misses the limit. KLU failed in samples 4 and 5, which ran
       on Sparse 1.3

The sizes of attempt 5 came from a DC Monte Carlo of vtoi alone (100 seeds,
typical), with the current into ctrl taken as the mean of the three detector
states weighted as at lock. It gave an offset sigma of 1.43 uA with the 10
um by 0.5 um units, most of it from the nMOS sink. With the mirrors and sink
at their own W/L, so the headroom stays as before, area alone sets the
sigma. The units of attempt 5 gave 0.53 uA, and those of attempt 1 (cascodes
included) gave 0.36 uA in 30 seeds. An AC run of the same deck put the -3 dB
point of the ctrl current against the input at 316 MHz with the old units,
251 MHz with those of attempt 5 and 112 MHz with those of attempt 1. The
phase lag at 40 MHz, near the loop's proportional bandwidth, is 6.5, 19 and
28 degrees.

A slower mirror also needs longer to settle from the operating point. A
transient of vtoi alone with ideal XOR pulses gave a K_PD of 0.58 uA/ps
averaged from 1.2 to 3.2 ns with the units of attempt 5 and 0.63 uA/ps once
settled, and the sizes of attempt 1 gave 0.08 against 0.66 uA/ps. The lock
runs of attempt 5 averaged over that settling, which lowered the measured
K_PD to about 0.31 uA/ps and moved the lock in sample 5. Attempt 6 starts
the averages after 2 ns, by which the same transient is within 2 % of its
settled gain.

3. Outcome
==========

With the bench of attempt 6 and vtoi of attempt 5 the row is met. Every
sample finds its operating point, and the largest offset is 3.75 ps in
sample 5, against the 5 ps limit. The old units on the same bench (attempt
7) reach 5.02 ps, so the margin comes from the larger units. The lock runs
now give a detector slope of about 0.6 uA/ps at typical with either vtoi
(0.62 uA/ps with the old units), where the short averages of attempt 4 gave
0.47 uA/ps. vtoi draws 0.1 mA more from vcc, for the 1:1 copy into the sink.
The runs of attempt 6 were repeated on the release with the redrawn leaves
and the merged thermal.py, and gave the same offsets to 0.01 ps.

The larger units delay vtoi's answer to a full step of its inputs by about
0.7 ns. The vco bench ramps ctrl with vtoi for 7 ns, and at slow_hot it then
reached only 2.07 V against the 2.26 V top of the range, where the old units
reached 2.31 V. With a 9 ns ramp it reached the top, with 0.04 nA of leakage
and 59 nA locked (vco bench, slow_hot). At fast_cold the 7 ns ramp reached
the top, with 0.001 nA and 42 nA.
