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
code. A limiting buffer drives the detector core, and a signal detector
(sig_det) on the CTLE output asserts sd once the data swing there exceeds its
threshold. Every CML stage swings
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
offset. vtoi turns the phase error into current on the loop filter (rsil of
1.75 kohm at typical in series with 30 pF of cap_cmim, and 0.1 pF of cap_cmim
from ctrl to vss).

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

The trace below shows one cold start of the logic on the model at slow_cold
on the long channel, with ctrl starting low (training run of the lane bench
in the clean-clone CI run of commit 5920725, ``doc/plots/plot_lock.py``).
The logic picks band 6 and boost code 4 and asserts locked 29.90 us after
reset, a lock time of 23.08 us once the 6.54 us of boost search are taken
out.

.. image:: img/training_lock.png
   :width: 90%

The locked loop is a second-order charge-pump loop with vtoi's detector gain,
the K_VCO of the band found and the loop filter, whose rsil spreads with the
corner. The blocks bench gives its figures at each corner, listed below. The
phase margin counts the filter's shunt, the load of vtoi and vco_core on
ctrl and vtoi's own lag, taken from an AC run of vtoi in lock. The
multiplier is the jitter amplification ``1/|1 - H|`` at 8 MHz, and the model's
own tracking at 0.5 UIpp must agree with it within 20 %. All figures come
from the model fitted to block runs with the extracted core (clean-clone
run of 5920725).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Filter R (kohm) and C (pF)
     - 1.75, 30.0
     - 2.53, 33.0
     - 1.72, 33.0
     - 1.30, 27.0
   * - K_VCO of the band found (GHz/V)
     - 2.63
     - 1.82
     - 4.01
     - 4.91
   * - Natural frequency (MHz)
     - 9.10
     - 7.02
     - 10.43
     - 12.97
   * - Damping
     - 1.51
     - 1.85
     - 1.86
     - 1.43
   * - Multiplier at 8 MHz
     - 3.42
     - 3.22
     - 4.87
     - 4.89
   * - Model tracking against the multiplier (%)
     - -1.3
     - -1.3
     - +3.5
     - +6.1
   * - Crossing (MHz) and vtoi's lag there (degrees)
     - 27.5, 10.6
     - 25.8, 11.8
     - 38.9, 15.3
     - 37.5, 13.2
   * - Phase margin, filter alone and whole loop (degrees)
     - 81.7, 68.8
     - 82.9, 67.8
     - 82.9, 64.4
     - 81.2, 65.8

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
Currents are at VCC unless marked, from ``make power`` (schematic, commit
103782d), which is described with the power table that follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Form
     - Current (mA)
   * - rx_pad, rx_term
     - kit ESD diodes and 152 fF of cap_cpara per side, 2 x 50 ohm rppd
     - 0.50 (VTT divider)
   * - ctle x2
     - npn pair, R0 of rppd 0.5 um long never bypassed, boost by three
       switched cap_cmim, stage 2 input at the data level
     - 5.89 for both
   * - lim_buf
     - two CML stages, 140 ohm loads
     - 3.94
   * - bias
     - delta-VBE plus VBE/R reference on rppd, replica of the latch stack
       and its load setting nbias, always on with VCC
     - 3.81
   * - sig_det
     - CML preamp and full-wave peak rectifier against a replica fed from
       an rppd string, npn comparator, CMOS mirror comparator, hysteresis
       by an nMOS across the string
     - 1.46, and 0.20 at VDD (sig_det bench)
   * - pd_core
     - flop, half latch, delay_rep, two sxor, dummies, drawn (section 6)
     - 43.05
   * - q_buf, clk_buf
     - single-level buffer, input pair and two follower pairs
     - 1.96, 8.84
   * - vtoi
     - level shift of four followers a side on rppd sinks, two switching
       pairs of four npn13G2 each, hv mirrors of 20 um by 1 um units with
       2.5 uA bleeds, pump of 10 uA, nMOS and pMOS hold switch to a 0.44 vcc
       rppd divider
     - 2.86
   * - vco_core
     - two-stage CML ring, eight cap_cmim bands, thick-oxide nMOS tuning
       under an HBT cascode
     - 7.21
   * - demux_1to8
     - 41 cml_latch and 3 cml_shift, tails and loads scaled by rank (4, 2
       and 1 units at 16, 8 and 4 to 2 GHz)
     - 34.93
   * - cml2cmos x9
     - npn followers and a CMOS differential stage
     - 13.43, and 4.42 at VDD
   * - deser_1to8
     - 72 TSPC flip-flops at 2 GHz, capture at 250 MHz, deser_inv clock trees
     - 6.73 at VDD

