.. ---------------------------------------------------------------------------
.. failures.rst : design failures met while building remcdr
.. ---------------------------------------------------------------------------

========================
remcdr design failures
========================

Each note gives what failed, in which run, the cause and the fix.

1. Channel
==========

1.1 Ladder with its delay moved out
-----------------------------------

The first channel ladder kept R only in the series arm and G only in the
shunt arm, with the delay moved into a lossless T line. Against the exact
distributed line (Python ABCD reference) it showed 0.6 dB of ripple up to
16 GHz and a 3 % pulse error, and the twinax sections read 83 ohm at 1 GHz.
Once L leaves the ladder, R is far above omega L, so the ladder no longer
looks like a 50 ohm line and reflects at the T line. Half of each loss term
was moved into its dual arm (R = Z0 squared times G), which keeps every
section at 50 ohm.

1.2 Too few stripline sections
------------------------------

With the matched ladder the error at 16 GHz still reached 0.5 to 0.9 dB with
8 to 12 sections in all (Python reference, long channel). Each section's step
of loss was too coarse. The stripline was raised to 10 sections, which gave
0.33 dB.

2. Measurement code
===================

2.1 Eye width read too small
----------------------------

On an RC-filtered PRBS7 the first eye measure gave 0.72 UI at a time constant
of 0.3 UI but 0.80 UI at 0.6 UI. The traces were centred on the phase of
largest opening, which for an RC eye sits just before the next transition, so
half of each fold covered the next bit. The fold now stays between mean data
crossings and only the decision phase moves.

2.2 Closed eye read as open
---------------------------

A closed test eye (NRZ at 0.1 V under a 0.3 V sine) read +18 mV, because a
UI classed by its own decision can never show a negative opening at the
decision phase. The eye is now classed by the bits sent, once the decided bits
have aligned the pattern.

2.3 XOR delays from straight-line crossings
-------------------------------------------

In the first core bench run with the sxor delays (typical, schematic), the
crossings were read by straight lines between points and erred by up to
0.045 ps an edge against a cubic fit, as much as the A less B figures
themselves (0.03 and 0.06 ps). ngspice leaves about 2 ps between points on
an edge. Each crossing is now taken on the cubic through the four points
about it, which agrees with a lock run at a 0.5 ps step within 0.02 ps.

2.4 Budget excerpt cut too short for the crossing slope
-------------------------------------------------------

The first excerpt of the slow_cold blocks run for the budget tests gave
0.0960 ps of noise jitter against 0.0965 ps from the whole folder (clean-clone
run of 5920725), so its generator stopped. The CTLE slope at the crossings
was taken over the whole model wave, whose first PRBS7 period starts from
rest, and the excerpt keeps only the folded periods. The budget now takes the
slope over the folded periods alone, which lies 0.5 % from the blocks bench's
figure.

2.5 sig_det thresholds read on a fast ramp
------------------------------------------

The first sig_det bench ramped the amplitude at 2.25 mVppd/ns and read
46.2 mVppd to assert and 25.1 mVppd to deassert at typical, against 44.1 and
26.8 mVppd at 1.67 mVppd/ns (sig_det bench, typical, schematic). Near its
threshold the detector takes one to two nanoseconds to follow, so each
reading moved outward with the ramp rate. The ramp now runs at 1 mVppd/ns
between 15 and 75 mVppd, and the lag left in each reading shrinks both
margins, never widens them.

3. Front end
============

3.1 Bias temperature slope
--------------------------

The first bias run gave a qbias unit current of 0.43 mA at slow_cold against
0.47 mA at slow_hot, because the reference carried too much delta-VBE current.
R2 was lowered to 9.15 kohm and R1 raised to 1.344 kohm, which flattened it.
The nbias unit was also 10 % low, since the replica runs at VDS = VGS while the
tails run near 0.35 V, so the nbias mirror was made 10 % wider.

3.2 qbias lost under a high-VCE load
------------------------------------

In a fast_cold bias run with load transistors whose collectors sat at VCC,
qbias rose to 1.18 V. Those transistors were above BVceo at 2.3 V, so
avalanche reversed their base current, and the beta helper can only source.
The bench loads were moved to VCE of 1.4 V, and every qbias consumer must keep
its VCE below about 1.5 V.

3.3 Limiting buffer gain too low
--------------------------------

A single-stage lim_buf gave 7.4 dB at typical, not 15 dB, because an npn13G2
Nx=1 at 1 mA with about 50 ohm of base resistance cannot reach it at a
0.3 V swing. Two cascaded 2 mA stages now give 14.8 dB and 17.8 GHz.

3.4 Boost deck without an operating point
-----------------------------------------

The boost-code AC deck (bias, front end, long channel) found no operating
point at slow_hot. The bias cell's beta-helper node was of high impedance
against the channel's small series resistances. The helper pull-down was
lowered from 10 kohm to 2 kohm, and the deck converges at all four corners.

3.5 Too little CTLE peaking
---------------------------

The first CTLE sizing (R0 of 66 ohm, 60 fF unit capacitor) peaked only 6.7 dB
at 8 GHz at code 7. R0 of 20 ohm and a 100 fF unit gave 8.3 dB per stage, and
the linear range held because R0 plus RE sets it at DC.

3.6 Replica loop in the bias
----------------------------

A replica loop set nbias so that a copy of the tail, held at the tail's own
drain voltage, sank the reference current. In the bias fixture it held every
tail within 2 % at all eight corners, but in the core bench the operating
point went to NaN in the HBT thermal nodes at typical and slow_cold, with and
without KLU. The loop's high-impedance comparison node made the Newton start
of large decks fragile, so the bias keeps its diode replica.

3.7 Bias mirrors trimmed to 0.9 of the unit
-------------------------------------------

Trimming the bias mirrors to 0.9 of the unit held every CML swing below
300 mV per side and passed the DC level check with no listed miss. The slow_hot
lane then gave 22 errors on branches 0 to 3, whose last demux rank changed
during its transparent phase, and the same lane with the unit mirrors gave 0
errors (lane bench, slow_hot). The unit mirrors were restored and the level
misses are listed. The swing must instead come down through the load
resistors, which keeps the latches fast.

3.8 Boost deck at slow_hot after the bias trim
----------------------------------------------

The first bias trim lengthened R1 and R2, and with it the front-end AC deck
found no operating point at slow_hot with the pad ESD diodes in place. The old
cells had converged there only by true gmin stepping. Trimming the mirror
widths instead converges at slow_hot for all eight codes.

3.9 Smaller eye at the CTLE output
----------------------------------

After the CTLE's loads were cut to hold stage 2's input at the data level and
R0 was made 0.5 um long, each stage has a DC gain of about 0.5, and the eye at
the CTLE output fell from about 460 to about 120 mVppd (lane bench, every
corner). Both eye rows still hold, and the limiting buffer restores the swing,
but the stretch figure of 90 mVppd at typical is close.

3.10 Replica loop on a gate-only nbias node
-------------------------------------------

In the first fast_cold lane with the replica bias, the core's lock runs gave
19 to 32 uA into ctrl at every phase and found no lock point. The replica's
amplifier drove nbias into gate capacitance alone. nbias now keeps its diode
and the fixed feed of the old mirrors, and the amplifier only adds or removes
current, after which the fast_cold core locked with 0.44 ps (core bench,
fast_cold).

3.11 Large decks without an operating point after the replica bias
------------------------------------------------------------------

With the replica loop closed, the self-heated operating points of the lane's
front-end block and of the model fit's front-end AC deck failed at typical,
slow_hot and fast_cold, while the same decks with the loop opened converged.
Halving the loop gain did not help. These decks now run with selft=0 at the
rises of the electrothermal fixed point, which converged at every corner
(lane bench, front-end runs at typical and slow_hot on the sign-off netlist).

