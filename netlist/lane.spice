* ------------------------------------------------------------------------
* lane.spice : remcdr receiver lane, pad to converters
* ------------------------------------------------------------------------
.subckt lane pad_p pad_n ckin_p ckin_n boost0 boost1 boost2 en pd_en acq_up acq_dn
+ d0 d1 d2 d3 d4 d5 d6 d7 ck2g ctrl vcc vdd vss

* ------------------------------------------------------------------------
* Bias and front end
* ------------------------------------------------------------------------
xbias      en nbias qbias vcc vdd vss                                     bias
xfront     pad_p pad_n data_p data_n ctle_p ctle_n boost0 boost1 boost2
+          qbias vcc vdd vss                                              rx_frontend

* ------------------------------------------------------------------------
* Clock buffer, detector core and loop
* ------------------------------------------------------------------------
xclk       ckin_p ckin_n ck_p ck_n ckd_p ckd_n qbias vcc vss              clk_buf
xcore      data_p data_n ck_p ck_n q_p q_n prop_p prop_n ref_p ref_n
+          nbias qbias vcc vss                                            pd_core
xqbuf      q_p q_n qd_p qd_n qbias vcc vss                                q_buf
xvtoi      prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias
+          vcc vdd vss                                                    vtoi
xfilter    ctrl vss                                                       loop_filter

* ------------------------------------------------------------------------
* Demultiplexer and converters
* ------------------------------------------------------------------------
xdemux     qd_p qd_n ckd_p ckd_n
+          c0_p c0_n c1_p c1_n c2_p c2_n c3_p c3_n c4_p c4_n c5_p c5_n c6_p c6_n c7_p c7_n
+          c2g_p c2g_n nbias qbias vcc vss                                demux_1to8
xconv0     c0_p c0_n d0 qbias vcc vdd vss                                 cml2cmos
xconv1     c1_p c1_n d1 qbias vcc vdd vss                                 cml2cmos
xconv2     c2_p c2_n d2 qbias vcc vdd vss                                 cml2cmos
xconv3     c3_p c3_n d3 qbias vcc vdd vss                                 cml2cmos
xconv4     c4_p c4_n d4 qbias vcc vdd vss                                 cml2cmos
xconv5     c5_p c5_n d5 qbias vcc vdd vss                                 cml2cmos
xconv6     c6_p c6_n d6 qbias vcc vdd vss                                 cml2cmos
xconv7     c7_p c7_n d7 qbias vcc vdd vss                                 cml2cmos
xconvck    c2g_p c2g_n ck2g qbias vcc vdd vss                             cml2cmos

* ------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------
xw1p       data_p vss  cparasitic C=8f                                    $ lim_buf to pd_core
xw1n       data_n vss  cparasitic C=8f
xw2p       ck_p   vss  cparasitic C=10f                                   $ clock spine to pd_core
xw2n       ck_n   vss  cparasitic C=10f
xw3p       ckd_p  vss  cparasitic C=15f                                   $ clock spine to demux
xw3n       ckd_n  vss  cparasitic C=15f
xw4p       qd_p   vss  cparasitic C=10f                                   $ q_buf to demux
xw4n       qd_n   vss  cparasitic C=10f
.ends lane

* ------------------------------------------------------------------------
* Deserialiser input stage
* ------------------------------------------------------------------------
* The first rank and the first clock inverters of deser_1to8 load the
* converters. xckb2 stays as the load of ckb1, xcd1 is the first stage of
* the divider branch, and the rest of the ckb tree and ranks 1 to 8 are
* left to the deser bench.
.subckt deser_input d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd vss

xckf1       ck2g      ckf1      vdd vss  deser_inv  m=2
xckf2       ckf1      ckf       vdd vss  deser_inv  m=6
xckb1       ckf       ckb1      vdd vss  deser_inv  m=6
xckb2       ckb1      ckb2      vdd vss  deser_inv  m=16
xcd1        ck2g      cd1       vdd vss  deser_inv  m=1

xs0_0       d0        ckf     s0_0        vdd vss  tspc_dff
xs1_0       d1        ckf     s1_0        vdd vss  tspc_dff
xs2_0       d2        ckf     s2_0        vdd vss  tspc_dff
xs3_0       d3        ckf     s3_0        vdd vss  tspc_dff
xs4_0       d4        ckf     s4_0        vdd vss  tspc_dff
xs5_0       d5        ckf     s5_0        vdd vss  tspc_dff
xs6_0       d6        ckf     s6_0        vdd vss  tspc_dff
xs7_0       d7        ckf     s7_0        vdd vss  tspc_dff

xw_ckf      ckf       vss  cparasitic C=10f
xw_ckb2     ckb2      vss  cparasitic C=10f
.ends deser_input
