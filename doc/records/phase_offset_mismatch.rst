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

Attempts 4 to 7 changed the bench as well as vtoi, attempts 8 and 9
analyse the sample that missed with the 0.28 V swing, and attempt 10 draws
the fix. Each row names its run
(core bench, schematic, pd_core unchanged).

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
   * - 8
     - None (analysis). Lock run 1 of sample 3 of the clean-clone run of
       7c418c3, whose cells carry the 0.28 V CML swing, repeated with the
       mismatch of one vtoi group set to its mean at a time (npn13G2 area 1,
       MOS delvto 0 and factuo 1 at drawn w and l, rppd nsmm 1).
     - typical, sample 3, lock run 1 (23.65 ps)
     - ctrl -5.25 uA with every draw and -1.53 uA with none in vtoi.
       Removing a group moved it by +1.71 uA (QF1-4 and QS1-4, of which the
       sinks QS +1.36), +0.81 uA (RH, RS), +0.75 uA (pMOS mirrors),
       +0.40 uA (nMOS sink), +0.15 uA (pairs) and -0.09 uA (tails). About
       1 uA comes from outside vtoi
   * - 9
     - Level shift in the netlist only: four npn13G2 instances per follower
       and per sink, each sink with its own 2 kohm rppd (2 um by 15 um), RH
       4 um by 7.4 um, the same total current
     - typical, no mismatch, lock runs 1 and 2, and +10 % area on one
       instance
     - ctrl -0.448 uA at 23.58 ps as before, K_PD 0.62 uA/ps (0.60 before).
       One follower instance moves ctrl by 0.08 uA per sigma and one sink
       instance by 0.09 uA, against 0.40 and 0.44 uA for the single devices
   * - 10
     - vtoi drawn with four npn13G2 instances per follower (QF1 to QF1D and
       so on) and per sink (QS1 to QS1D), each sink with its own rppd of 2 um
       by 18 um (2.36 kohm), and RH of 4 um by 8.85 um (590 ohm). With the
       sizes of attempt 9 the level-shift current rose by 17 %, so RH and RS
       were lengthened to keep 0.49 mA a side and bpp within 2.1 mV at every
       corner (fixture operating point)
     - typical, nominal and five samples
     - nominal 0.87 ps, samples 1.14, 1.16, 2.18, 0.20 and 4.33 ps, so the row
       is met. pd_core's draws are those of the run of 7c418c3 (prop - ref in
       lock run 1 within 0.02 ps), vtoi's are new. Lock-run slopes 0.60 to
       0.67 uA/ps, nominal 0.62. 142 to 174 CPU s a run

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

With the bench of attempt 6 and vtoi of attempt 5 the row was met on the
cells of that time: every sample found its operating point, and the largest
offset was 3.75 ps in sample 5. The old units on the same bench (attempt 7)
reach 5.02 ps, so the margin came from the larger units. The lock runs give a
detector slope of about 0.6 uA/ps at typical.

The clean-clone run of 7c418c3 added the replica bias, which holds the CML
swing at 0.28 V per side, and with it a new set of mismatch draws. Its five
samples gave 0.18, 1.63, 9.23, 0.15 and 2.32 ps (nominal 0.90 ps), so sample
3 misses the row. At the nominal lock phase that sample's XOR outputs are as
in the nominal run (prop - ref -0.98 against -0.80 ps) while the ctrl current
is -5.25 against -0.45 uA, and attempt 8 puts most of the difference in
vtoi's input level shift.

The kit draws the area of every npn13G2 instance with a 10 % sigma whatever
its Nx, and the device capacitances scale with it. A +2.5 mV DC offset at
prop_p moves ctrl by -0.24 uA, while +10 % area on QF1 moves it by +0.40 uA,
so most of a follower's effect comes through its edges. An rppd of 1 um by
1.654 um spreads by 1.44 %, about 3.5 mV across RH. From these
sensitivities the sigma of vtoi's offset is about 1.6 uA (2.7 ps) with the
single followers and sinks, and about 0.74 uA (1.2 ps) with four instances
each (attempt 9). These are estimates from single runs, not five-sample runs.