3.12 Bias transistors above the kit's VCE limit
-----------------------------------------------

Once the DC level check held VCE, four transistors of the bias cell exceeded
the kit's vce_max of 1.6 V (DC level check at slow_cold, fast_cold and the
crossed corners, schematic). Q3 sat one VBE and one nMOS VGS above vss, Q9 two
VBE, Q21 one swing drop below vcc over its emitter, and Q2 one pMOS VSG below
vcc, which took them to 1.95, 1.78, 2.11 and 1.74 V. A diode-connected
npn13G2 now sits above Q3 and above Q21, and an rppd above Q2 (12 kohm) and
above Q9 (960 ohm), which holds all four at 1.33 V or less.

3.13 Bias currents moved by the restack
---------------------------------------

With those four devices restacked and nothing else changed, qbias rose by
2.6 mV and the replica tail current fell by 1.2 to 2.0 % (bias fixture of the
DC level check, operating points at the four locked and four crossed corners,
schematic). At their old VCE, avalanche and base-width modulation had raised
the collector currents of Q9 and Q21 at a given VBE, and the bias had been set
around that. R9 was shortened to 492 ohm and R22 to 430 ohm, after which
nbias, qbias and the replica's drop stay within 0.7 mV and the tail current
within 0.3 % of their old values at every corner.

3.14 Core deck on Sparse 1.3 at fast_cold after the restack
-----------------------------------------------------------

With the restacked bias, the KLU operating point of every fast_cold core run
failed on a singular matrix in the bias amplifier (R28 and MN18), and the
bench fell back to Sparse 1.3 (core bench, fast_cold, 305 CPU s against 233 s
before). The same deck with gmin lowered to 1e-13 converges on KLU and gives
the same ctrl current as Sparse 1.3, so the figure does not depend on the
solver. The lock moved from 0.70 to 0.33 ps at the same time, while typical
and slow_cold stayed within 0.01 ps. The deck's seed operating point now finds
vtoi sourcing 75 uA into ctrl, where it found 51 nA before, and lock runs
started from other seeds had not settled by the end of the run, so the shift
is left open as a sensitivity of the fast_cold lock runs to vtoi's starting
state and the bias is not changed for it.

3.15 sig_det comparator in triode
---------------------------------

In the first sig_det draft the two hold nodes were divided down to about
0.9 V and compared by an sg13_lv pair with a pMOS mirror load (operating-point
sweeps of sig_det at the four corners, schematic). The pair's sources sat at
0.35 V and its drains at 0.40 V, so 54 mV between the gates moved the output
by 50 mV, and the assert level landed 10 mV of DC input above the reference.
The hold nodes now drive an npn13G2 comparator with a gain of 6, whose
outputs reach the mirror comparator through followers and dividers at 0.75 V,
and the mirror's devices are 8 um wide.

3.16 sig_det sinks above the kit's VCE limit
--------------------------------------------

The DC level check of sig_det (slow_cold and fast_cold, schematic) failed on
three transistors. QM and QH, the npn13G2 sinks that set the reference
current at the foot of the string, sat at 2.04 and 2.29 V collector-emitter,
and the comparator's QC2 at 1.64 V while off, against the kit's 1.6 V. The
reference is now a resistor string from vcc to vss whose lower part MH
shorts while sd is low, and RCM takes 0.15 V off both comparator loads, which
holds every npn13G2 of the cell at 1.51 V or less.

3.17 sig_det levels within the model's noise at fast_cold
---------------------------------------------------------

With 13 and 17 mV across the reference resistor, sig_det deasserted at 26.0
to 29.0 mVppd (sig_det bench, four corners, schematic). The first lane run
with it (slow_cold) bounded the model's no-input noise and offset at
17.8 mVppd, but the fits of the clean-clone run of 5920725 put the same bound
at 31.1 mVppd at fast_cold, where code 7 peaks the noise most, so the
deassert level lay 2 mV below it. RT is now 195 ohm and RB2 4.5 kohm, for
19.5 and 23.5 mV, and the levels lie at 41 to 45 and 58 to 60 mVppd.

4. Detector core
================

4.1 Core bench operating point
------------------------------

The first core operating point ended with NaN in the npn13G2 thermal node,
and gmin and source stepping both failed. A nodeset on nbias and qbias (0.65 V
and 1.15 V) in the core bench deck lets it converge at every corner.

4.2 Passing window centre misplaced
-----------------------------------

The first core bench run put the flop's window centre at 27.9 ps instead of
about 24 ps. Bits were numbered from the phase wrap of the sliding clock, so
groups crossing phase 0 showed false errors. Bits are now numbered by edge
count within each group.

4.3 delay_rep too short
-----------------------

With input followers alone, delay_rep copied the slave's clock-to-Q but not
the master's data path (7 ps from the pins to the master output), and the
lock sat about 1 ps early. A data-level stage like the master's data pair was
added ahead of the followers.

4.4 Core bench over its CPU budget
----------------------------------

The slow_cold core bench took 301 CPU seconds with runs of 68 and 100 bits and
a 2 ps step. The runs were cut to 60 and 92 bits with a 2.5 ps step, which
moves the offset by about 0.06 ps.

4.5 Self-heated core deck with vtoi and the divider
---------------------------------------------------

With vtoi, loop_filter and a real divider in its load, the core deck found no
self-heated operating point at slow_cold and in one mismatch sample, failing
on a NaN in the thermal limiter. The deck now starts from a nodeset taken from
the same deck's operating point without self-heating, and falls back from KLU
to Sparse 1.3. Sample 4 of the five mismatch samples still failed that way in
one run (core bench, typical).

4.6 Slide analysis split by a metastable decision
-------------------------------------------------

Two metastable decisions at the slips split the best sampling offset of one
mismatch sample and of the fast_cold lane's core step into two runs 1.4 ps
apart, and the bench stopped. Runs within UI/16 are now merged, and the
uncertainty widens to cover both.

4.7 KLU operating point at slow_cold
------------------------------------

At slow_cold every run of the core deck failed its operating point on KLU
with a singular matrix, after gmin and source stepping, and was repeated on
Sparse 1.3, so each run paid for two operating points. The deck now carries
1 Tohm shunts from every node (option rshunt), with which KLU converges
through gmin stepping. The lock run's waveforms agree with the Sparse run to
1 uV, and the nominal slow_cold core bench took 235 CPU s against 276 s
before, with the same 0.91 ps offset (core bench, schematic, no samples).

4.8 Dummy latches moved to the phase of Q's load
------------------------------------------------

The dummy latches on Qhalf and on the delayed data (xhalf_latch, xddel_latch)
took ck_n ck_p, so they tracked while their drivers switched, whereas the
half-period latch on Q holds while Q switches. Both were reclocked ck_p ck_n,
which was expected to remove about 0.5 ps of offset, but the lock moved 0.25
to 0.78 ps later at every corner, away from the window centre (core bench at
2af1217 and at e112ea3). In the typical lock run 1, rerun with Qhalf and Ddel
written out and once without the two dummies, their zero crossings moved by
less than 0.1 ps while prop - ref moved by 0.59 ps. A dummy takes the charge
for its input pair and its output from the net when it starts to track, which
lowers the net's level by up to 25 mV in the 16 ps after that clock edge, and
the XOR passes the dip into its mean output. The old clocking put the dip on
the transitions of Qhalf and Ddel, and the new one puts it 21 to 24 ps after
them, as xhalf does on Q (23 ps), so the loads now match and the old phase had
been cancelling part of the core's positive offset. The new clocking stays,
because layout will freeze the loads.

