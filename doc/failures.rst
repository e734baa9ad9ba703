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