With the four-instance level shift drawn in vtoi (attempt 10) the five
samples at typical lock at most 4.33 ps off (sample 5), so the row is met on
the schematic, with 0.67 ps of margin in sample 5.

The larger mirror units delay vtoi's answer to a full step of its inputs by
about 0.7 ns, so the vco bench ramps ctrl with vtoi for 9 ns instead of 7 ns
(vco bench, slow_hot).

With RH lengthened to 760 ohm (4 um by 11.5 um) for the pair base-collector
voltage at pass_fast (design failures, section 10.6), the five samples at
typical lock 1.19, 1.12, 2.22, 0.07 and 4.41 ps off and the nominal run
0.87 ps (clean-clone run of 33275a6, schematic).

Outside CI, the five samples at fast_cold with the cells of commit 2bb1c81
locked 0.08 to 11.28 ps off, with sample 2 at 11.28 ps (``signoff sim
signoff/remcdr.toml core --corner fast_cold``, schematic). The row is set at
typical, so CI does not run these samples.

4. Mismatch at slow_hot and fast_cold
=====================================

4.1 Runs on the cells of e112ea3
--------------------------------

The row ``phase_offset_mismatch_corners`` holds the five samples at slow_hot
and fast_cold to 5 ps. Both corners ran on the cells of commit e112ea3
(``signoff sim signoff/remcdr.toml core --corner fast_cold -j 3``, and the
same at slow_hot, schematic). Each sample's folder in the run's
``spec/core`` carries a header with ``.option seed=N``, and one sample reruns
alone by running ``bench/core.py`` with ``SIGNOFF_HEADER`` set to that
header, ``SIGNOFF_NETLIST`` to the folder's ``cells.spice`` and
``SIGNOFF_DIR`` to a new folder. The table gives the signed offset (lock
minus window centre) and the ngspice CPU seconds of each run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (ps, CPU s)
     - Samples 1 to 5 (ps)
     - CPU s of the samples
   * - fast_cold
     - +0.70, 266
     - +0.33, -11.23, +0.28, -0.49, +3.62
     - 251 to 337
   * - slow_hot
     - +3.81, 240
     - +3.99, +3.98, +2.94, +2.16, +6.96
     - 297 to 454

Two samples miss, for different reasons.

Sample 2 at fast_cold started every run from the flop's metastable point.
KLU's true gmin stepping left Q at -31 mV, the XOR outputs between their
levels and vtoi 63 uA off balance, with nd at 0.60 V and the sink mirror
starved. The loop filter was charged 3 mV above the hold, and the sink
mirror recovered over more than the 5 ns of the run. Lock run 1 of that
sample was repeated at its phase (23.61 ps) with one group's mismatch set to
its mean at a time. A device set to its mean keeps its original line on
grounded nodes, so it still draws its random numbers, and a copy with
``mm_ok=0`` takes its place, because ``mm_ok=0`` alone skips the draw and
moves the draws of every later instance. The ctrl current was +3.29 uA with
every draw against -1.34 uA in the nominal run, and it stayed between +3.08
and +4.43 uA with any vtoi group, the sxors, delay_rep, the dummies, clk_buf
or the bias at their mean (+4.25 uA with all of vtoi at its mean). Only the
flop and the half latch moved it (+0.83 and +1.56 uA), by changing where
the metastable start sat. With the pd_core latches started decided, the
same run gives -1.67 uA and the sample locks 0.53 ps off (sample 3, which
had also started metastable, 0.67 ps). The bench now starts every pd_core
latch decided (design failures, section 4.9), and the nominal fast_cold run
is unchanged (0.70 ps, the same currents to 1 nA).