The table gives the core bench before and after the change (schematic, no
samples, one simulator). The signed offset is positive at every corner, so
phase_offset_ps equals it, and the window centre moved by 0.01 ps at most.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     Offset       Offset       Lock         Lock         Centre       CPU before,
           before (ps)  after (ps)   before (ps)  after (ps)   (ps)         after (s)
=========  ===========  ===========  ===========  ===========  ===========  ===========
typical    +0.87        +1.32        24.30        24.76        23.43        218, 209
slow_hot   +3.29        +3.81        22.43        22.95        19.14        213, 246
slow_cold  +0.92        +1.70        22.88        23.66        21.95        229, 251
fast_cold  +0.45        +0.70        25.34        25.59        24.89        309, 309
=========  ===========  ===========  ===========  ===========  ===========  ===========

4.9 Lock runs from a metastable flop
------------------------------------

In the five samples at fast_cold, sample 2 locked 11.23 ps from the window
centre (core bench, schematic). KLU's true gmin stepping had put the flop at
its metastable point in every run of that sample, so the XOR outputs started
between levels and vtoi started 63 uA off balance with its sink mirror
starved, and the ctrl current had not recovered by the end of the run. The
pd_core latches now start from a decided state (.ic), and the same sample
locks 0.53 ps off.

4.10 Window centre of a flop with an input offset
-------------------------------------------------

On the restacked bias, samples 1 and 4 at slow_hot gave no figure (core
bench, five samples), because 6 of 181 slide decisions did not follow the
bits. All six were 0s read as 1s just after a falling data edge, so the
flop saw falling data about 2 ps later than rising data, and no single
sampling offset could explain both. The slide analysis now also fits a skew
of the falling boundaries (up to UI/8, taken only where it explains more
decisions) and takes the window centre from the mean of the two boundaries.
Every nominal run shows a skew of about 1 ps, so the centre moves by about
0.5 ps and the nominal slow_hot offset reads 3.50 ps instead of 3.99 ps.

4.11 Faster delay_rep stages to centre slow_hot
-----------------------------------------------

To bring the slow_hot lock toward the window centre, delay_rep's data-level
stage was run with 115 ohm loads and five qbias units, its followers with
three-unit sinks, and both (core bench, slow_hot, nominal, restacked bias).
The offset moved from 3.50 to 3.34, 3.35 and 3.21 ps, with the lock 0.15 to
0.39 ps earlier and the window centre up to 0.1 ps earlier. These stages set
too little of the replica's delay to correct the 3 ps by which its tracking
differs between fast_cold (0.47 ps) and slow_hot, so delay_rep was left
unchanged.

4.12 Data-level stage in delay_rep
----------------------------------

The data-level stage added to delay_rep in section 4.3 held the nominal lock
3.49 ps late at slow_hot and 0.48 ps late at fast_cold (core bench, nominal,
schematic, cells of attempt 12 of "Static phase offset with vtoi mismatch",
section 4.3). Delays read from lock run 1 of both runs
show that the flop samples within 0.5 ps of the clock crossing at its pins,
so the master's data path, which the stage copied, sets no delay for the
replica, while the stage itself took 3.15 ps at slow_hot and 1.96 ps at
fast_cold. The stage was removed and the followers take the data pins, which
puts the nominal offset at +1.28, -0.69, +0.33 and +0.08 ps at slow_hot,
fast_cold, typical and slow_cold.

5. vtoi
=======

5.1 Pair base-collector bias at slow_cold
-----------------------------------------

The first DC level check flagged the vtoi switching pairs at 0.318 V forward,
because the input followers sat above collectors held one PMOS VSG below VCC.
A 500 ohm rppd shift with a bypass capacitor between follower and pair base
brought the worst VBC to 0.164 V.

5.2 Leakage into ctrl at 110 C
------------------------------

With pd_en low, 2.5 uA flowed into ctrl at slow_hot, because the 2 um
tail-gate shunt could not hold the gates against the 50 uA reference. A 20 um
shunt brought the leakage to 31 pA or less.

5.3 Phase detector gain too high
--------------------------------

After the level shift was added, K_PD read 7.4 uA/rad at typical. Its 37 fF
bypass was comparable to the base load, so 31 ps pulses did not settle. A
150 fF bypass and a 6.7 kohm reference resistor gave 6.0 uA/rad.

5.4 Thermal NaN with sxor driving vtoi
--------------------------------------

The typical operating point of sxor, bias and vtoi ended with every node NaN.
The npn13G2 sinks on qbias could see a hard forward base-collector junction
from the stiff qbias node. A 2 kohm rppd from qbias to those bases fixed it.

5.5 Slow control response
-------------------------

The AC run showed 12.7 degrees of phase lag at 40 MHz, from poles near
300 MHz in long-channel hv mirror devices. Mirror units of 10 um by 0.5 um
brought it to 5 degrees.

5.6 Mirror offset with vtoi in the core bench
---------------------------------------------

With vtoi loaded in the core bench, three of five mismatch samples moved the
lock by 5.5 to 5.7 ps, from about 2 uA of mirror offset current. Mirrors of 9
and 16 times the area left the core deck with no self-heated operating point.
The core deck now runs at the fixed-point rises with no thermal node, and
mirrors of 20 um by 1 um units bring every sample within 3.75 ps
(doc/records/phase_offset_mismatch.rst).

5.7 Lock runs averaged over vtoi's settling
-------------------------------------------

With the larger mirror units, the typical five-sample core run read a
detector slope of 0.31 uA/ps and sample 5 locked 4.72 ps off. The ctrl
current was averaged from bit 6, but the larger mirrors need about 2 ns to
settle from the operating point. The lock runs now average from bit 32 of 82,
which reads about 0.6 uA/ps.

5.8 Mismatch samples from the bias nodeset
------------------------------------------

With selft=0 at the fixed-point rises, samples 2 and 3 of the typical core run
ended in NaN in the bias cell, because their operating point started from the
nodeset on the bias nets alone. Each sample now starts from the operating
point without mismatch at the same rises, and all five converge.

5.9 Hold level at the top of the bands
--------------------------------------

With the capped tuning current, the hold level of 0.66 vcc sat 85 to 90 % up
every band's tuning. In the blocks bench at typical the lock from the bottom of
the ctrl range then picked band 1 while ctrl was still rising through the
19 kohm hold path, and the trim ran ctrl to its top without reaching 16 GHz.
The divider now taps 0.44 vcc, the middle of every band, at a quarter of its
old resistance, and an nMOS switch beside the pMOS carries it.

5.10 Hold deck without an operating point
-----------------------------------------

With the new hold level, the vco bench's hold deck (bias, vtoi, loop_filter
and vco_core) found no operating point at slow_hot and fast_cold, while vtoi
alone and vco_core on a source both converged. The hold deck now starts ctrl
from the level that vtoi's own deck gives.

5.11 Larger vtoi units slowed the vco ramp
------------------------------------------

The slow_hot vco run reached only 2.074 V of the 2.26 V range in the 7 ns
vtoi ramp with the larger mirror units, whose gates delay vtoi's step response
by about 0.7 ns. The ramp is now 9 ns.

5.12 Mismatch offset from vtoi's level shift
--------------------------------------------

In the clean-clone run of 7c418c3 (core bench, typical) sample 3 locked
9.23 ps from the window centre against 5 ps. Its lock run repeated with one
group's mismatch removed at a time put 2.5 of the 4.8 uA in vtoi's input
level shift, 1.15 uA in the mirrors and sink and about 1 uA outside vtoi.
The kit draws a 10 % area error for every npn13G2 instance whatever its Nx,
so a single follower or sink moves ctrl by about 0.42 uA per sigma. Four
parallel instances per follower and sink with larger resistors cut that to
0.08 uA in a netlist trial. vtoi now carries them, with RH and RS lengthened
to keep the level-shift current, and the five samples lock within 4.33 ps
(core bench, typical).