The supply current of every block is simulated at each corner by ``make
power``. One deck holds the lane's blocks as the lane netlist connects and
loads them, with vco_core driving clk_buf, and each cell draws from its own
VCC and VDD source. A CML stage draws its tail and follower currents whether
it switches or not, so its current at the operating point is its power.
Every npn13G2 is held at the temperature rise of the deck's electrothermal
fixed point. The tuning gate of vco_core is held at the band search's hold
level, with band 0 and boost code 4. The VDD current of the nine cml2cmos
and the current of deser_1to8 are averaged over two words (8 ns) of a
transient of the deser bench's deck, with PRBS7 at 2 Gb/s on every branch.
The power of each block at the four corners is listed below (schematic
netlists, commit 103782d). A run with the extracted pd_core gave the same
currents at typical, because the extraction adds capacitance only.

.. list-table::
   :header-rows: 1

   * - Power (mW)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - rx_pad, rx_term
     - 1.26
     - 1.04
     - 1.04
     - 1.54
   * - ctle x2
     - 14.72
     - 12.87
     - 12.48
     - 17.02
   * - lim_buf
     - 9.85
     - 8.62
     - 8.34
     - 11.38
   * - bias
     - 9.52
     - 8.57
     - 7.80
     - 11.07
   * - clk_buf
     - 22.09
     - 19.39
     - 18.72
     - 25.52
   * - pd_core
     - 107.63
     - 93.86
     - 89.99
     - 125.10
   * - q_buf
     - 4.90
     - 4.28
     - 4.15
     - 5.67
   * - vtoi
     - 7.14
     - 6.01
     - 5.65
     - 8.66
   * - demux_1to8
     - 87.31
     - 76.32
     - 72.57
     - 101.51
   * - cml2cmos x9
     - 38.89
     - 32.30
     - 30.73
     - 47.58
   * - vco_core
     - 18.03
     - 15.61
     - 15.07
     - 21.06
   * - deser_1to8
     - 8.07
     - 7.19
     - 7.12
     - 9.28
   * - Total
     - 329.41
     - 286.07
     - 273.68
     - 385.39
   * - Total (pJ/bit at 16 Gb/s)
     - 20.59
     - 17.88
     - 17.11
     - 24.09

At typical the blocks of the lane bench draw 303.3 mW (18.96 pJ/bit), 0.9 %
under the lane bench's own figure, which averages its supplies over 127
bits of transient with a bench clock into clk_buf. vco_core and deser_1to8
agree with their benches within 2.3 % at every corner. sig_det draws
1.46 mA at VCC and 0.20 mA at VDD at typical (sig_det bench), about 3.9 mW,
which the table leaves out.

sig_det sits on the CTLE output inside the front end and drives sd to the
logic. A preamp and a full-wave emitter-coupled peak rectifier are compared
with a replica preamp and rectifier whose input is a DC step taken from an
rppd string across VCC, so both held levels track alike and only the signal
against the reference moves the comparator. While sd is low an nMOS shorts
the foot of the string, which raises the reference from 19.5 to 23.5 mV at
the preamp input and gives the hysteresis. Each input loads the CTLE with
12.4 to 13.5 fF. The thresholds at the CTLE output are listed below
(sig_det bench, schematic, 16 Gb/s PRBS7 through 100 ohm a side, its
amplitude ramped up and down at 1 mVppd/ns, clean-clone CI run of
c19c383).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Assert (mVppd)
     - 58.8
     - 58.1
     - 58.7
     - 59.9
   * - Deassert (mVppd)
     - 43.0
     - 41.3
     - 41.0
     - 45.1
   * - Hysteresis (mVppd)
     - 15.8
     - 16.8
     - 17.7
     - 14.8
   * - Supply current, VCC and VDD (mA)
     - 1.46, 0.20
     - 1.32, 0.16
     - 1.27, 0.15
     - 1.64, 0.26