Sample 5 at slow_hot started decided and misses on its draws. Its lock run 1
(23.29 ps) gave -2.01 uA against +0.20 uA for the nominal run at that phase,
with a detector slope of 0.60 uA/ps. The table gives the change of the ctrl
current when each group is set to its mean.

.. list-table::
   :header-rows: 1

   * - Group
     - Change (uA)
   * - all of vtoi
     - +1.86
   * - vtoi pMOS mirrors (MA, MB, MO, MBN and cascodes)
     - +0.69
   * - vtoi followers (QF)
     - +0.56
   * - vtoi nMOS sink (MND, MNO and cascodes)
     - +0.47
   * - vtoi level-shift sinks (QS)
     - +0.26
   * - vtoi tails (MT1, MT2)
     - +0.13
   * - vtoi level-shift resistors (RH, RS)
     - +0.09
   * - vtoi pairs (QP, QR)
     - -0.32
   * - clk_buf
     - +0.34
   * - pd_core sxors
     - +0.26
   * - pd_core flop, half latch, delay_rep, dummies
     - -0.04, 0.00, -0.03, -0.07
   * - bias
     - +0.02

vtoi carries 1.86 of the 2.21 uA, 3.1 ps of the 3.2 ps by which the sample's
offset exceeds the nominal one. The followers ran on Sparse 1.3, because
KLU found no operating point with them at their mean.

4.2 vtoi on its own
-------------------

Five samples are too few to rank the groups, so vtoi was also run alone on
ideal Hogge pulses (PRBS7, 280 mV per side, 20 ps edges through 150 ohm,
ctrl held at 0.6 V, averages from bit 32 of 82 as in the lock runs, npn13G2
at the corner temperature) in 30 seeds at slow_hot. Each group's share was
taken with the same draws for the rest, as above. This is an estimate for
sizing, not a row.

.. list-table::
   :header-rows: 1

   * - Group
     - Share of the offset sigma (ps)
   * - switching pairs (one instance each)
     - 0.77
   * - level-shift sinks
     - 0.76
   * - nMOS sink
     - 0.63
   * - pMOS mirrors
     - 0.53
   * - followers
     - 0.52
   * - level-shift resistors
     - 0.42
   * - tails
     - 0.32
   * - all of vtoi
     - 1.54

The sinks set the 0.37 V drop across RH, so their VBE spread (10 % area per
instance, 3.1 mV of VBE at 110 C) reaches the pair input directly. The pairs
are single instances, so each pair sees about 4.5 mV of VBE offset. The
mirrors' spread is mostly the kit's factuo term, which only area reduces, and
area slows them. Two changes were rejected at this stage: collector dumps
that send only the prop pulses to na and only the ref pulses to nb (half
the standing current in the mirrors) moved the offset by -13 ps and the
slope by -20 %, because the two pulses then pass through unlike mirror
paths, and eight followers per side instead of four gave no measurable gain.

The nominal offset at slow_hot is 3.81 ps, so the samples there have 1.2 ps
of room. With every npn13G2 rise set to zero the nominal offset is 4.0 ps, so
it is not an artefact of the bench's fixed rises. It comes from pd_core,
because prop - ref alone crosses zero 4.0 ps after the window centre and
vtoi adds -0.18 ps.

4.3 Attempts
------------