5.13 Phase margin lost to vtoi's lag and the ctrl load
------------------------------------------------------

With the 496 um rsil, 20 pF and the 0.25 pF shunt, the loop kept only 44, 35
and 38 degrees of phase margin at typical, slow_hot and fast_cold, although
the filter alone gives 70, 63 and 71 degrees. The figures come from the
fitted K_PD, K_VCO and filter of the blocks bench at those corners with the
ctrl load and vtoi response of the bench's own AC deck. vtoi's mirrors lag
19 to 25 degrees at the 46 to 72 MHz crossing, and vtoi and vco_core add
0.13 to 0.14 pF to the shunt. rsil is now 256 um (1.75 kohm at typical) with
30 pF and a 0.1 pF shunt, which puts the crossing near 29 MHz and gives
69 degrees at typical (blocks bench, schematic).

5.14 Collector dumps for half the mirror current
------------------------------------------------

Sending only the prop pulses to na and only the ref pulses to nb, with the
other collectors on a dummy diode and the tails doubled, halves the standing
current in the mirrors. On vtoi alone at slow_hot it moved the nominal offset
by -13 ps and lowered the slope by 20 %, because the two pulse trains then
pass through unlike mirror paths (one mirror against two) whose averaging
differs. The crossed collectors were kept.

5.15 Slow_hot sample after the larger pairs and resistor sinks
--------------------------------------------------------------

With four instances per pair device, rppd sinks and larger tails, sample 4
at slow_hot locked 5.95 ps from the window centre (core bench, slow_hot,
five samples), while sample 5 fell from 6.96 to 2.98 ps. The nominal offset
there is 3.99 ps, set by pd_core, and this sample's flop draws moved the
lock by more than its vtoi draws (0.86 against 0.63 uA at one phase). The
vtoi change stays, since it cut vtoi's own spread from 1.54 to 0.85 ps.

5.16 Pair VCE with one mirror idle
----------------------------------

Once the DC level check held VCE, every vtoi switching pair exceeded the
kit's 1.6 V at fast_cold (DC level check, vtoi fixture, schematic): 1.705 V
with the cells of e112ea3 and 1.642 V with the larger pairs and resistor
sinks. In a static state that sends both tails into one diode (prop high,
ref low), the other diode carries no current, its node floats to within
0.44 V of vcc, and the idle pair devices see it across their collectors.
Bleeds of 2.5 uA from the tail reference (hv nMOS 1.1 um by 2 um) on na and
nb keep both diodes conducting, and the worst VCE is now 1.446 V over the
locked and crossed corners. The bleeds turn off with pd_en, so the ctrl
leakage is unchanged.

6. Demultiplexer and deserialiser
=================================

6.1 Deserialiser clock tree too slow
------------------------------------

At slow_hot the shift clock swung only from 0 to 0.4 V, because wide
inverters were drawn as one finger of up to 64 um. Fingers of about 4 um and a
four-stage tree gave full swing.

6.2 Capture race on rank 0
--------------------------

At typical the 250 MHz capture sampled rank 0, which shifts on another clock
and was changing at that moment. A ninth rank was added and ranks 1 to 8 are
captured, all on one clock.

6.3 Rank 0 to rank 1 setup failure
----------------------------------

Every 1-to-0 transition was lost at typical and slow_hot, because rank 1's
clock lagged rank 0's by 185 ps while rank 0 takes 200 ps to fall. Rank 1's
clock is now rank 0's inverted through the tree, half a period later.

6.4 Count divider at typical
----------------------------

In the first typical deser bench run div_clk stayed static with ck2g at
3.125 GHz. The converter's ck2g duty was 42 %, and the heavy clock tree cut
the low phase to about 80 ps, which the TSPC input stage cannot follow. The
first /2 got its own light clock branch, and cml2cmos's squaring nMOS was
widened to 1.5 um, which brings the duty to 48 to 51 %.

6.5 Deserialiser stopped at the slow corners
--------------------------------------------

After deser_inv became a unit leaf scaled by m, the slow_cold and slow_hot
deser runs captured no word, because the clock tree never fell below 0.58 V.
Unit inverters have separate drains and load the tree more than the old
fingered devices, and the short ck2g high phase died out along the tree. The
first stages were widened (m of 2, 6, 6 and 16), and all eight corners of the
deser bench give 0 errors.

6.6 Divider start from a ramped clock
-------------------------------------

The divider's slaves alone had initial conditions, at absolute voltages above
vcc at the slow corners. Every latch of each /2 now starts from levels given
relative to vcc, and the recorded start-up run from a clock ramped up from
zero, with no initial condition, divides correctly at slow_cold and
fast_cold (make divider-start).

6.7 Deser bench over its CPU budget
-----------------------------------

The deser bench took 332 to 540 CPU s a corner in the clean-clone runs
against its 240 s budget. It ran two decks, each with its own netlist
expansion and operating point, one word more than it compared, two counted
periods and the default tolerances. One deck now runs the words and then the
count at 3.2 GHz, with reltol 2e-3, trtol 15 and KLU, and takes 162 to 176
CPU s at the four corners (deser bench, schematic), with the same rx_data at
typical and the change window 3 to 4 ps later.

6.8 Deser bench over its budget in one deck
-------------------------------------------

The deser bench took 231 and 257 CPU s at typical and fast_cold in the
clean-clone run of 5920725, against 240 s. Its one deck evaluated every data
flop through the 3.2 GHz count, which held 44 % of the time points, and
found its operating point by gmin stepping over the whole deserialiser. The
count now runs after ten cycles at 2 GHz in a small deck without the 136
data flops, and the words deck starts from the operating point of the bias
and converters alone. The bench took 131.6 to 184.7 CPU s at the four
corners (signoff sim, schematic) with every printed figure unchanged.

7. Lane
=======

7.1 No operating point for the whole lane
-----------------------------------------

The first typical lane runs found no operating point. Gmin and source stepping
failed after up to 500 s, KLU failed, and nodesets or a start from zero with
ramped supplies stopped on a NaN from the npn13G2 thermal limiter. The same
deck converged in 73 s with self-heating off (selft=0), and the TSPC
deserialiser's floating nodes under a static clock made it slower still. The
lane deck now runs npn13G2 with selft=0 and ramps the deserialiser supply in
its first 100 ps. Every block bench keeps self-heating.

7.2 Operating point with the bias nodeset
-----------------------------------------

The lane pre-run with a nodeset of 0.65 V and 1.15 V on nbias and qbias
failed its operating point, and the same deck without the nodeset converged
in 10 s. The lane decks carry no nodeset.

7.3 Lane bench time-out
-----------------------

In the first clean-clone CI run the slow_cold and fast_cold lanes had not
finished after the bench's 40-minute time-out, while typical and slow_hot
finished just inside it. Each corner lane costs about 40 CPU minutes, and the
four corners ran side by side with the unit tests. The lane bench's time-out
was raised to 90 minutes.

7.4 Lane operating point on KLU
-------------------------------

The first typical lane on KLU failed with a transient operating point whose
time step became too small. KLU needs a starting point on the bias nets, so
the lane decks carry a nodeset on nbias and qbias and are rerun on Sparse 1.3
if KLU fails.

7.5 CTLE delay search too strict
--------------------------------

At slow_cold only 189 of 211 mid-bit signs of the CTLE output agreed with the
sent bits, against a 90 % threshold, because the output arrives near half a UI
and still carries ISI. The threshold is now 75 %, and the search stays bounded
near the pre-run's arrival.

7.6 Front end without a self-heated operating point at fast_cold
----------------------------------------------------------------

