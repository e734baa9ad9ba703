.. ---------------------------------------------------------------------------
.. core_ctrl_level.rst : core bench offset at the ends of the locked ctrl
.. ---------------------------------------------------------------------------

====================================
Core bench offset against ctrl level
====================================

1. Setting
==========

The core bench holds ctrl through 50 ohm from a fixed source and takes the
lock point where the mean current into ctrl is zero. vtoi's output
conductance makes that current depend on the ctrl voltage, so the lock phase
moves with the level at which ctrl is held. The bench holds 0.6 V unless
REMCDR_CORE_CTRL gives another level, and prints the level as ctrl_v.

The locked ctrl voltage depends on the band and the corner. The lowest and
highest were taken from the band tables of the vco bench at typical and
fast_cold (``signoff sim signoff/remcdr.toml vco --corner CORNER -j 1``). In
every band whose span within the reachable ctrl range holds 16.0 GHz, the
locked level is the ctrl at which its table crosses 16.0 GHz, found by linear
interpolation.

2. Locked ctrl range
====================

The table lists the bands that hold 16.0 GHz and their locked levels
(vco bench, schematic, 371 and 325 CPU s).

=========  ==============  ==========================================  ===========
Corner     Reachable (V)   Locked ctrl by band (V)                     Ends (V)
=========  ==============  ==========================================  ===========
typical    0.10 to 2.40    band 2 1.638, 3 1.183, 4 0.914, 5 0.778     0.778, 1.638
fast_cold  0.08 to 2.54    band 0 0.944, 1 0.819                       0.819, 0.944
=========  ==============  ==========================================  ===========

3. Offset at the ends
=====================

The core bench was run at each end with ``REMCDR_CORE_CTRL=LEVEL
REMCDR_CORE_WORKERS=1 signoff sim signoff/remcdr.toml core --corner CORNER
--samples 0 -j 1`` (schematic, cells of e112ea3). The 0.6 V rows are the
bench's own level, from the runs of the same cells in design failures,
section 4.8. The slope is that of the mean ctrl current between the two lock
runs.

=========  ========  =========  =========  ===========  ==========  ==========
Corner     ctrl (V)  Lock (ps)  Centre     Signed       Slope       ngspice
                                (ps)       offset (ps)  (uA/ps)     CPU (s)
=========  ========  =========  =========  ===========  ==========  ==========
typical    0.600     24.76      23.43      +1.32        0.608       209
typical    0.778     24.82      23.43      +1.39        0.609       202
typical    1.638     25.05      23.43      +1.62        0.613       251
fast_cold  0.600     25.59      24.89      +0.70        0.656       309
fast_cold  0.819     25.71      24.89      +0.82        0.659       330
fast_cold  0.944     25.77      24.89      +0.88        0.660       302
=========  ========  =========  =========  ===========  ==========  ==========

Between the two ends the offset moved by 0.23 ps at typical and by 0.06 ps at
fast_cold. The XOR outputs were the same at every level (prop - ref within
0.01 ps in each lock run), and only vtoi's current moved. It fell by about
0.2 uA per volt of ctrl at typical and 0.4 uA per volt at fast_cold, while the
detector slope changed by less than 1 %.

4. Outcome
==========

The offset moves by less than 0.5 ps across the locked range at both
corners, so the core bench keeps its fixed 0.6 V. That level lies below the
locked range at both corners, and the 0.6 V runs read 0.07 to 0.30 ps less
offset than the ends at typical and 0.12 to 0.18 ps less at fast_cold.
