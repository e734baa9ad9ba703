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
code. A limiting buffer drives the detector core.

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
pair on 72 ohm rppd loads. Eight bands of binary-weighted cap_cmim set the
coarse frequency, and a degenerated thick-oxide nMOS in the input pairs' tail,
gated by ctrl, tunes it, so ctrl draws no DC current. vtoi closes the loop
with a pump for acquisition, and with acq_up and acq_dn both high it ties ctrl
to a mid-range rppd divider.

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

3. Blocks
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
     - npn pair, R0 20 ohm never bypassed, boost by three switched cap_cmim
     - 3.0 each
   * - lim_buf
     - two CML stages, 150 ohm loads
     - 4.0
   * - bias
     - delta-VBE plus VBE/R reference on rppd, always on with VCC
     - 1.8
   * - pd_core
     - flop, half latch, delay_rep, two sxor, dummies
     - 46.1
   * - q_buf, clk_buf
     - single-level buffer, input pair and two follower pairs
     - 2.0, 8.8
   * - vtoi
     - two switching npn pairs, hv mirrors, pump of 10 uA
     - 2.6
   * - demux_1to8
     - 41 cml_latch and 3 cml_shift
     - about 100
   * - cml2cmos x9
     - npn followers and a CMOS differential stage
     - see section 4
   * - deser_1to8
     - 72 TSPC flip-flops at 2 GHz, capture at 250 MHz
     - on its own supply

4. Results
==========

The results below come from the runs named beside each figure. Every block
is a schematic with estimated wire loads, so no figure comes from an extracted
layout yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Channel loss at 8 GHz, long and short
     - 15.999 dB, 5.013 dB
     - ngspice AC run of ``build/channel``, ``tests/test_channel.py``
   * - PRBS7 bit errors, long channel, typical and slow_hot
     - 0 of 152 bits, 0 of 152 bits
     - lane bench, clean-clone CI run of this release (schematic)
   * - CTLE eye height, typical and slow_hot
     - 463 mVppd, 477 mVppd
     - lane bench, same run
   * - CTLE eye width, typical and slow_hot
     - 0.84 UI, 0.84 UI
     - lane bench, same run
   * - Lane energy, typical (lane supplies only)
     - 28.9 pJ/bit
     - lane bench, same run
   * - Average prop - ref in the lane, typical
     - 0.39 ps
     - lane bench, same run
   * - Static phase offset, typical
     - 0.59 ps
     - core bench, typical (schematic)
   * - Static phase offset, slow_hot, slow_cold, fast_cold
     - 0.77, 1.37, 0.81 ps
     - core bench at each corner (schematic)
   * - Static phase offset, five mismatch samples at typical
     - 0.09 to 0.42 ps
     - core bench with the kit's mismatch models (schematic)

The slow_cold and fast_cold lanes stopped at the bench's former 40-minute
time-out in that run and gave no value.

5. Limits of this release
=========================

The lane deck runs npn13G2 without self-heating (selft=0), because ngspice
finds no operating point for the whole lane with the VBIC thermal node of
every transistor. The block benches keep self-heating. At 2 mA an npn13G2
Nx=1 warms by about 17 K, so the lane's transistors are that much cooler than
in silicon.

The VCO, the model, the logic, the layout of pd_core and the faults are not
built. Every row that they carry stands in ``signoff/pending``.