The lane took each HBT's temperature rise from a self-heated run of its
block, and at fast_cold the front end found no self-heated operating point, so
its devices ran at the corner temperature. The rises now come from an
electrothermal fixed point (bench/thermal.py), which settled at all four
corners and agreed with the self-heated runs within 0.55 % where those
converge. A block with neither stops the lane.

7.7 Repeated cells in the sign-off netlist
------------------------------------------

The first lane on the fixed point stopped at slow_hot, because the sign-off
netlist repeats pd_core's leaves after the leaves themselves, and the count of
switched instance lines (145) differed from the count of the parsed cells
(103). The count now takes every definition.

7.8 Lane bench without the VCO
------------------------------

The first lane run that fitted the model stopped at the VCO tables at
typical, because the lane bench's cell list lacked vco_core. It was added.

7.9 Divider clock pairs saturated in the backend thermal deck
-------------------------------------------------------------

The backend deck that gives the demux and converters their temperature rises
drove ckd from a bench source at the data level. At its electrothermal fixed
point at typical (deck of e112ea3, schematic) the first /2's clock pairs sat
at VBC +0.91 and +0.64 V, so the conducting clock transistor of each latch
took 3.58 K, against 9.87 K with the clock at the lane's level. ckd now comes
from clk_buf, one VBE lower as in the lane, and the same transistors sit at
+0.14 and -0.41 V.

7.10 Backend thermal deck without an operating point at slow_cold
-----------------------------------------------------------------

The first slow_cold lane after clk_buf was put in the backend thermal deck
stopped, because that deck found no operating point. Gmin and source stepping
failed and the transient operating point gave up after 261 s, and the seed of
the self-heated fallback failed the same way. The deck still carried the
nodeset of 0.65 V and 1.15 V on nbias and qbias, and without it the deck
converged in 9 s and settled at all four corners. The backend deck now has no
nodeset.

7.11 Model eye at a closed code with two equal delays
-----------------------------------------------------

In the clean-clone CI run of f95658e the lane bench stopped at typical
after the transistor lane had passed, because the model's eye at boost code
0, where 15 dB of spread nearly closes it, agreed equally well with the sent
bits at two delays. sig_det's load had moved the fitted CTLE slightly. Only
the lane's own code needs its delay found, so the other codes now take
that delay when two tie, and the tie has its own error type.

7.12 Lane and core past their time-outs in CI
---------------------------------------------

In the clean-clone CI run of edd66ff (87 minutes on 8 cores) the lane bench
at slow_hot ran past its 45-minute time-out, 8 minutes into the transistor
lane, and the core bench's nominal run at slow_hot past its 20 minutes, in
its two lock runs on Sparse 1.3 after KLU had failed. Both sign-offs start
their lane and core runs at once, so up to 27 simulators shared the 8 cores
for the first 45 minutes. The same runs had taken 42 and 18 minutes in the
run of f95658e, whose typical lane stopped early and left more of the
machine to the others. The time-outs now lie at about twice the longest wall
time seen: 90 minutes for the lane, 40 for the core bench in both
configurations and 90 for the flow, which took 44 minutes in f95658e. No
figure or row changed. In that run the flow began only after 45 minutes,
when the simulations had freed their places, and then ran on two threads
beside idle cores for 26 minutes. It now runs on six, and routed the same
6_final.def, byte for byte, in 13 minutes alone instead of about 22.

8. VCO
======

8.1 Feed-forward tap did not oscillate
--------------------------------------

A first ring with the cross-coupled pair on a load tap of half the load, and no
followers, did not oscillate at typical. The pair gave each stage too little
regeneration for the 90 degrees of a two-stage ring. The cross-coupled pair
was moved to the full load.

8.2 Steered tuning fell short and loaded ctrl
---------------------------------------------

The first vco_core steered current between its pairs around a reference of
0.72 vcc. It tuned only 12.8 % in the top band at slow_hot, and with pd_en
high the current into ctrl reached 17.5 uA at 2.4 V, because vtoi's output
leaves saturation above about 1.9 V. Tuning is now a degenerated thick-oxide
nMOS in the input pair's tail, and the hold level moved to 0.66 vcc.

8.3 Start-up read as ringing
----------------------------

The band tables at slow_hot began 11 % high, because the ring sat at its
balanced operating point for about 2 ns and the bench counted the ringing as
cycles. A 20 mV initial imbalance on one stage now starts it at once.

8.4 No band held 16 GHz at fast_cold
------------------------------------

With 700 ohm of degeneration and 2.2 um band units, band 0 began at 16.33 GHz
at fast_cold. The spread between slow_hot and fast_cold at the band bottoms is
1.41, so the units were made 2.5 um, which puts band 0 at 14.5 GHz at
fast_cold and band 7 at 16.9 GHz at slow_hot.

8.5 Duty cycle off by 1.3 %
---------------------------

The clock duty read 51.3 % at typical, because the start-up imbalance was
stored on the floating drains of open band switches. 31 kohm of rppd now holds
each drain at vss, and the duty reads 50.5 %.

8.6 Top band too fast at fast_cold
----------------------------------

In the second clean-clone CI run the top band reached 29.2 GHz at fast_cold,
so div_clk would run at 229 MHz against its 5 ns constraint. The tuning nMOS
gave 0.24 mA at slow_hot and 0.56 mA at fast_cold, so the top band tuned
15 % at one corner and 35 % at the other. An HBT cascode biased from qbias
now caps the tuning current so that it tracks the tails, the input pair has
three emitters and the band units are 2.35 um. The top band now ends at
25.43 GHz at fast_cold (vco bench, schematic).

8.7 Band runs without an operating point at typical
---------------------------------------------------

With vtoi driving ctrl in the band runs, the self-heated operating point at
typical stopped on a time step too small. Each band run now starts from the
nodeset of its operating point without self-heating.

8.8 Duty set by the start state
-------------------------------

With the ring kicked by an initial condition, the operating point left every
latch switched, and its HBTs kept that uneven heating for the whole run, so
the duty read 51.3 % at typical and 51.9 % at fast_cold. The runs now start
the HBT temperatures from the balanced ring, and the duty reads 50.0 to
50.1 % in every band (vco bench, schematic).

8.9 Band runs counted by elapsed time
-------------------------------------

The vco bench summed ngspice's 'Total analysis time' of its band runs as CPU
seconds. In this ngspice build that figure is elapsed time, so the count grew
with the machine's load and read 366 to 407 s in the clean-clone runs. A
shortened core deck run 24 times at once took 16.5 CPU s and 84 s of analysis
time, and 13.6 CPU s alone. The band runs are now counted by the kernel's CPU time for the
process, as every other ngspice run of the benches, and the typical vco bench
took 284.5 CPU s (vco bench, schematic).

8.10 Band 0 above 16 GHz at fast_hot_low
----------------------------------------

With 2.35 um band units band 0 began at 15.69 GHz at fast_hot_low (make
crossed), leaving 1.93 % below 16 GHz. Larger units lower band 0 more than
the top band, which also drops through the open switches' drain capacitance,
while slow_hot holds 16 GHz at the top of band 7. Units of 2.5 um gave 6.31 %
at fast_hot_low and 3.84 % at slow_hot. The units are now 2.43 um, and the
smallest margin is 4.29 % (slow_hot), with the top band at 25.27 GHz at
fast_cold (vco bench, schematic, the four corners and the four crossed
corners).

8.11 Band ramps short of the ctrl range at the slow corners
-----------------------------------------------------------

