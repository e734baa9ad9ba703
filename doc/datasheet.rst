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

2. Supplies and corners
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
