* ------------------------------------------------------------------------
* demux_1to8.spice : CML 1:8 demultiplexer with its /2 chain
* ------------------------------------------------------------------------
* mKrJ carries the bits whose index is J modulo K. q0..q7 change just
* after clk2 falls, so the clk2 rising edge is centred in their bits.
* Bit 8k+j of the stream leaves on qj, q0 the oldest of each eight.

.subckt demux_1to8 din_p din_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p
+ q3_n q4_p q4_n q5_p q5_n q6_p q6_n q7_p q7_n clk2_p clk2_n nbias qbias vcc
+ vss

* ------------------------------------------------------------------------
* Divider chain, 16 to 8 to 4 to 2 GHz
* ------------------------------------------------------------------------
* Tails scale with the clock of each rank and every load widens with its
* tail, so the swing is the same in every rank.
* Each /2 toggles on the falling edge of its clock, so the next stage
* samples half a period after the data it receives has changed. din
* changes just after ck rises (pd_core slave), so the first /2 also
* uses the falling edge.
xdm1      div8_n div8_p           ck_p ck_n         div8m_p div8m_n       nbias vcc vss  cml_latch
xds1      div8m_p div8m_n         ck_n ck_p         div8_p div8_n         nbias vcc vss  cml_latch
xsh1      div8_p div8_n           ck8_p ck8_n                             qbias vcc vss  cml_shift
xdm2      div4_n div4_p           ck8_p ck8_n       div4m_p div4m_n       nbias vcc vss  cml_latch  units=2
xds2      div4m_p div4m_n         ck8_n ck8_p       div4_p div4_n         nbias vcc vss  cml_latch  units=2
xsh2      div4_p div4_n           ck4_p ck4_n                             qbias vcc vss  cml_shift
xdm3      clk2_p clk2_n           ck4_p ck4_n       div2m_p div2m_n       nbias vcc vss  cml_latch  units=1
xds3      div2m_p div2m_n         ck4_n ck4_p       clk2_n clk2_p         nbias vcc vss  cml_latch  units=1
xsh3      clk2_n clk2_p           ck2_p ck2_n                             qbias vcc vss  cml_shift

* A static divider can rest at its balanced operating point, so every
* latch of each /2 starts from a set state in transient, the master as the
* inverse of its slave. The levels follow vcc, so they hold at every corner.
.ic v(div8_p)={vcc-0.02}  v(div8_n)={vcc-0.28}  v(div8m_p)={vcc-0.28}  v(div8m_n)={vcc-0.02}
.ic v(div4_p)={vcc-0.02}  v(div4_n)={vcc-0.28}  v(div4m_p)={vcc-0.28}  v(div4m_n)={vcc-0.02}
.ic v(clk2_n)={vcc-0.02}  v(clk2_p)={vcc-0.28}  v(div2m_p)={vcc-0.28}  v(div2m_n)={vcc-0.02}

* ------------------------------------------------------------------------
* Stage 1, 16 Gb/s to 2 x 8 Gb/s on ck8
* ------------------------------------------------------------------------
* din to m2r0 (older) and m2r1 (newer)
xm2r1a    din_p din_n             ck8_n ck8_p       m2r1a_p m2r1a_n       nbias vcc vss  cml_latch  units=2
xm2r1b    m2r1a_p m2r1a_n         ck8_p ck8_n       m2r1_p m2r1_n         nbias vcc vss  cml_latch  units=2
xm2r0a    din_p din_n             ck8_p ck8_n       m2r0a_p m2r0a_n       nbias vcc vss  cml_latch  units=2
xm2r0b    m2r0a_p m2r0a_n         ck8_n ck8_p       m2r0b_p m2r0b_n       nbias vcc vss  cml_latch  units=2
xm2r0c    m2r0b_p m2r0b_n         ck8_p ck8_n       m2r0_p m2r0_n         nbias vcc vss  cml_latch  units=2