The deassert level must lie above the no-input noise at the CTLE output,
taken as 2 x (7 sigma + 0.3 mV x G_DC), with sigma the model's 0.5 mV rms of
input noise through both fitted CTLE stages at the worst of the eight
codes. The assert level must lie below the smallest peak-to-peak swing over
128-UI windows of the compared bits, on the transistors and on the model at
every code. The lane bench prints both margins and whether sd stays asserted
over the compared bits at every corner (section 9), and the model's sig_det
takes the thresholds measured at its corner.

The DC levels of every cell are checked at slow_cold and fast_cold, with en
high and low (``check/dc_levels.py``, part of ``make check``). Thin-oxide
pairs must stay within 1.2 V, and every npn13G2 within 0.3 V of forward
base-collector bias and 1.6 V collector-emitter, the kit's vce_max. The
check's corners do not combine 110 C with VCC at 2.625 V. At that combination
bias Q10 (VCC less qbias) runs above vce_max, which no row of the
specification limits. pd_core and vco_core are checked in fixtures that bias
and load them as in the lane. In the clean-clone CI run of commit a9b59d7 all
15 cells passed at both corners, with the largest collector-emitter voltage at
1.507 V (bias, Q10, fast_cold, en low) and the largest forward base-collector
bias at 0.283 V (lim_buf, fast_cold). sig_det, added later, passed the same
check with VCE at most 1.510 V and 0.263 V of forward base-collector bias, and
every CI run checks all cells.

6. Detector core layout
=======================

pd_core is drawn in Magic from Tcl scripts, one for each block
(``layout/cml_latch.tcl``, ``sxor.tcl``, ``delay_rep.tcl``, ``q_buf.tcl`` and
``pd_core.tcl``), on the kit's own devices: npn13G2, rppd, cap_cmim and
sg13_lv_nmos, each a static copy of the kit's PCell (``layout/devices.py``).
The Makefile builds the GDS into build/layout. The core measures
382.4 x 92.87 um (35513 um2). Two rows share one vertical axis of symmetry.
The upper row holds the four XORs (xddel_xor, xprop, xref, xhalf_xor). The
lower row holds, from the left, xddel_buf, xddel_latch, xdelay and xmaster,
and to the right of the axis their mirror images xslave, xhalf, xhalf_latch
and xhalf_buf. The signal paths of each leaf are drawn mirror-symmetric
about its own centre line, and in the sxor the A half is the mirror image of the B half, so xprop
and xref are placed in the same orientation and Q reaches the two inner
halves in mirror positions. ddel and half run on mirrored Metal3 tracks, and
Q carries a short stub past the half latch's input so that Q with the
outside q_buf input loads as ddel and half do. ck_p and ck_n rise as a pair
on the axis, with mirrored branches to every latch, and data reaches xmaster
and xdelay by branches of equal length.

.. image:: img/pd_core_layout.png
   :width: 100%

The layout is checked in its own configuration (``signoff/pd_core.toml``,
kind analog). In the clean-clone CI run of commit 5920725 the kit's KLayout
deck found no violation, Magic and netgen matched the layout to the schematic
(202 devices and 14 ports), and the extraction (capacitance only) gave 1380 fF of wiring.
The extracted loads of the nets that set the offset are listed below (sum
of the extracted capacitances of each net, leaf wiring included, from that
run).

.. list-table::
   :header-rows: 1

   * - Net
     - _p (fF)
     - _n (fF)
   * - q (Q, slave output)
     - 33.67
     - 31.16
   * - half (Qhalf)
     - 34.61
     - 31.99
   * - ddel (delayed data)
     - 34.74
     - 32.14
   * - ck
     - 25.32
     - 24.52
   * - data
     - 10.23
     - 10.39
   * - mid (master output)
     - 9.77
     - 9.83
   * - prop
     - 10.62
     - 10.55
   * - ref
     - 10.62
     - 10.55