Each attempt ran the core bench with five samples at slow_hot, fast_cold and
typical (``signoff sim signoff/remcdr.toml core --corner CORNER -j 3``,
schematic, with ``REMCDR_CORE_WORKERS=1``). The figures are signed offsets
in ps, nominal first, and the CPU seconds of each run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change in vtoi
     - slow_hot
     - fast_cold
     - typical
   * - 11
     - Four npn13G2 instances per pair device. Each level-shift sink
       transistor and its four RS replaced by one rppd of 4 um by 36 um
       (2.4 kohm to vss), so the shift is set by the ratio of two resistors.
       RH 8 um by 23 um (760 ohm). Tails 10 um by 2 um, m=5, and the tail
       diode 10 um by 2 um, m=2 (2.5 times the reference), to hold the slope
       with the larger pairs. Cells of e112ea3 otherwise
     - +3.99; +4.50, +2.56, +4.56, +5.95, +2.98. 271 s nominal, 299 to
       399 s the samples. Sample 4 misses
     - +0.95; +0.46, -0.50, +2.60, +2.33, -0.99. 297 s, 287 to 378 s
     - +1.61; +1.98, +0.50, +4.17, +3.59, +0.70. 253 s, 255 to 331 s
   * - 12
     - Attempt 11 on the restacked bias, with bleeds of 2.5 uA from the tail
       reference (hv nMOS 1.1 um by 2 um, gate gt) on na and nb, so that no
       pair exceeds 1.6 V VCE with one diode idle (design failures, section
       5.16). The bleeds are the last devices of vtoi, so its other draws are
       those of attempt 11. Bench of section 4.4
     - +3.50; +4.41, +5.38, +3.26, +4.03, +3.31. 310 s nominal, 337 to 353 s
       the samples. Sample 2 misses
     - +0.46; +2.77, +2.13, +1.58, -1.17, +1.35. 338 s, 354 to 418 s
     - +1.79; +2.64, +2.76, +1.53, +0.47, +1.49. 273 s, 293 to 360 s

On vtoi alone (section 4.2) attempt 11 cut the sigma at slow_hot from 1.54
to 0.85 ps with the slope within 6 % at three corners, and the phase lag of
the ctrl current at 40 MHz rose from 19.3 to 20.5 degrees at typical (23.7
to 24.9 at slow_hot). The small-signal response of both cells dips near
100 to 150 MHz, where the nb path lags the na path, and the dip is deeper in
attempt 11, so its first -3 dB crossing moves from 252 to 113 MHz at typical
while the response above 200 MHz is unchanged. The lock-run slope at
slow_hot is 0.56 uA/ps against 0.60 before. vtoi's own shift of the nominal
lock at slow_hot went from -0.18 to 0.00 ps, so the nominal offset there
rose to 3.99 ps.

The figures of attempt 11 above were read with the slide analysis of that
time. Read again with the analysis of section 4.4 from the same waveforms,
slow_hot gives +3.50; +4.50, +2.07, +4.56, +5.95, +2.98, fast_cold +0.46;
+0.43, -0.53, +3.16, +1.84, -0.99, and typical +2.20; +1.98, +1.09, +4.17,
+3.59, +0.70. The cells of e112ea3 give +3.33 at slow_hot for the nominal
run, with sample 5 at +6.96.

Sample 4 at slow_hot misses by 0.95 ps. Its lock run 1 (23.54 ps) gave
-1.00 uA against +0.23 uA nominal. vtoi at its mean moves it by +0.63 uA
(followers +0.36, pairs +0.12, pMOS +0.10, nMOS +0.10, resistors -0.05,
tails 0.00), the flop by +0.86 uA, clk_buf by -0.18 uA, and the other pd_core
groups and the bias by less than 0.1 uA each (delay_rep and the sxors on
Sparse 1.3). In this sample the flop's draws move the lock more than vtoi's.

4.4 Runs on the restacked bias
------------------------------