With vtoi's four-instance pairs and longer tails the band ramps of the vco
bench took ctrl only to 2.221 V at slow_cold and 2.201 V at slow_hot in
9 ns, against 2.28 and 2.26 V less the 20 mV slack (blocks bench fit,
schematic). The slower mirrors hold ctrl near 0.1 V for the first 2 ns of the
ramp, and the rise was still 0.14 V/ns at its end. The vco, lane and blocks
benches stopped at both slow corners, which the nominal typical runs of the
vtoi work did not show. The ramp now lasts 11 ns.

9. Logic and model
==================

9.1 No relock after the input was removed
-----------------------------------------

In the first logic bench run the input_removed case never relocked. After loss
of lock the sequencer trimmed again and enabled the detector with no signal,
and noise walked ctrl out of pull-in until fail was asserted. The detector now
stays off until sd is asserted, in a wait state that holds the trim.

9.2 Slow trim
-------------

With a trim gain of 16 each pump pulse corrected about half the error, and the
trim took 14.3 us of a 23.3 us lock. The gain now resets to 32 and halves on
each overshoot, and the lock takes 19.7 us on the fixed parameters.

9.3 Widest eye on the wrong code
--------------------------------

In the first boost_eyes parameters, code 5 matched the channel's loss, but the
model's eye was widest on code 4, because the CTLE's DC gain falls with each
code while its 8 GHz gain is held. Peaking now rises in steps of 1.32 dB from
2.64 dB, which puts the widest eye on code 5.

9.4 Register writes lost after reset
------------------------------------

Writes made in the first ref_clk cycle after rst_n rose were lost, because the
register block stays in reset through its synchroniser for two more cycles.
Registers accept writes from the third ref_clk cycle after reset.

9.5 PRBS start unknown in Icarus
--------------------------------

The model's PRBS7 gave unknown values for its first three bits in Icarus,
because a 64-bit index cast to 3 bits was evaluated as signed and out of
range. The index is now an int.

9.6 Parameter reader on two simulators
--------------------------------------

Verilator returned -1 from $sscanf on a plain two-word line, and Icarus
compared carriage return and tab as plain letters, so neither read the
parameter file. The reader now splits lines with its own tokeniser.

9.7 Channel step deck with the bias nodeset
-------------------------------------------

The fit's first channel step deck ended with NaN in every channel node,
because it carried the nodeset on nbias and qbias of the core deck. The step
deck runs without it.

9.8 Jitter tolerance scaled from one run
----------------------------------------

With the planted loop-filter fault, scaling the 0.5 UIpp run gave 0.334 UIpp,
but a run at 0.334 UIpp estimated 4.5e-9, because the tracking error does not
scale linearly with amplitude. A second run is made at the first estimate, and
the smaller result is kept.

9.9 Boost search counted in the lock time
-----------------------------------------

The first lock times (29.5 us at typical) included the boost search, because
locked is asserted only after it. The search span is now taken from the
boost column of the trace and subtracted.

9.10 Channel step deck at slow_hot
----------------------------------

In the first clean-clone CI run the blocks bench stopped at slow_hot, because
the model fit's channel step deck found no operating point (gmin and source
stepping failed with the pad ESD diodes in place). The deck now carries
``.options rshunt=1e12``, which moved the typical step response by less than
10 nV and lets slow_hot converge.

9.11 Planted loop-filter fault stops the fast_cold blocks run
--------------------------------------------------------------

With fault_circuit_model planted, the blocks bench gave 0.27 to 0.44 UIpp at
typical, slow_cold and slow_hot, but at fast_cold the loop did not lock under
0.5 UIpp of jitter and the bench stopped, so signoff judged the row an error
and not a catch (second clean-clone CI run). The tolerance search raised an
exception on a missed lock. A run that misses or loses lock now fails its
amplitude and the search steps down by halves, so the row reads 0.125 UIpp
there (blocks bench, fast_cold, fault planted, schematic).

9.12 Front-end AC deck behind the channel
-----------------------------------------

The fit's AC deck was moved behind the long channel, so that one set of runs
serves the model fit and the boost check. Its first run at typical found no
operating point with the bias nodeset that the deck had carried without the
channel. The AC deck starts without the nodeset, as the boost check's own
deck did.

9.13 Fit decks without an operating point after the replica bias
----------------------------------------------------------------

In the first clean-clone run with the replica bias (commit 7c418c3) the
model fit's channel step decks found no self-heated operating point at
slow_hot and fast_cold, so the lane and blocks benches stopped there, and
bias with vtoi alone failed the same way at slow_cold_high. The step decks now
run the front end at its fixed-point rises, and the vtoi DC sweeps start from
their operating point without self-heating (clean-clone run of 77069c8, all
four corners).

9.14 Lock time from a run that never locked
-------------------------------------------

The blocks bench took the run's end as the lock time when no lock was seen,
and left out the span from the first to the last boost code change, restarts
included. Fed the review's trace of a 60 us run that qualified once, failed
and never locked, it reported 32.75 us, and a run that locked after one
restart read 13 us against 29 us from the first band search. A lock time now
comes only from a run that locked and held with no restart, the boost search
is the time the sequencer spends in its boost states, read from its state in
the trace, and any other run prints nan, which fails its row alone.

9.15 Model K_PD compared with its own fit
-----------------------------------------

The K_PD agreement of 0.0 to 2.2 % in the clean-clone run of 33275a6 compared
two line fits of the same core sweep, so an error in how the model's detector
scales its current could not show. The model's detector and vtoi now run open
loop on PRBS7 with the clock forced 6 ps either side of their lock point, and
their current slope is held within 20 % of the core sweep's (+1.8 % at
typical, blocks bench on the schematic, commit 7a61560). A copy of the
detector with its gain doubled fails that comparison.

9.16 Jitter tolerance above the largest amplitude run
-----------------------------------------------------

At fast_cold the blocks bench printed 4.73 UIpp, while its second run was
held at the 4 UIpp ceiling of the search and estimated 5.49 UIpp (blocks
bench, fast_cold, loop filter of 496 um and 20 pF). The least estimate was
taken without asking whether any run had reached it. The figure is now
capped at the largest amplitude that was run and held lock, and the bench
prints which limit set it.

9.17 Tracking compared outside the detector's range
---------------------------------------------------

The first blocks run with the planted loop-filter fault stopped at typical,
because the model's tracking at 0.5 UIpp gave a multiplier of 1.81 against
0.34 of the fitted loop, so signoff took the row as an error and not a catch.
The fitted loop expected 0.74 UI of error there, past half a UI, where the
detector saturates and the trace's phase error wraps, while model runs on the
same fit at 0.05 to 0.2 UIpp gave 0.32. The comparison is now made at the
row's amplitude or lower, where the fitted loop expects at most 0.1 UI of
error, and the fault run at typical compares at 0.068 UIpp within 5.3 % and
reads 0.18 UIpp.

9.18 rx counts mapped for the wrong corner and period
------------------------------------------------------

In the first run of the logic's OpenROAD flow the worst setup slack after
detailed routing was -0.39 ns at the slow library corner, on word_monitor's
32-bit counts of mismatches and transitions (toggle_q to toggle_high, 3.7 ns
of gates against the 4 ns of rx_clk). abc had mapped the logic against the
typical library and aimed at 8 ns, because the platform takes the first
period in the SDC, which is ref_clk's. The flow now maps against the slow
library at 4 ns and repairs every endpoint with 0.1 ns of setup margin.

9.19 Antenna diodes without room after detailed routing
-------------------------------------------------------

The flow bench run after that change stopped in detailed routing with
DPL-0036, because the router's antenna repair added three diodes and the
detailed placer found no free site for them. The filler cells had been
placed ahead of detailed routing and filled every row. Fillers now go in
after routing, as in the stock flow, still without the platform's decaps.

9.20 rx counts too deep for one rx_clk period
---------------------------------------------