The same run plants two slips in copies of the project. A Via3 of Q left
out of the layout (fault_layout) is caught by LVS, and the slave latch drawn
and netlisted at two units (fault_circuit_core) moves the static phase offset
to 9.9 to 11.9 ps, which the offset row catches at every corner.

Every lane and core run of the sign-off simulates this extracted netlist in
place of the schematic. The core bench also prints the delay from each
input of the two detector XORs to their outputs, in place, as the A and B
delays of the sxor on the extracted core (design review L15). Each output
edge is credited to the input that switched last, and the delays are
averaged over the lock runs. The A and B delays at each corner are listed
below (core bench of the remcdr configuration, extracted core, same run).

.. list-table::
   :header-rows: 1

   * - Delay (ps)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - prop, A (ddel)
     - 6.351
     - 8.516
     - 7.313
     - 4.813
   * - prop, B (Q)
     - 6.319
     - 8.415
     - 7.325
     - 4.815
   * - prop, A less B
     - 0.032
     - 0.101
     - -0.012
     - -0.002
   * - ref, A (Q)
     - 6.394
     - 8.464
     - 7.369
     - 4.884
   * - ref, B (half)
     - 6.341
     - 8.546
     - 7.375
     - 4.826
   * - ref, A less B
     - 0.053
     - -0.083
     - -0.006
     - 0.058

Against the schematic (core bench at typical, ``signoff sim`` of commit
318d660), the extracted wiring lengthens the flop's clock-to-Q from 16.0 to
19.5 ps and each XOR input's delay by about 1.1 ps (prop A 6.35 against
5.21 ps), while the static phase offset moves by less than 0.6 ps at every
corner (section 9 and the schematic figures of commit a9b59d7: 0.33, 1.28,
0.08 and -0.69 ps).

7. Logic implementation
=======================

