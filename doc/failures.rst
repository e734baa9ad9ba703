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