* ------------------------------------------------------------------------
* Stage 2, 8 Gb/s to 4 Gb/s on ck4
* ------------------------------------------------------------------------
* m2r0 to m4r0 (older) and m4r2 (newer)
xm4r2a    m2r0_p m2r0_n           ck4_n ck4_p       m4r2a_p m4r2a_n       nbias vcc vss  cml_latch  units=1
xm4r2b    m4r2a_p m4r2a_n         ck4_p ck4_n       m4r2_p m4r2_n         nbias vcc vss  cml_latch  units=1
xm4r0a    m2r0_p m2r0_n           ck4_p ck4_n       m4r0a_p m4r0a_n       nbias vcc vss  cml_latch  units=1
xm4r0b    m4r0a_p m4r0a_n         ck4_n ck4_p       m4r0b_p m4r0b_n       nbias vcc vss  cml_latch  units=1
xm4r0c    m4r0b_p m4r0b_n         ck4_p ck4_n       m4r0_p m4r0_n         nbias vcc vss  cml_latch  units=1
* m2r1 to m4r1 (older) and m4r3 (newer)
xm4r3a    m2r1_p m2r1_n           ck4_n ck4_p       m4r3a_p m4r3a_n       nbias vcc vss  cml_latch  units=1
xm4r3b    m4r3a_p m4r3a_n         ck4_p ck4_n       m4r3_p m4r3_n         nbias vcc vss  cml_latch  units=1
xm4r1a    m2r1_p m2r1_n           ck4_p ck4_n       m4r1a_p m4r1a_n       nbias vcc vss  cml_latch  units=1
xm4r1b    m4r1a_p m4r1a_n         ck4_n ck4_p       m4r1b_p m4r1b_n       nbias vcc vss  cml_latch  units=1
xm4r1c    m4r1b_p m4r1b_n         ck4_p ck4_n       m4r1_p m4r1_n         nbias vcc vss  cml_latch  units=1

* ------------------------------------------------------------------------
* Stage 3, 4 Gb/s to 2 Gb/s on ck2
* ------------------------------------------------------------------------
* m4r0 to q0 (older) and q4 (newer)
xq4a      m4r0_p m4r0_n           ck2_n ck2_p       q4a_p q4a_n           nbias vcc vss  cml_latch  units=1
xq4b      q4a_p q4a_n             ck2_p ck2_n       q4_p q4_n             nbias vcc vss  cml_latch  units=1
xq0a      m4r0_p m4r0_n           ck2_p ck2_n       q0a_p q0a_n           nbias vcc vss  cml_latch  units=1
xq0b      q0a_p q0a_n             ck2_n ck2_p       q0b_p q0b_n           nbias vcc vss  cml_latch  units=1
xq0c      q0b_p q0b_n             ck2_p ck2_n       q0_p q0_n             nbias vcc vss  cml_latch  units=1
* m4r1 to q1 (older) and q5 (newer)
xq5a      m4r1_p m4r1_n           ck2_n ck2_p       q5a_p q5a_n           nbias vcc vss  cml_latch  units=1
xq5b      q5a_p q5a_n             ck2_p ck2_n       q5_p q5_n             nbias vcc vss  cml_latch  units=1
xq1a      m4r1_p m4r1_n           ck2_p ck2_n       q1a_p q1a_n           nbias vcc vss  cml_latch  units=1
xq1b      q1a_p q1a_n             ck2_n ck2_p       q1b_p q1b_n           nbias vcc vss  cml_latch  units=1
xq1c      q1b_p q1b_n             ck2_p ck2_n       q1_p q1_n             nbias vcc vss  cml_latch  units=1
* m4r2 to q2 (older) and q6 (newer)
xq6a      m4r2_p m4r2_n           ck2_n ck2_p       q6a_p q6a_n           nbias vcc vss  cml_latch  units=1
xq6b      q6a_p q6a_n             ck2_p ck2_n       q6_p q6_n             nbias vcc vss  cml_latch  units=1
xq2a      m4r2_p m4r2_n           ck2_p ck2_n       q2a_p q2a_n           nbias vcc vss  cml_latch  units=1
xq2b      q2a_p q2a_n             ck2_n ck2_p       q2b_p q2b_n           nbias vcc vss  cml_latch  units=1
xq2c      q2b_p q2b_n             ck2_p ck2_n       q2_p q2_n             nbias vcc vss  cml_latch  units=1
* m4r3 to q3 (older) and q7 (newer)
xq7a      m4r3_p m4r3_n           ck2_n ck2_p       q7a_p q7a_n           nbias vcc vss  cml_latch  units=1
xq7b      q7a_p q7a_n             ck2_p ck2_n       q7_p q7_n             nbias vcc vss  cml_latch  units=1
xq3a      m4r3_p m4r3_n           ck2_p ck2_n       q3a_p q3a_n           nbias vcc vss  cml_latch  units=1
xq3b      q3a_p q3a_n             ck2_n ck2_p       q3b_p q3b_n           nbias vcc vss  cml_latch  units=1
xq3c      q3b_p q3b_n             ck2_p ck2_n       q3_p q3_n             nbias vcc vss  cml_latch  units=1


* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------
xw_din_p      din_p     vss  cparasitic C=4f
xw_din_n      din_n     vss  cparasitic C=4f
xw_ck_p       ck_p      vss  cparasitic C=4f
xw_ck_n       ck_n      vss  cparasitic C=4f
xw_div8_p     div8_p    vss  cparasitic C=3f
xw_div8_n     div8_n    vss  cparasitic C=3f
xw_div4_p     div4_p    vss  cparasitic C=3f
xw_div4_n     div4_n    vss  cparasitic C=3f
xw_clk2_p     clk2_p    vss  cparasitic C=6f
xw_clk2_n     clk2_n    vss  cparasitic C=6f
xw_ck8_p      ck8_p     vss  cparasitic C=6f
xw_ck8_n      ck8_n     vss  cparasitic C=6f
xw_ck4_p      ck4_p     vss  cparasitic C=10f
xw_ck4_n      ck4_n     vss  cparasitic C=10f
xw_ck2_p      ck2_p     vss  cparasitic C=20f
xw_ck2_n      ck2_n     vss  cparasitic C=20f
xw_m2r0_p     m2r0_p    vss  cparasitic C=4f
xw_m2r0_n     m2r0_n    vss  cparasitic C=4f
xw_m2r1_p     m2r1_p    vss  cparasitic C=4f
xw_m2r1_n     m2r1_n    vss  cparasitic C=4f
xw_m4r0_p     m4r0_p    vss  cparasitic C=6f
xw_m4r0_n     m4r0_n    vss  cparasitic C=6f
xw_m4r1_p     m4r1_p    vss  cparasitic C=6f
xw_m4r1_n     m4r1_n    vss  cparasitic C=6f
xw_m4r2_p     m4r2_p    vss  cparasitic C=6f
xw_m4r2_n     m4r2_n    vss  cparasitic C=6f
xw_m4r3_p     m4r3_p    vss  cparasitic C=6f
xw_m4r3_n     m4r3_n    vss  cparasitic C=6f
xw_q0_p       q0_p      vss  cparasitic C=8f
xw_q0_n       q0_n      vss  cparasitic C=8f
xw_q1_p       q1_p      vss  cparasitic C=8f
xw_q1_n       q1_n      vss  cparasitic C=8f
xw_q2_p       q2_p      vss  cparasitic C=8f
xw_q2_n       q2_n      vss  cparasitic C=8f
xw_q3_p       q3_p      vss  cparasitic C=8f
xw_q3_n       q3_n      vss  cparasitic C=8f
xw_q4_p       q4_p      vss  cparasitic C=8f
xw_q4_n       q4_n      vss  cparasitic C=8f
xw_q5_p       q5_p      vss  cparasitic C=8f
xw_q5_n       q5_n      vss  cparasitic C=8f
xw_q6_p       q6_p      vss  cparasitic C=8f
xw_q6_n       q6_n      vss  cparasitic C=8f
xw_q7_p       q7_p      vss  cparasitic C=8f
xw_q7_n       q7_n      vss  cparasitic C=8f

.ends demux_1to8
