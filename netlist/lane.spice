* ------------------------------------------------------------------------
* lane.spice : remcdr receiver lane, pad to deserialiser
* ------------------------------------------------------------------------
.subckt lane pad_p pad_n ckin_p ckin_n boost0 boost1 boost2 en pd_en acq_up acq_dn
+ d0 d1 d2 d3 d4 d5 d6 d7 ck2g
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_data8 rx_data9 rx_data10 rx_data11 rx_data12 rx_data13 rx_data14 rx_data15
+ rx_data16 rx_data17 rx_data18 rx_data19 rx_data20 rx_data21 rx_data22 rx_data23
+ rx_data24 rx_data25 rx_data26 rx_data27 rx_data28 rx_data29 rx_data30 rx_data31
+ rx_data32 rx_data33 rx_data34 rx_data35 rx_data36 rx_data37 rx_data38 rx_data39
+ rx_data40 rx_data41 rx_data42 rx_data43 rx_data44 rx_data45 rx_data46 rx_data47
+ rx_data48 rx_data49 rx_data50 rx_data51 rx_data52 rx_data53 rx_data54 rx_data55
+ rx_data56 rx_data57 rx_data58 rx_data59 rx_data60 rx_data61 rx_data62 rx_data63
+ rx_clk div_clk ctrl vcc vdd vdd_deser vss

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
* Deserialiser on its own supply
* ------------------------------------------------------------------------
xdeser     d0 d1 d2 d3 d4 d5 d6 d7 ck2g
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_data8 rx_data9 rx_data10 rx_data11 rx_data12 rx_data13 rx_data14 rx_data15
+ rx_data16 rx_data17 rx_data18 rx_data19 rx_data20 rx_data21 rx_data22 rx_data23
+ rx_data24 rx_data25 rx_data26 rx_data27 rx_data28 rx_data29 rx_data30 rx_data31
+ rx_data32 rx_data33 rx_data34 rx_data35 rx_data36 rx_data37 rx_data38 rx_data39
+ rx_data40 rx_data41 rx_data42 rx_data43 rx_data44 rx_data45 rx_data46 rx_data47
+ rx_data48 rx_data49 rx_data50 rx_data51 rx_data52 rx_data53 rx_data54 rx_data55
+ rx_data56 rx_data57 rx_data58 rx_data59 rx_data60 rx_data61 rx_data62 rx_data63
+ rx_clk div_clk vdd_deser vss                                           deser_1to8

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