The bias restack (tag bias-done) was merged onto attempt 11, and the five
samples were run again at the three corners with the bench of this record,
which starts the pd_core latches decided and fits a skew of the falling
boundaries in the slide analysis (design failures, sections 4.9 and 4.10).
The restack adds devices ahead of every other cell, so all the draws change.
The table gives the signed offsets in ps and the CPU seconds of each run
(``REMCDR_CORE_WORKERS=1``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Samples 1 to 5
     - CPU s
   * - slow_hot
     - +3.50
     - +4.44, +5.37, +3.19, +4.03, +3.29
     - 284 nominal, 271 to 319
   * - fast_cold
     - +0.47
     - +2.78, +2.16, +1.46, -1.18, +1.34
     - 319 nominal, 273 to 386
   * - typical
     - +2.20
     - +3.04, +3.21, +1.84, +0.86, +1.87
     - 180 nominal, 217 to 273

Samples 1 and 4 at slow_hot gave no figure with the slide analysis of
attempt 11, and the figures above are those of the skew fit. Sample 2 at
slow_hot misses by 0.37 ps. Its lock (23.08 ps) is within
0.05 ps of the nominal lock, and its window centre lies 1.92 ps earlier than
the nominal centre. At lock run 1 (23.55 ps) the ctrl current was +0.25 uA
against +0.24 uA nominal. vtoi at its mean moves it by +0.67 uA (followers
+0.37, nMOS sink +0.28, resistors +0.08, pMOS +0.07, pairs -0.07, tails
-0.03), so in this sample vtoi's draws pull the lock 1.2 ps early and offset
the XOR shift that its own input loading makes. clk_buf moves it by
-0.40 uA, the dummies by -0.18 uA, the half latch by -0.16 uA, and the flop,
delay_rep, the sxors and the bias by less than 0.1 uA (the resistors and
the bias on Sparse 1.3). The miss therefore comes from where the flop
samples, not from the lock.

4.5 Attempt 13 in delay_rep
---------------------------

With the nominal offset of attempt 12 at +3.49 ps at slow_hot and +0.48 ps
at fast_cold, lock run 1 of each nominal run (core bench, schematic) was
repeated with Ddel, Qhalf and delay_rep's inner nodes written out. The table
gives the mean delay between zero crossings over the averaged bits. The
sampling instant comes from the window centre and the delay of clk_buf, and
is counted from the clock crossing at the flop's pins.

.. list-table::
   :header-rows: 1

   * - Delay (ps)
     - slow_hot
     - fast_cold
   * - clk_buf, input to ck
     - 11.16
     - 6.28
   * - slave, ck rising to Q (tcq)
     - 10.83
     - 6.07
   * - half latch, ck falling to Qhalf (th)
     - 9.91
     - 5.37
   * - delay_rep data-level stage
     - 3.15
     - 1.96
   * - delay_rep, data pins to the lower pair's base
     - 5.28
     - 3.03
   * - delay_rep, data pins to Ddel (d_rep)
     - 14.38
     - 8.39
   * - flop sampling instant after the clock crossing (ts)
     - +0.46
     - -0.41

The XOR pulses balance where the clock crossing at the flop lies
T/2 + d_rep + th - 2 tcq after the data edge, and the window centre lies
T/2 - ts after it. The replica's delay therefore exceeds 2 tcq - th by
2.63 ps at slow_hot and 1.62 ps at fast_cold, and the data-level stage
carries 3.15 and 1.96 ps of that. The stage was added to copy the master's
data path (design failures, section 4.3), but the flop samples within 0.5 ps
of its clock crossing at both corners, so that path sets no delay that the
replica must copy. What the delays leave unexplained, +0.40 ps at slow_hot
and -0.73 ps at fast_cold, is the share of the XORs and vtoi, which these
runs do not separate.

Attempt 13 removes the data-level stage (QB1 to QB3, RB1 to RB3 and the wire
loads CB1 to CB3), so that delay_rep's followers take the data pins as the
master's data pair does. delay_rep then draws 4.6 mA instead of 6.6 mA
(typical, nbias 0.65 V, qbias 1.1 V). The rest of pd_core, vtoi and the bench
are those of attempt 12. Removing devices moves the draws of every later
instance, so the samples are new draws. The table gives the signed offsets
in ps (nominal first) and the CPU seconds of each run, from ``signoff sim
signoff/remcdr.toml core --corner slow_hot,fast_cold,typical -j 3 --samples
5`` with ``REMCDR_CORE_WORKERS=1``, and the nominal slow_cold run with
``--samples 0`` (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Samples 1 to 5
     - CPU s
   * - slow_hot
     - +1.28
     - +0.58, +2.33, +2.57, -0.48, +0.70
     - 302 nominal, 282 to 378
   * - fast_cold
     - -0.69
     - -2.83, +1.64, +1.03, -3.88, +1.59
     - 356 nominal, 300 to 350
   * - typical
     - +0.33
     - -0.99, +2.24, +1.65, -2.67, +0.84
     - 280 nominal, 183 to 244
   * - slow_cold
     - +0.08
     - not run
     - 236 nominal

The nominal offset now spans -0.69 to +1.28 ps over the four corners, 1.97 ps
against 3.04 ps in attempt 12. The lock moved 2.34 ps earlier at slow_hot
and 1.28 ps earlier at fast_cold, with the window centre within 0.13 ps of
where it was, and the typical offset fell by 1.46 ps. By the delays of
attempt 12, the sampling instant accounts for 0.87 ps of the spread that is
left and the XOR and vtoi term for 1.13 ps. There the replica's latch
switched 1.7 ps faster than the slave at slow_hot and 0.7 ps faster at
fast_cold, and the followers' own delay (2.1 and 1.1 ps) made up most of
that difference. The delays were not read again on the cells of attempt
13. The largest sample, 3.88 ps early in sample 4 at fast_cold, leaves
1.12 ps of margin. ``check/dc_levels.py --jobs 2`` passes all 30 cells, with
delay_rep at 0.280 V of VBC and 1.477 V of VCE at most.

4.6 Outcome
-----------

With attempt 13 the row ``phase_offset_mismatch_corners`` is met on the
schematic. The five samples lock at most 2.57 ps off at slow_hot and
3.88 ps off at fast_cold, and those of the typical row at most 2.67 ps. The
nominal runs give +1.28, +0.08, +0.33 and -0.69 ps at slow_hot, slow_cold,
typical and fast_cold, each within the 1.5 ps that the offset budget allows
for clock-to-Q tracking. On the cells of attempt 12 the row missed with
5.38 ps in sample 2 at slow_hot, and the nominal runs gave 3.50 ps at
slow_hot, 0.46 ps at fast_cold and 1.79 ps at typical.

The fast_cold miss of 11.23 ps came from the bench, which started the lock
runs of that sample at the flop's metastable point. vtoi carried the
slow_hot miss of the cells of e112ea3 (3.1 of its 3.2 ps of excess), and
attempt 11 cut vtoi's own spread at slow_hot from 1.54 to 0.85 ps. What is
left at slow_hot lies in pd_core: the nominal offset of 3.50 ps (0.46 ps at
fast_cold, so the replica's tracking of the flop varies by 3 ps across the
corners where the budget allows 1.5 ps) and the draws of the flop, which
moved the window centre of sample 2 by 1.9 ps. A third attempt was not made
in vtoi, because neither of these causes lies in it. The delay_rep trials
of the design failures (section 4.11) moved the slow_hot offset by at most
0.3 ps, because they sped up the data-level stage instead of removing it.
Attempt 13 removed it and took 2.2 ps off the nominal offset at slow_hot.

vtoi's other duties were run on the cells of attempt 12. The table gives
the figures, all from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ctrl current with pd_en low, and locked (nA)
     - 0.001, 58.3
     - vco bench, typical (323.5 CPU s)
   * - hold level with acq_up and acq_dn high (V)
     - 1.100
     - vco bench, typical
   * - largest npn13G2 VCE, pair VBC, thin-oxide pair (V)
     - 1.446, 0.000, 1.260
     - ``check/dc_levels.py --jobs 2``, slow_cold and fast_cold, en high and
       low (30 cells passed)
   * - phase lag of the ctrl current at 40 MHz (degrees)
     - 24.4, 20.0, 17.8 at slow_hot, typical, fast_cold
     - vtoi alone, AC (19.3 at typical before attempt 11)
   * - nominal offset at slow_cold (ps)
     - +2.62
     - core bench, slow_cold, no samples (328 CPU s)
