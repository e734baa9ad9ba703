.. ---------------------------------------------------------------------------
.. loop_filter.rst : loop filter centred on the rsil spread
.. ---------------------------------------------------------------------------

===============================
Loop filter on the rsil spread
===============================

1. Design
=========

loop_filter is an rsil resistor in series with a bank of cap_cmim units, with
a small cap_cmim shunt from ctrl to vss. rsil's sheet resistance runs from
6.02 to 7.98 ohm per square and its temperature coefficient is 3100 ppm/K,
so R spreads by 1.95 between fast_cold and slow_hot. K_PD K_VCO moves the
other way, because K_VCO is 4.7 GHz/V in band 0 at fast_cold and 1.85 GHz/V
in band 7 at slow_hot, so the crossing frequency moves less than R.

The phase margin is set mostly outside the filter. vtoi's mirrors delay its
output current by about 1 ns, which costs 10 to 13 degrees at a 28 to 41 MHz
crossing, and vtoi and vco_core add 0.13 to 0.14 pF to ctrl beside the
filter's own shunt. R was therefore lowered to keep the crossing near
30 MHz, and C raised to hold the damping near 1.5 at fast_cold, where
K_PD K_VCO is highest and R lowest. The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Value at typical
   * - R1, rsil
     - 1 um by 256 um
     - 1.75 kohm
   * - C1 to C4, C6, C7, cap_cmim
     - six units of 57.7 um square
     - 30 pF
   * - C5, cap_cmim shunt
     - 8 um square
     - 0.1 pF

2. Loop figures
===============

The blocks bench prints the loop at each corner from the fitted K_PD, the
K_VCO of the band found, and R, C and shunt fitted to an AC run of
loop_filter. Its phase margin adds the ctrl load and vtoi's response, both
from an AC run of vtoi in lock with vco_core at the lock voltage. The table
gives the figures of the blocks bench at three corners (model fitted to the
schematic, ``signoff sim signoff/remcdr.toml blocks --corner CORNER -j 1``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - fast_cold
   * - R (kohm)
     - 1.755
     - 2.534
     - 1.299
   * - C (pF)
     - 30.0
     - 33.0
     - 27.0
   * - Shunt of the filter and load on ctrl (pF)
     - 0.115, 0.142
     - 0.125, 0.143
     - 0.106, 0.131
   * - Natural frequency (MHz)
     - 9.23
     - 7.28
     - 13.35
   * - Damping
     - 1.53
     - 1.92
     - 1.47
   * - Error multiplier at 8 MHz
     - 3.52
     - 3.46
     - 5.20
   * - Crossing (MHz)
     - 28.6
     - 27.9
     - 40.5
   * - vtoi lag at the crossing (degrees)
     - 10.1
     - 12.1
     - 13.2
   * - Phase margin, filter alone and whole loop (degrees)
     - 81.9, 69.3
     - 82.9, 67.2
     - 81.5, 66.0
   * - Model multiplier at 0.5 UIpp against the fitted loop (%)
     - -2.0
     - -3.4
     - +2.3
   * - Jitter tolerance at 8 MHz (UIpp)
     - 1.44
     - 1.23
     - 2.39

With the earlier filter (rsil 496 um, 20 pF, 0.25 pF shunt) the same bench
gave 3.22, 2.59 and 4.73 UIpp, with a phase margin of 44, 35 and 38 degrees
once vtoi and the ctrl load are counted (section 5.13 of the design
failures).

3. Ripple on ctrl
=================

``make ctrl-ripple`` drives vtoi with the prop and ref pulses of a locked
detector on PRBS7, with loop_filter, vco_core and 20 fF of wire on ctrl, and
measures the ripple over one PRBS7 period about the drift of ctrl. The phase
that the ripple moves the VCO by is taken at the corner's K_VCO. The table
compares the earlier filter with this one (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier filter (mVpp, ps pp)
     - This filter (mVpp, ps pp)
   * - slow_hot
     - 0.62, 0.033
     - 0.78, 0.037
   * - fast_cold
     - 0.87, 0.105
     - 1.09, 0.102

The ripple stays near 1 mV because vtoi's own response filters the 31 ps
pulses, and its phase is small beside the 0.4 ps rms assumed for the VCO.