Mapped against the slow library at 4 ns, the counts still missed by 0.39 ns
after clock tree synthesis, and by 0.34 ns after routing at the slow corner
(flow bench, signoff sim of the flow). Each 32-bit count is about 18 gates
deep, and the slow library gives about 0.2 ns a gate at 1.08 V and 125 C,
so no mapping or sizing brings it within the period. In a trial copy of the
RTL, counting each 16-bit quarter in the first stage moved the miss to the
accumulation (0.44 ns short after clock tree synthesis). A third register
stage, which sums the four quarters ahead of the accumulation and flushes
three words in place of two, closed the flow with 0.139 ns of setup slack
at slow and 0.051 ns of hold slack at fast after routing, with no route
violation. word_monitor now counts in these three stages.

9.21 Flow stages raced under make check
---------------------------------------

In the clean-clone CI run of f95658e the flow bench stopped at once with no
rule for 2_1_floorplan.sdc, while the same script had run alone. make check
runs the sign-off under make -j4, whose flags and jobserver reached the
flow's own make through the environment, so its stages ran in parallel
ahead of synthesis. ``flow/run.sh`` now clears MAKEFLAGS, MFLAGS,
MAKELEVEL and MAKEOVERRIDES before it calls the flow.

9.22 Planted loop filter fault read as an error at fast_cold
------------------------------------------------------------

In the same run the blocks bench under fault_circuit_model stopped at
fast_cold, because its tracking probe lost lock at 0.254 UIpp while the
estimates read 0.729 UIpp, and the bench raised an error on the
contradiction. The fault was then not counted as caught, although the other
three corners read 0.19 to 0.24 UIpp. A lock lost below the row's amplitude
bounds the tolerance, so the bench now takes the probe's amplitude as the
tolerance in that case and says so.

10. Crossed corners
===================

10.1 Front end at slow_cold_high and pass_fast
----------------------------------------------

The front end's AC deck found no self-heated operating point at the crossed
corners slow_cold_high and pass_fast (make crossed), ending in ngspice's
transient operating point after gmin and source stepping. The deck now runs
with selft=0 and each HBT at its rise from an electrothermal fixed point
(bench/thermal.py), which needs no thermal node. The fixed point settles in
three steps at both corners, and the boost choice picks codes 3 and 6
(crossed run, schematic).

10.2 Transient operating point taken as DC
------------------------------------------

At slow_cold_high the self-heated front end, started from the fixed point,
converged through the transient operating point with the pad at 1.49 V
against 2.25 V from the termination, because the supply ramp ends before the
100 nF coupling capacitors charge. The thermal check now refuses a result
reached that way.

10.3 ctrl current at pass_fast
------------------------------

At pass_fast (vco bench, crossed) the current into ctrl when locked was
511 nA against the 0.36 uA of the loop budget, and the smallest band tuning
11.7 %. The current is vtoi's output leakage, which grows with ctrl, and the
old tuning locked near 1.7 V there. With the capped tuning current of 8.6 the
lock is at 1.18 V, the current 102 nA and the smallest tuning 13.4 %.

10.4 Count path at pass_fast
----------------------------

At pass_fast (deser bench, crossed) the count path failed with ck2g at 2.5
and 3.125 GHz and worked at 2 GHz. cml2cmos gave ck2g only 0 to 0.81 V with
25 % high time at 3.125 GHz, because its mirror node rose too slowly, and even
a full-swing ck2g died in the deserialiser's clock stages, where a fanout-of-3
inverter takes about 95 ps. The speed-up capacitors of cml2cmos are now 8 by
8 um, and the dividers take their own branch of light inverters from ck2g.
The count holds at 3.2 GHz at the four corners and the four crossed corners.

10.5 vco DC decks at slow_cold_high
-----------------------------------

With vtoi's larger mirrors the self-heated operating point of the vco bench's
locked-current deck failed at slow_cold_high (make crossed), and bias with
vtoi alone failed the same way, while the deck without self-heating
converged. Every DC deck of the vco bench now starts from the node voltages of
its own operating point without self-heating.

10.6 vtoi pair base-collector bias at pass_fast
-----------------------------------------------

At pass_fast the DC level check found vtoi's switching pairs at 0.372 V
forward VBC with a full static input, against 0.30 V. Both pairs then steer
two tails into one mirror input, and the hot slow pMOS diode sat at a VSG of
1.40 V with 0.2 V across the device under its cascode, so its drain fell to
0.97 V below a pair base of 1.34 V. Lowering the cascode gate (RPK of 32 and
38 um) brought the VBC to 0.259 and 0.211 V, but lowered the output
cascode's source, and with it the top of the ctrl range, by 65 and 140 mV,
and left slow_cold_high without an operating point. The level shift RH is
now 760 ohm (4 um by 11.5 um), which sets the pair bases 75 mV lower. The worst pair VBC is 0.268 V at
pass_fast and the worst sink VBC 0.247 V at slow_cold (dc level check,
schematic).

10.7 vtoi fixture without an operating point at slow_cold_high
--------------------------------------------------------------

At slow_cold_high every vtoi fixture state with pd_en high ended in a NaN in
ngspice's thermal limiter, while the same states converged with self-heating
off in the four switching pairs alone. A nodeset on the bias nets, gmin and
source stepping of 100 steps, rshunt, keep-alive sinks on the mirror inputs
and longer RPK did not help, and gmin of 1e-11 would have changed the check
of every cell. With the 760 ohm level shift all 64 states converge. A 700 ohm
shift converged only one of two probed states, so the operating point there
stays sensitive to small changes in vtoi.

11. Layout
==========

11.1 Unequal clock input wiring in the latch
--------------------------------------------

The first extraction of cml_latch (drc, lvs and pex of the leaf alone) gave
1.85 fF of wiring on ck_p against 1.24 fF on ck_n. The clock pair is stacked
on the centre line, and the base strip of the lower device sat 0.24 um above
the 2 um tail bus, which added 0.75 fF from ck_p to tail. The tail bus was cut
to 1.2 um, because each half carries the current of two tail units only, and
the clock pair was raised 0.7 um. The two inputs now extract within 0.05 fF.

11.2 Latch wires sized for the typical tail current
---------------------------------------------------

The first cml_latch layout sized its bus and emitter wires at 2 um for a 2 mA
tail. An operating point of the schematic in the dc level fixture gave
2.20 mA at typical and 2.44 mA at fast_cold, because the bias holds the swing
while rppd spreads. The track and hold buses and the emitter wires from the
upper pairs are now 2.5 um wide and the tail unit drains 0.66 um.

11.3 q_buf loads against the pair rings
---------------------------------------

The first DRC of q_buf found two pSD.b errors (0.30 um against 0.31 um),
where the pSD of each load rppd faced the pSD ring of the npn13G2 below it.
The row of loads had been placed from the drawn resistor body alone. The
loads were moved up by 0.1 um, which leaves 0.40 um.

11.4 delay_rep output buses
---------------------------

The first delay_rep layout joined the outputs on two Metal2 buses 2.5 um
wide across the upper quad, out_n below and out_p above. It passed DRC and
LVS, but extraction gave out_p 14.32 fF and out_n 13.83 fF, because the
upper bus faced the static_low line and the lower bus the emitters. Twisting
the buses at the centre line balanced the couplings but raised both nets to
about 16 fF with a 0.34 fF difference from the wide Metal1 crossing. Q2 and
Q4 have their bases on static_low and carry no DC current, so only the
paths from R1 to Q3 and from R2 to Q1 need the width. The loads now sit over
Q3 and Q1, and Q2 and Q4 reach them on 0.4 um tracks that cross once at the
centre line, which gives 4.48 fF on out_n and 4.32 fF on out_p.

11.5 Balancing the crossing of the delay_rep outputs
----------------------------------------------------

