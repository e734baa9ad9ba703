.. ---------------------------------------------------------------------------
.. datasheet.rst : remcdr receiver lane datasheet
.. ---------------------------------------------------------------------------

==================
remcdr datasheet
==================

1. Design
=========

remcdr receives one 16 Gb/s NRZ lane on IHP SG13G2 and delivers it as
64-bit words at 250 MHz. The fast path runs in npn13G2 current-mode logic on
VCC = 2.5 V, and the deserialiser and logic run on sg13_lv CMOS at
VDD = 1.2 V. The input is terminated by rppd resistors to VTT = VCC - 0.35 V
and equalised by two emitter-degenerated CTLE stages that share one 3-bit boost
code. A limiting buffer drives the detector core. Every CML stage swings
about 0.28 V per side, because the bias sets its tail current from a replica
of the latch stack and its rppd load, so the swing follows neither the
resistor spread nor temperature.

The detector core retimes the data in a full-rate master-slave flop on a
16 GHz clock. A half-period latch and a replica of the flop's clock-to-Q feed
two symmetrical Gilbert-cell XORs (Section 2 of "Exclusive OR/NOR IC for
40-Gbit/s Clock Recovery Circuit"), whose averaged difference is the linear
Hogge phase error. Each XOR holds two Gilbert cells with the roles of its
inputs swapped, so both inputs see the same load, and its lower-level inputs
pass through emitter followers with capacitive peaking. The slave output, the
half-period latch and the replica drive identical loads, with dummies where
needed, because an unmatched load on Q counts twice in the static phase
offset. vtoi turns the phase error into current on the loop filter (rsil
3.3 kohm in series with 20 pF of cap_cmim).

q_buf feeds a CML 1:8 demultiplexer (a 1:2 tree of three ranks on a /2 chain
of 8, 4 and 2 GHz). Output qj carries bit 8k+j, with q0 the oldest, and all
eight outputs change on one 2 GHz edge. Nine CML-to-CMOS converters feed the
TSPC deserialiser, which forms rx_data[8k+j] (branch j, slot k, oldest bit
first), launched on the falling edge of rx_clk, and the count clock div_clk at
VCO/128.

The clock comes from vco_core, a two-stage feed-forward CML ring after
Section II of "A Fully Integrated 40-Gbit/s Clock and Data Recovery Circuit
Using InP/InGaAs HBTs". Each stage holds an input pair and a cross-coupled
pair on 72 ohm rppd loads. The cross-coupled pair sits on the full load, a
feed-forward ratio (FFR) of 100 %. A first ring with the pair on a tap at half
the load (FFR 50 %) did not oscillate at typical, because the pair then gave
each stage too little regeneration for its 90 degrees of phase in a two-stage
ring. Eight bands of binary-weighted cap_cmim set the
coarse frequency, and a degenerated thick-oxide nMOS in the input pairs' tail,
gated by ctrl and capped by an HBT cascode, tunes it, so ctrl draws no DC
current and the tuning current tracks the tails. vtoi closes the loop with a
pump for acquisition, and with acq_up and acq_dn both high it ties ctrl to an
rppd divider at 0.44 VCC, the middle of every band's tuning.

The control logic remcdr_ctrl counts div_clk against the 125 MHz reference,
searches the band with ctrl held at mid-range, trims ctrl with the pump,
enables the detector once sd is asserted, picks the boost code from a PRBS7
checker on rx_data, and then qualifies lock. A real-number SystemVerilog model
of the lane (``model/``), fitted from block runs at each corner, closes the
logic's loops in the logic and blocks benches.

2. Ports and registers
======================

The control logic remcdr_ctrl has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Clock
     - Use
   * - ref_clk, rst_n
     - 1
     - ref
     - 125 MHz reference, asynchronous reset
   * - div_clk
     - 1
     - div
     - VCO/128 for the frequency count
   * - rx_clk, rx_data
     - 1, 64
     - rx
     - deserialiser word clock (VCO/64) and word
   * - band, boost
     - 3, 3
     - ref
     - VCO band and CTLE boost codes
   * - pd_en, acq_up, acq_dn
     - 1 each
     - ref
     - detector enable and acquisition pump
   * - word, word_clk, word_valid
     - 128, 1, 1
     - word
     - output word at rx_clk/2
   * - sd
     - 1
     - async
     - signal detect, synchronised inside
   * - locked, lol, fail
     - 1, 1, 1
     - ref
     - status
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - 4, 16, 1, 16
     - ref
     - register port

The registers are listed below. Writes are accepted from the third ref_clk cycle after rst_n rises.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
     - Reset
   * - 0x0
     - CONTROL
     - rw
     - [0] hold in START_BAND, [1] boost_fixed, [2] restart (self-clearing)
     - 0
   * - 0x1
     - STATUS
     - ro
     - [0] locked, [1] lol, [2] fail, [3] sd, [7:4] state, [9:8] fail cause (1 trim, 2 lock), [10] no error-free code
     - -
   * - 0x2
     - START_BAND
     - rw
     - [2:0] band while held or starting
     - 4
   * - 0x3
     - BAND
     - ro
     - [2:0] band in use
     - -
   * - 0x4
     - FIXED_BOOST
     - rw
     - [2:0] code with boost_fixed, or when no code is error-free
     - 4
   * - 0x5
     - BOOST
     - ro
     - [2:0] code in use, [15:8] error-free map of the last search
     - -
   * - 0x6
     - COUNT
     - ro
     - [11:0] last div_clk count
     - -
   * - 0x7
     - ERRORS
     - ro
     - [13:0] PRBS7 mismatches in the last 128-word window
     - -
   * - 0x8
     - TRANSITIONS
     - ro
     - [13:0] transitions in the last 128-word window
     - -
   * - 0x9
     - TRANS_MIN
     - rw
     - [5:0] transitions per word needed for lock
     - 28
   * - 0xA
     - TRIM_TIMEOUT
     - rw
     - ref_clk cycles allowed for the trim
     - 2500
   * - 0xB
     - LOCK_TIMEOUT
     - rw
     - ref_clk cycles from the band search to locked
     - 8000
   * - 0xC
     - TRIM_GAIN
     - rw
     - [7:0] pump cycles per 1/512 of error, in eighths
     - 32
   * - 0xD
     - LOCK_TIME
     - ro
     - ref_clk cycles from the band search to locked, boost search excluded
     - -
   * - 0xE
     - LOL_COUNT
     - ro
     - losses of lock since reset
     - -
   * - 0xF
     - reserved
     - ro
     - reads 0
     - -

3. Training
===========

The training sequence runs on ref_clk after reset. ctrl is held at mid-range
for 128 cycles, and the band is found by a binary search with 128-cycle count
windows, taking the band whose count lies nearest 16 GHz. The pump then trims
ctrl with windows of 64 to 512 cycles until the count is within 1 in 512, or
fail is asserted at TRIM_TIMEOUT (20 us). Once sd is asserted the detector is
enabled (pd_en), and after pull-in the boost search scores each code by its
PRBS7 errors over a fixed window and takes the middle of the run of error-free
codes, rounded toward more boost. locked is asserted after two 256-cycle
windows in which the count holds, sd is asserted and rx_data carries at least
TRANS_MIN transitions a word. fail is asserted if locked is not reached within
LOCK_TIMEOUT (64 us). Loss of lock on the count, on sd or on missing
transitions asserts lol and restarts the band search.

4. Supplies and corners
=======================

The lane is judged at four corners, listed below. Each supply is held within
5 % over -20 to 110 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Res, cap, HBT
     - VDD (V)
     - VCC (V)
     - Temperature (C)
   * - typical
     - tt
     - typ
     - 1.20
     - 2.500
     - 25
   * - slow_hot
     - ss
     - wcs
     - 1.14
     - 2.375
     - 110
   * - slow_cold
     - ss
     - wcs
     - 1.14
     - 2.375
     - -20
   * - fast_cold
     - ff
     - bcs
     - 1.26
     - 2.625
     - -20

5. Blocks
=========

The blocks and their supply currents at the typical corner are listed below.
The currents come from the block runs of each cell (schematic, typical).

.. list-table::
   :header-rows: 1

   * - Block
     - Form
     - Current (mA)
   * - rx_pad, rx_term
     - kit ESD diodes and 152 fF of cap_cpara per side, 2 x 50 ohm rppd
     - 0.5 (VTT divider)
   * - ctle x2
     - npn pair, R0 of rppd 0.5 um long never bypassed, boost by three
       switched cap_cmim, stage 2 input at the data level
     - 3.0 each
   * - lim_buf
     - two CML stages, 140 ohm loads
     - 4.0
   * - bias
     - delta-VBE plus VBE/R reference on rppd, replica of the latch stack
       and its load setting nbias, always on with VCC
     - 3.7
   * - pd_core
     - flop, half latch, delay_rep, two sxor, dummies
     - 46.1
   * - q_buf, clk_buf
     - single-level buffer, input pair and two follower pairs
     - 2.0, 8.8
   * - vtoi
     - level shift of four followers and sinks a side, two switching npn
       pairs, hv mirrors of 20 um by 1 um units, pump of 10 uA, nMOS and pMOS
       hold switch to a 0.44 vcc rppd divider
     - 2.8
   * - vco_core
     - two-stage CML ring, eight cap_cmim bands, thick-oxide nMOS tuning
       under an HBT cascode
     - 7.2 (vco bench, typical)
   * - demux_1to8
     - 41 cml_latch and 3 cml_shift, tails and loads scaled by rank (4, 2
       and 1 units at 16, 8 and 4 to 2 GHz)
     - 36 (DC run, typical)
   * - cml2cmos x9
     - npn followers and a CMOS differential stage
     - see section 4
   * - deser_1to8
     - 72 TSPC flip-flops at 2 GHz, capture at 250 MHz, deser_inv clock trees
     - 6.7 at VDD (deser bench, typical, 0.51 pJ/bit)

6. Results
==========

The results at the four corners are listed below. Every block is a schematic
with estimated wire loads, so no figure comes from an extracted layout. Lane,
core, vco and deser figures come from the transistors, and blocks and logic
figures from the model fitted to block runs at the corner. All come from one
run of ``.ci/run`` in a clean clone of commit 33275a6, whose verdict was
SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
     - Bench
   * - PRBS7 bit errors, long channel
     - 0
     - 0
     - 0
     - 0
     - 0
     - lane
   * - Bits compared after the lead-in
     - 152
     - 152
     - 152
     - 152
     - 127 min
     - lane
   * - CTLE eye height (mVppd)
     - 131
     - 123
     - 136
     - 130
     - 60 min (slow), 90 stretch (typical)
     - lane
   * - CTLE eye width (UI)
     - 0.84
     - 0.80
     - 0.78
     - 0.84
     - 0.45 min (slow)
     - lane
   * - Model against transistors, eye height and width (%)
     - 3.8, 0.0
     - 2.8, 2.0
     - 4.5, 4.0
     - 5.4, 1.9
     - 20 max
     - lane
   * - Band and boost code from the logic on the model
     - 3, 4
     - 7, 4
     - 6, 4
     - 0, 4
     -  
     - lane
   * - Lane energy (pJ/bit)
     - 19.42
     - 16.84
     - 16.15
     - 22.74
     - 50 max (typical, summed)
     - lane
   * - Transistor lane and whole bench CPU (s)
     - 508, 1479
     - 334, 1368
     - 417, 1444
     - 437, 1507
     - 540, 1080
     - lane
   * - Static phase offset (ps)
     - 0.87
     - 3.29
     - 0.92
     - 0.45
     - 5
     - core
   * - Static phase offset, 5 mismatch samples (ps)
     - 1.19, 1.12, 2.22, 0.07, 4.41
     -  
     -  
     -  
     - 5
     - core
   * - VCO band margin (%)
     - 5.96
     - 4.29
     - 8.12
     - 8.23
     - 3 min
     - vco
   * - VCO energy (pJ/bit)
     - 1.133
     - 0.996
     - 0.952
     - 1.287
     -  
     - vco
   * - Smallest band overlap, top band top (GHz)
     - 1.115, 20.7
     - 1.100, 16.7
     - 1.116, 18.2
     - 1.133, 25.3
     - 1.07 (plan)
     - vco
   * - ctrl current, pd_en low and locked (nA)
     - 0.001, 78
     - 0.043, 61
     - 0.000, 37
     - 0.001, 70
     - 50, 360 (plan)
     - vco
   * - Deserialiser errors, bits
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0, 128 min
     - deser
   * - Deserialiser energy (pJ/bit)
     - 0.505
     - 0.451
     - 0.449
     - 0.581
     -  
     - deser
   * - rx_data change after rx_clk falls (ps)
     - 50 to 117
     - 73 to 164
     - 69 to 159
     - 34 to 84
     -  
     - deser
   * - Lock time, long and short channel (us)
     - 24.6, 24.6
     - 25.5, 25.5
     - 24.6, 24.6
     - 28.1, 28.1
     - 40 max
     - blocks
   * - Jitter tolerance at 8 MHz (UIpp)
     - 3.25
     - 2.66
     - 3.62
     - 4.75
     - 0.5 min
     - blocks
   * - Model K_PD against the core sweep (%)
     - 2.2
     - 0.0
     - 0.8
     - 0.7
     - 20 (plan)
     - blocks
   * - Core, vco, deser and blocks bench CPU (s)
     - 261, 390, 218, 763
     - 296, 385, 184, 849
     - 306, 347, 189, 812
     - 314, 277, 259, 804
     - 240, 360, 240, 720
     - all
   * - Logic bench failures, cases, unknown outputs
     - 0, 10, 0
     -  
     -  
     -  
     - 0, 6 min, 0
     - logic

The energy summed over the lane, vco and deser benches at typical is
21.1 pJ/bit. The jitter tolerance assumes 0.3 ps rms of driver jitter,
0.4 ps rms from the VCO and 0.5 mV rms of input noise, with the detector's
offset at +5 and -5 ps, and is an estimate from the model. Each lane run
compares 152 bits and proves no lower error rate. The model part of the
blocks bench, four lock runs of 40 us and the jitter runs, took 109 to 126 CPU
seconds in Verilator at each corner in the same run.

The channel loss at 8 GHz is 15.999 dB (long) and 5.013 dB (short), from
ngspice AC runs of ``build/channel`` (``tests/test_channel.py``). The
divider starts from a clock ramped up from zero at slow_cold and fast_cold
with the cells of this release (``make divider-start``, run outside CI). CTLE
stage 1 compresses by 1 dB at 0.607 V differential or more at every code at
slow_cold and fast_cold (``check/ctle_compression.py``, same run).

7. Crossed corners
==================

Each block's shortest bench was run once outside CI at four crossings of the
supply, temperature and process ranges (``make crossed`` and the vco and
deser benches with headers for these corners). The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Res, cap
     - HBT
     - VDD (V)
     - VCC (V)
     - Temperature (C)
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - 1.26
     - 2.625
     - -20
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.14
     - 2.375
     - 110
   * - pass_fast
     - ss
     - bcs
     - wcs
     - 1.14
     - 2.375
     - 110
   * - pass_slow
     - ff
     - wcs
     - bcs
     - 1.26
     - 2.625
     - -20

The figures at the crossed corners are listed below (``make crossed``,
schematic). The offset rows ran on commit 9ff7302, the DC level rows on its
vtoi, and the vco rows on the cells of commit e5c04a0, which differ from it
only in vtoi's level shift. The deser and front-end rows ran on the cells of commit 7c418c3,
with the vco bench rerun at slow_cold_high on commit 7b71071 after its DC
decks were given a start.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - pass_fast
     - pass_slow
     - Limit
   * - Static phase offset (ps)
     - 0.96
     - 1.79
     - 3.55
     - 0.01
     - 5
   * - VCO band margin (%)
     - 8.10
     - 4.30
     - 6.30
     - 9.46
     - 3
   * - Smallest band overlap
     - 1.117
     - 1.110
     - 1.097
     - 1.129
     - 1.07 (plan)
   * - Top band top (GHz)
     - 18.2
     - 23.4
     - 19.5
     - 21.2
     -  
   * - ctrl current when locked (nA)
     - 48
     - 38
     - 55
     - 76
     - 360 (plan)
   * - Deserialiser errors, bits
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0
   * - Count path at 3.2 GHz
     - counts
     - counts
     - counts
     - counts
     -  
   * - Front-end boost code (flattest response)
     - 3
     - 5
     - 6
     - 3
     -  
   * - DC level check
     - pass
     - pass
     - pass
     - pass
     - 0.30 V VBC

Every block runs at every crossed corner, and the CML swing stays at 0.27 to
0.29 V per side, with base-collector voltages of 0.27 to 0.29 V. No miss
remains. The band units of vco_core were enlarged so that band 0 starts at
15.31 GHz at fast_hot_low, and vtoi's level shift was lengthened so that its
pairs see at most 0.268 V forward at pass_fast (design failures, sections
8.10, 10.6 and 10.7).

8. Limits of this release
=========================

The lane and core decks run npn13G2 with selft=0, and each transistor carries
the temperature rise of the same device at the electrothermal fixed point of
its block at the corner (rise = rth x P with the kit's rth), because large
self-heated decks find no operating point at several corners. The fixed point
agrees with self-heated runs within 0.55 % where those converge. The
front-end AC runs that pick and fit the boost codes therefore carry no
electrothermal feedback below about 30 MHz, which lowers the self-heated gain
at 1 MHz by 0.4 to 0.5 dB.

With its own model fit the lane bench took 1368 to 1507 CPU s a corner,
above its budget of 18 minutes, and the core, vco and blocks benches took up
to 314, 390 and 849 CPU s against 4, 6 and 12 minutes (clean-clone run of
33275a6). The counts move by 20 to 30 % between runs of the same code on the
CI machine (doc/records/cpu_budgets.rst). The band tables of the vco bench are
taken with vtoi driving ctrl and loop_filter left off, because vtoi would
need about 4 us to slew 20 pF across the range. The signal detector, the
layout of pd_core, the logic's flow and the budget script are not built.
Every open item stands in ``signoff/pending``.
