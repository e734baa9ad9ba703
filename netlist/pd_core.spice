* ------------------------------------------------------------------------
* pd_core.spice : retiming flop and Hogge detector core
* ------------------------------------------------------------------------

.subckt pd_core data_p data_n ck_p ck_n q_p q_n prop_p prop_n ref_p ref_n
+ nbias qbias vcc vss

* ------------------------------------------------------------------------
* Retiming flop and half-period latch
* ------------------------------------------------------------------------
xmaster   data_p  data_n  ck_n ck_p  mid_p   mid_n   nbias vcc vss  cml_latch
xslave    mid_p   mid_n   ck_p ck_n  q_p     q_n     nbias vcc vss  cml_latch
xhalf     q_p     q_n     ck_n ck_p  half_p  half_n  nbias vcc vss  cml_latch

* delayed data
xdelay    data_p  data_n  ddel_p ddel_n  nbias qbias vcc vss  delay_rep

* ------------------------------------------------------------------------
* Detector XORs
* ------------------------------------------------------------------------
xprop     ddel_p  ddel_n  q_p     q_n     prop_p  prop_n  nbias qbias vcc vss  sxor
xref      q_p     q_n     half_p  half_n  ref_p   ref_n   nbias qbias vcc vss  sxor

* ------------------------------------------------------------------------
* Dummy loads
* ------------------------------------------------------------------------
* Q, Qhalf and the delayed data each drive two sxor inputs, one cml_latch
* input and one q_buf input, real or dummy, because an unmatched load on Q
* counts twice in the static phase offset. The spare sxor inputs are held
* balanced at vcc, so the driven input sees the average loading of a
* toggling XOR. Each dummy latch holds while its driver switches, as the
* half-period latch does on Q, so both take ck_p ck_n.
xhalf_xor     half_p  half_n  vcc vcc  dumx1_p dumx1_n  nbias qbias vcc vss  sxor
xhalf_latch   half_p  half_n  ck_p ck_n  duml1_p duml1_n  nbias vcc vss  cml_latch
xhalf_buf     half_p  half_n  dumb1_p dumb1_n  qbias vcc vss  q_buf

xddel_xor     ddel_p  ddel_n  vcc vcc  dumx2_p dumx2_n  nbias qbias vcc vss  sxor
xddel_latch   ddel_p  ddel_n  ck_p ck_n  duml2_p duml2_n  nbias vcc vss  cml_latch
xddel_buf     ddel_p  ddel_n  dumb2_p dumb2_n  qbias vcc vss  q_buf

.ends pd_core