The remaining 0.15 fF on out_n came from its Metal1 under the crossing.
Running part of out_p's lower track on Metal1 made it 0.17 fF and unbalanced
the couplings to track and hold, and closing the track pitch from 1.0 to
0.7 um left 0.15 fF with more coupling between the outputs. Both were
undone. A 1.8 um Metal1 strip under out_p's upper track, away from the
crossing, brings out_p to 4.52 fF and out_n to 4.48 fF.

11.6 R4 against the upper row of delay_rep
------------------------------------------

The 42.4 um rppd R4 lies along the cell above the upper row. In the first
DRC its salicide block came within 0.2 um of the ring Activ (Sal.d) and
within 0.9 um of the TRANS layer (npnG2.d2) of every upper npn13G2. Moved up
by 0.2 um, its pSD and EXTBlock still lay within 0.31 um of the follower
rings' pSD (pSD.b, EXTB.c). R4 now starts 0.4 um higher than first drawn,
and every rule passes.

11.7 TopMetal1 of the 1.5 um MIM too narrow
-------------------------------------------

The kit's cmim PCell of 1.5 by 1.5 um failed TM1.a in the KLayout DRC of a
trial cell, because its TopMetal1 over the MIM is 1.26 um wide against
1.64 um. The sxor layout paints TopMetal1 1.64 um wide over each MIM and on to
the top plate's own Metal5 island. The first island left 0.38 um of
TopMetal1 around the TopVia1 (TV1.d, 0.42 um), so the TopMetal1 now reaches
0.52 um past the via.

11.8 Metal1 notch at an npn13G2 base strip
------------------------------------------

In the same trial cell a Metal1 extension that started 0.025 um past the end
of the base strip left a notch under M1.b. Every extension of an npn13G2 pin
strip now overlaps the strip.

11.9 Metal2 endcap at the collector vias
----------------------------------------

A sxor variant with 1.5 um rows of Via1 on the quad collectors failed M2.c1
eight times, because the end cuts sat 0.04 um from the Metal2 edge on a row
only 0.24 um high. The rows are 1.6 um long again, which leaves 0.09 um at
the ends.

11.10 Follower outputs coupled along their tracks
-------------------------------------------------

The first extracted sxor layout put the four follower outputs under the lower
pairs on Metal1 tracks 0.3 um apart. al_p carried 14.4 fF of wiring, 4.7 fF
of it to bl_p, against 3 fF estimated in the schematic. The tracks are now
0.6 um apart and the cores 1 um higher, which gives 9.9 to 11.0 fF on each
output and at most 2.3 fF between two of them (extracted layout, typical).

11.11 Unequal input loads on a_p and a_n
----------------------------------------

The second extracted layout carried 5.6 fF on a_p and 7.8 fF on a_n, because
a_n crossed the inner follower column and reached both outer quads. The p
follower now sits outside and the quads run QUA4, QUA3, QUA1, QUA2 from the
edge, so the input that crosses the column feeds the middle pair and each
follower output reaches the nearer lower pair of the other core. a_p and a_n
now carry 7.0 and 6.3 fF, and al_p and al_n 9.9 and 11.0 fF.

11.12 Output buses coupled at the collector vias
------------------------------------------------

In the second extracted layout y_p and y_n shared 2.6 fF, which counts twice
on a differential output. Moving the upper bus 1 um further up removed only
0.13 fF, because most of the coupling sat between the Via1 rows of one
output's collectors and the Metal1 bus of the other, 0.24 um apart. The lower
bus now starts 0.56 um above those rows, which leaves 2.0 fF.

11.13 A/B delay read through self-heating history
-------------------------------------------------

A first A/B delay transient of the sxor alone, at typical and driven through
126 ohm with 15 ps edges, toggled a and then b and read 0.1 ps between the A
and B delays even on the schematic. The first edges read 4.84 and 4.37 ps
whichever input came first, so the difference was the history of the earlier
edges, mostly the HBTs' self-heating (with it off, 0.02 ps remained).
Toggled each in its own transient from the operating point, A and B agree to
0.001 ps on both the schematic and the extracted layout, so an A/B delay run
must keep the two inputs' histories alike.

11.14 Via1 arrays of the pd_core supply bands
---------------------------------------------

The first DRC of the pd_core top level failed V1.c and V1.c1 about 1,430
times on the Via1 arrays that join the Metal1 and Metal2 of its supply bands.
Magic sets the cuts of a painted via area 5 nm inside its edge, and the band
metal ended with the via area. The metal of every band now reaches 0.1 um
past its via array.

11.15 Clock branches coupled to the bias lines
----------------------------------------------

The first extraction of pd_core gave 29.0 fF of wiring on ck_p and 25.1 fF on
ck_n. Of this, 6.6 fF ran from ck_p to a qbias bus 1.1 um above its branch
and 1.5 fF from ck_n to nbias 5.4 um below, because the extraction counts
sidewall coupling out to 8 um. nbias now runs 8.7 um under the lower branch,
and qbias reaches delay_rep and the q_buf dummies from the ends of the row,
which leaves 25.3 fF on ck_p and 24.5 fF on ck_n.

11.16 Q coupled to its own risers and to mid
--------------------------------------------

In the same extraction q_p and q_n shared 7.5 fF, against 4.1 fF between
half_p and half_n, and q_n carried 2.9 fF to mid_n. The two q risers to the
top edge ran 0.8 um apart for 45 um, and mid_n ran 0.3 um from q_n along the
latch row. The risers are now 6 um apart and the longer mid net runs under
the xslave inputs, which leaves 4.7 fF between q_p and q_n and 0.44 fF
from Q to mid.

11.17 Q balance reversed by the sxor input order
------------------------------------------------

With the merged sxor layout, whose p inputs sit outside, ddel_p and half_p
carried 34.6 fF and ddel_n and half_n 32.1 fF, while q_n carried 2.2 fF more
than q_p. The 56 um run from xslave to the input of xhalf lay on q_n. Every
instance of the latch row was mirrored, which moves that run to q_p, and
q_p runs on 4 um past its pad. Q with the outside q_buf input (0.81 fF) now
lies within 0.3 fF of half and ddel on either side.

11.18 Latch drawn after the other leaf scripts
----------------------------------------------

A units=2 latch drawn by the cml_latch proc after pd_core.tcl had sourced the
four leaf scripts measured 88.2 by 31.3 um, the size of sxor, and pd_core's
size check stopped the build of a patched copy (make build/layout/pd_core.gds).
The proc read the globals width, c and height and called both and mid, which
delay_rep.tcl, q_buf.tcl and sxor.tcl set again after cml_latch.tcl. The
latch's rows and helpers now live in the Tcl namespace cml_latch, and a
units=2 latch drawn after all four scripts is the same GDS as one drawn alone.

11.19 Offset row of the drawn core judged on its fixture
--------------------------------------------------------

In the clean-clone CI run of c00cfad the phase_offset row of the pd_core
configuration failed as met on the schematic, although DRC, LVS and both
planted faults passed. The configuration listed the core bench's other cells
(clk_buf, q_buf, bias, vtoi, loop_filter and the demux input) beside
pd_core, and a row of kind analog holds only when every cell of its bench is
drawn. The configuration now lists pd_core alone, and the core bench adds
the schematics of the fixture cells that the sign-off netlist lacks.

12. Leaf schematics
===================

12.1 Pad diodes left off the pad net
------------------------------------

The first wired drawing of rx_pad netlisted both ESD diodes of each side on
a net of their own (net1, net2) instead of pad_p and pad_n (make cells,
compared with the netlist of the drawing before). The pad wire crossed the
diode column, and xschem joins wires only where an end point lies on the
other wire. The column is now split at the pad wire, and the drawing
netlists exactly as before.