remcdr_ctrl is taken from its SystemVerilog to a routed and filled block by
the stock OpenROAD flow on the ihp-sg13g2 platform (``flow/run.sh`` with the
design's own ``flow/config.mk`` and ``flow/remcdr_ctrl.sdc``). Synthesis maps
the logic against the slow library at 4 ns, and the flow repairs and times
the slow and fast library corners together. The constraints are listed
below.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - ref_clk, rx_clk, div_clk periods (ns)
     - 8, 4, 5, asynchronous to each other
   * - Derate, early and late
     - 0.95, 1.05
   * - Clock uncertainty, setup and hold (ns)
     - 0.10, 0.05
   * - rx_data input delay after rx_clk falls (ns)
     - 0.03412 min, 0.16421 max
   * - word, word_valid, word_clk output delay to rx_clk (ns)
     - 0 min, 1.0 max
   * - Register port and ref-domain outputs to ref_clk (ns)
     - 0.2 to 2.0 in, 0 to 2.0 out
   * - sd, rst_n
     - false paths into synchronisers

The rx_data delays are the earliest (fast_cold) and latest (slow_hot) change
of rx_data after rx_clk falls that the deser bench measured on the
schematic in the clean-clone CI run of commit 5920725. Every single-bit
crossing has a two-flop synchroniser, the div_clk count crosses in Gray
code, and the two 14-bit monitor results cross from rx to ref under a
request and answer toggle handshake, held still until the next request.
The flow bench reads its figures from the flow's own reports after routing.
The block holds 6076 standard cells (825 flip-flops) of 100,405 um2 on a
core of 228,614 um2 (44 % used) and a die of 265,900 um2, besides fillers
(``make flow`` on the RTL of commit 788f31a). The figures are listed
in section 9 with the run that made them. The routed block of that run is
shown below (routing layers only, ``make flow-png``).

.. image:: img/logic_layout.png
   :width: 60%

8. Loss and jitter budget
=========================

The budget is computed by ``budget/budget.py`` (numpy and scikit-rf) from
the channel models, with 200 fF of pad capacitance per side at each end, and
from the model that the blocks bench fits at a corner. It runs no simulator,
and ``.ci/run`` prints it at the four corners from the blocks runs of its own
sign-off (``make budget CORNER=...``). The insertion loss of the two channel
models is plotted below (``channel/plot_loss.py``, from the RLGC ladders).

.. image:: img/channel_loss.png
   :width: 70%

The loss budget at 8 GHz is listed below, with the CTLE at boost code 4
(model of the blocks bench at slow_hot, clean-clone CI run of commit
c19c383). The loss that remains at the CTLE output agrees with the front
end's AC run of the schematic within 0.2 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Loss at 8 GHz (dB)
     - Long channel
     - Short channel
   * - Channel alone, 100 ohm
     - 16.00
     - 5.01
   * - Pads at both ends
     - 0.66
     - 0.68
   * - Channel with pads, 8 GHz against 1 MHz
     - 16.40
     - 5.61
   * - CTLE boost, two fitted stages
     - 12.68
     - 12.68
   * - Remaining at the CTLE output
     - 3.73
     - -7.07
   * - Remaining, front-end AC run (schematic)
     - 3.90
     -  

The jitter budget assumes 0.3 ps rms of driver jitter, 0.4 ps rms from the
VCO and 0.5 mV rms of input noise, with the detector's offset at +5 and
-5 ps. The +5 ps offset is the worse at every corner. The bathtub is taken
at the CTLE output from the model's eye with these Gaussian terms, and the
tolerance is that of an untracked sampler at 1e-12 times the loop's
multiplier ``1/|1 - H|``. The figures below come from the model fitted in
the clean-clone CI run of commit c19c383.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Input noise through the CTLE (ps rms)
     - 0.097
     - 0.098
     - 0.098
     - 0.095
   * - Random jitter in all (ps rms)
     - 0.509
     - 0.509
     - 0.509
     - 0.509
   * - Bathtub opening at 1e-12 (UI)
     - 0.645
     - 0.602
     - 0.610
     - 0.668
   * - Multiplier at 8 MHz
     - 3.42
     - 3.22
     - 4.87
     - 4.89
   * - Estimated tolerance at 8 MHz, budget (UIpp)
     - 1.62
     - 1.38
     - 2.12
     - 2.45
   * - Estimated tolerance at 8 MHz, blocks bench (UIpp)
     - 1.43
     - 1.17
     - 1.81
     - 2.29

The budget reads 7 to 18 % above the blocks bench. The bench scales the
whole tracking error of a model run with the jitter amplitude, its random
part included, so its figure is the lower and the one held to the
specification. The script fails if the two differ by more than 25 %.

.. image:: img/bathtub.png
   :width: 48%

.. image:: img/jtol.png
   :width: 48%

9. Results
==========

The results at the four corners are listed below. Lane and core figures
come from the transistors with pd_core extracted from its layout and the
other blocks as schematics with estimated wire loads, vco and deser figures
from schematics, and blocks and logic figures from the model fitted to block
runs at the corner. The last column names the bench and its netlist. The
signed offsets are the lock less the centre of the flop's window, and the
row holds their size.

The figures come from one run of ``.ci/run`` in a clean clone of commit
c19c383 on 8 cores, which took 69 minutes and ended SIGNOFF PASS for both
the drawn core and the lane. Later commits change only the documents and
the rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
     - Bench, netlist
   * - PRBS7 bit errors, long channel
     - 0
     - 0
     - 0
     - 0
     - 0
     - lane, extracted core
   * - Bits compared after the lead-in
     - 152
     - 152
     - 152
     - 152
     - 127 min
     - lane, extracted core
   * - CTLE eye height (mVppd)
     - 130
     - 121
     - 134
     - 130
     - 60 min (slow), 90 stretch (typical)
     - lane, extracted core
   * - CTLE eye width (UI)
     - 0.84
     - 0.78
     - 0.78
     - 0.84
     - 0.45 min (slow)
     - lane, extracted core
   * - Model against transistors, eye height and width (%)
     - 3.6, 0.0
     - 3.0, 4.0
     - 4.5, 4.0
     - 5.3, 1.9
     - 20 max
     - lane, extracted core
   * - Band and boost code from the logic on the model
     - 3, 4
     - 7, 4
     - 6, 4
     - 0, 4
     -  
     - lane, extracted core
   * - Lane energy (pJ/bit)
     - 19.36
     - 16.78
     - 16.09
     - 22.68
     - 50 max (typical, summed)
     - lane, extracted core
   * - Transistor lane and whole bench CPU (s)
     - 451, 1479
     - 414, 1879
     - 496, 1672
     - 577, 1837
     - 540, 1080
     - lane, extracted core
   * - Static phase offset, lock less window centre (ps)
     - 0.09
     - 1.36
     - -0.05
     - -1.22
     - 5
     - core, extracted core
   * - The same, 5 mismatch samples (ps)
     - 2.17, -3.21, -2.12, -0.59, 0.04
     - 2.39, -3.82, -0.28, 1.84, 0.79
     -  
     - 1.67, -3.42, -3.27, -1.74, -0.99
     - 5
     - core, extracted core
   * - XOR A less B delay, prop and ref (ps)
     - 0.032, 0.053
     - 0.101, -0.083
     - -0.012, -0.006
     - -0.002, 0.058
     -  
     - core, extracted core
   * - pd_core DRC errors, LVS, area (um2)
     - 0, match, 35513
     -  
     -  
     -  
     - 0, match
     - pd_core configuration
   * - VCO band margin (%)
     - 5.99
     - 4.31
     - 8.16
     - 8.23
     - 3 min
     - vco, schematic
   * - VCO energy (pJ/bit)
     - 1.134
     - 0.996
     - 0.951
     - 1.287
     -  
     - vco, schematic
   * - Smallest band overlap, top band top (GHz)
     - 1.116, 20.7
     - 1.100, 16.7
     - 1.117, 18.2
     - 1.134, 25.3
     - 1.07 (plan)
     - vco, schematic
   * - ctrl current, pd_en low and locked (nA)
     - 0.001, 58
     - 0.044, 46
     - 0.001, 33
     - 0.001, 51
     - 50, 360 (plan)
     - vco, schematic
   * - Deserialiser errors, bits
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0, 128 min
     - deser, schematic
   * - Deserialiser energy (pJ/bit)
     - 0.505
     - 0.451
     - 0.449
     - 0.581
     -  
     - deser, schematic
   * - rx_data change after rx_clk falls (ps)
     - 50 to 117
     - 73 to 164
     - 69 to 159
     - 34 to 84
     -  
     - deser, schematic
   * - Lock time, long and short channel (us)
     - 18.7, 18.7
     - 20.8, 20.8
     - 24.0, 24.0
     - 21.2, 21.2
     - 40 max
     - blocks, model
   * - Jitter tolerance at 8 MHz (UIpp)
     - 1.43
     - 1.17
     - 1.81
     - 2.29
     - 0.5 min
     - blocks, model
   * - Model K_PD against the core sweep (%)
     - 3.6
     - 0.0
     - 3.2
     - 9.2
     - 20
     - blocks, model
   * - Core, vco, deser and blocks bench CPU (s)
     - 269, 268, 154, 943
     - 434, 381, 181, 1554
     - 315, 355, 148, 1147
     - 337, 323, 184, 1128
     - 240, 360, 240, 720
     - all
   * - Logic bench failures, cases, unknown outputs
     - 0, 12, 0
     -  
     -  
     -  
     - 0, 6 min, 0
     - logic, RTL and model
   * - sig_det assert and deassert (mVppd)
     - 58.8, 43.0
     - 58.1, 41.3
     - 58.7, 41.0
     - 59.9, 45.1
     -  
     - sig_det, schematic
   * - sig_det noise and swing margins (mVppd), sd held
     - 22.2, 80.1, 1
     - 26.1, 72.0, 1
     - 23.2, 79.2, 1
     - 17.9, 86.4, 1
     - 0 min, 0 min, 1
     - lane, extracted core
   * - Logic flow: clock period (ns), derate (%), corners timed
     - 4, 5, 2
     -  
     -  
     -  
     - 4 max, 5 min, 2 min
     - flow, routed logic
   * - Logic flow: setup and hold slack (ns), route violations
     - 0.139, 0.051, 0
     -  
     -  
     -  
     - 0 min, 0 min, 0 max
     - flow, routed logic

The energy summed over the lane, vco and deser benches at typical is
21.0 pJ/bit. The jitter tolerance assumes 0.3 ps rms of driver jitter,
0.4 ps rms from the VCO and 0.5 mV rms of input noise, with the detector's
offset at +5 and -5 ps, and is an estimate from the model. Each lane run
compares 152 bits and proves no lower error rate. The model part of the
blocks bench, four lock runs of 40 us and the jitter runs, took 152 to 170 CPU
seconds in Verilator at each corner in the run of c19c383.

The channel loss at 8 GHz is 15.999 dB (long) and 5.013 dB (short), from
ngspice AC runs of ``build/channel`` (``tests/test_channel.py``). The
divider starts from a clock ramped up from zero at slow_cold and fast_cold
with the cells of a9b59d7 (``make divider-start``, run outside CI). CTLE
stage 1 compresses by 1 dB at 0.607 V differential or more at every code at
slow_cold and fast_cold (``check/ctle_compression.py``, same run).

10. Crossed corners
===================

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
remains at these four corners. Bias Q10 still exceeds vce_max at 110 C with
VCC at 2.625 V (section 5). The band units of vco_core were enlarged so that
band 0 starts at 15.31 GHz at fast_hot_low, and vtoi's level shift was
lengthened so that its pairs see at most 0.268 V forward at pass_fast (design
failures, sections 8.10, 10.6 and 10.7). The DC level check was run again at
the four crossed corners on the cells of a9b59d7, with the collector-emitter
limit, and every cell passed, with VCE at most 1.517 V (bias, Q10) and forward
base-collector bias at most 0.292 V (``check/dc_levels.py`` with ``--corner``,
schematic).

11. Limits of this release
==========================

The lane and core decks run npn13G2 with selft=0, and each transistor carries
the temperature rise of its own instance at the electrothermal fixed point of
a block deck at the corner (rise = rth x P with the kit's rth), because large
self-heated decks find no operating point at several corners. The front end
takes its rises from the front-end deck, the detector core, q_buf, vtoi,
clk_buf and the bias from the core bench's deck, and the demux and
converters from a backend deck whose ckd comes from clk_buf, as in the lane.
The fixed point agrees with self-heated runs within 0.55 % where those
converge. The front-end AC runs that pick and fit the boost codes therefore carry no
electrothermal feedback below about 30 MHz, which lowers the self-heated gain
at 1 MHz by 0.4 to 0.5 dB.

In the clean-clone runs of 5f0de4f and ca5946a the blocks bench took 845 and
773 CPU s at slow_hot against its 12 minutes, and the nominal core run 266 and
232 s there against its 4 minutes, while the lane, vco and deser benches met
their budgets at every corner and CI took 37 and 34 minutes. The run of
c19c383, on the same circuits and benches, counted 37 to 58 % more at every
bench and corner, missed the lane, core and blocks budgets at every corner and
took 69 minutes, so the counts move with the machine. Each bench counts the
runs that it shares with the other benches of its corner, although a sign-off
run makes each shared run once (doc/records/cpu_budgets.rst). The band tables
of the vco bench are taken with vtoi driving ctrl and loop_filter left off,
because vtoi would need about 6 us to slew 30 pF across the range. pd_core is
the only drawn analog block, and its extraction holds capacitance only, with
no wire resistance. The logic's layout comes from the stock flow and is judged
by the flow's own reports, not by a sign-off of its own. The lock
qualification counts transitions, the frequency count and sd, not PRBS errors,
so a scrambled word still locks, and the boost search then reports that no
code was error free (STATUS bit 10). Each lane run compares 152 bits and
proves no error rate, and every rate given here is an estimate from the model
with the noise and jitter it assumes. Every open item stands in
``signoff/pending``.
