.. ---------------------------------------------------------------------------
.. design_review.rst : findings of the plan's design reviews
.. ---------------------------------------------------------------------------

=====================
remcdr design review
=====================

1. Findings
===========

The plan was reviewed by readers who had only the specification and the plan.
Each finding below was shown with a worked case. The table gives the case, its
severity, the fix carried into the design, and the test or run that covers it.
A finding whose part is not built yet names that part, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lane clock had no tie to the data's arrival at pd_core, whose delay
       moves by about 0.32 UI between boost codes.
     - serious
     - A pre-run from pad to lim_buf, loaded by pd_core, gives the mean data
       crossing, and the bench clock is placed in the core bench's lock
       relation to it.
     - ``bench/lane.py`` pre-run, ``tests/test_lockpoint.py`` (crossing of a
       signal of known delay), printed prop - ref in every lane run.
   * - R2
     - Extra load on Q counts twice in the static phase offset (about 5.4 ps).
     - serious
     - q_buf feeds the demultiplexer, and dummies give Q, Qhalf and the
       delay_rep output identical loads.
     - Core bench with the demultiplexer input as load. A typical core run
       without the three Qhalf dummies moved the lock by only 0.8 ps, so
       that fault can't fail the 5 ps row and another slip must be planted
       (pending).
   * - R3
     - Divider outputs at the data level drove lower-level clock inputs, so
       the /2 chain saturated.
     - serious
     - Every clock made in the demultiplexer passes through cml_shift, and
       each /2 starts from an initial condition.
     - ``check/dc_levels.py`` on demux_1to8 at slow_cold and fast_cold, and
       the lane's PRBS rows.
   * - R4
     - The jitter tolerance budget left out the static phase offset.
     - serious
     - R = 3.3 kohm, offset target 2 ps, eye target 0.53 UI, budget written
       as (eye - RJ - 2 x offset) x multiplier.
     - The model and its jitter sweep are not built yet (pending).
   * - R5
     - The AC-coupled bench held its start-up level for the whole run.
     - serious
     - The driver sits at its differential midpoint through the operating
       point and steps into the pattern at t = 0.
     - ``bench/lane.py`` prints rx_pad_mean_mv, and
       ``tests/test_lane.py`` holds the driver's midpoint start.
   * - R6
     - Thin-oxide tails, follower sinks and switches sat at VCC - VBE, above
       the sg13_lv rating.
     - serious
     - sg13_lv tails only in two-level stacks, npn13G2 sources with rppd
       degeneration elsewhere, VTT from an rppd divider, bias always on.
     - ``check/dc_levels.py`` at slow_cold and fast_cold with en high and
       low, in CI.
   * - R7
     - A per-branch alignment of the 2 Gb/s outputs hides swapped branches.
     - serious
     - One latency for the whole stream, and no branch rotation (see S2).
     - ``tests/test_measure.py``: swapped outputs, one flipped bit, a
       missing output.
   * - R8
     - A boost search scored by error count alone picks a code with a 59 mV
       eye.
     - serious
     - The search takes the middle of the run of error-free codes, rounding
       toward more boost.
     - The logic is not built yet (pending). The lane picks its code from
       the CTLE's AC runs until then.
   * - R9
     - CTLE stage 1 was overdriven by the long channel's low-frequency swing.
     - moderate
     - An un-bypassed R0 in stage 1 for 1 dB compression at 0.4 V or more.
     - Stage 1 DC sweep in the front-end runs. The model's agreement rows
       are pending with the model.
   * - R10
     - Locked was asserted with no input.
     - moderate
     - Lock and loss of lock also need rx_data transitions, and loss of lock
       restarts the band search.
     - Logic bench cases, not built yet (pending).
   * - R11
     - The DC current into ctrl had no budget.
     - moderate
     - MOS-gate tuning input, vtoi at high impedance when disabled, at most
       50 nA with pd_en low and 0.36 uA locked.
     - vtoi leakage runs at slow_hot and fast_cold. The model's use of the
       current is pending with the model.
   * - R12
     - The VCO top band reaches about 25 GHz at fast_cold, too fast for the
       count path.
     - moderate
     - Band plan over a spread of 1.5, count on div_clk (VCO/128), rx domain
       held in reset until pd_en.
     - vco_core, the vco and deser benches and the logic are not built yet
       (pending).
   * - R13
     - Faults on lane rows would double the CI time.
     - moderate
     - Faults are aimed at the core, vco, blocks and logic rows.
     - The faults are not built yet (pending). CI wall time is recorded in
       the README.
   * - S1
     - Nothing set ctrl before the band search, so a band could be chosen at
       a ctrl from which 16 GHz can't be reached.
     - serious
     - The band search must hold ctrl at mid-range and take the band nearest
       16 GHz, and the model's lock cases must start from both ctrl
       extremes.
     - The logic and the model are not built yet, so the rule stands in
       their pending rows.
   * - S2
     - The bit order of rx_data was undefined, and the lane check's free
       branch rotation hid a scrambled word.
     - serious
     - rx_data[8k+j] is branch j, slot k, oldest bit first. The lane check
       allows one latency and no rotation.
     - ``tests/test_measure.py`` (rotation case), the lane bench. Replaying
       deserialiser words into the logic bench is pending with the logic.
   * - S3
     - rx_data could race rx_clk into the logic while the flow reports
       positive hold slack.
     - serious
     - rx_data is launched on the falling edge of rx_clk, and the flow's
       input delays must come from deserialiser runs at the slow and fast
       corners.
     - The deserialiser launches on the falling edge. The flow and the deser
       bench are not built yet (pending).

2. Checked and sound
====================

The two-level stacks at slow_cold, the sxor with followers on its lower level
only, HBT collector-emitter voltages, the VCO band switches, the loop ripple,
the power budget, the rx rates and the lock sequence were worked through in
the review and found to close. Only the stacks are checked by a run so far
(``check/dc_levels.py``).
