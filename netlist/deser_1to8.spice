* ------------------------------------------------------------------------
* deser_1to8.spice : eight TSPC 1:8 deserialisers, /8 and /16
* ------------------------------------------------------------------------
* rx_data(8k+j) holds branch j, slot k, with slot 0 the oldest bit.

.subckt deser_1to8 d0 d1 d2 d3 d4 d5 d6 d7 ck2g rx_data0 rx_data1 rx_data2
+ rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_data8 rx_data9 rx_data10
+ rx_data11 rx_data12 rx_data13 rx_data14 rx_data15 rx_data16 rx_data17
+ rx_data18 rx_data19 rx_data20 rx_data21 rx_data22 rx_data23 rx_data24
+ rx_data25 rx_data26 rx_data27 rx_data28 rx_data29 rx_data30 rx_data31
+ rx_data32 rx_data33 rx_data34 rx_data35 rx_data36 rx_data37 rx_data38
+ rx_data39 rx_data40 rx_data41 rx_data42 rx_data43 rx_data44 rx_data45
+ rx_data46 rx_data47 rx_data48 rx_data49 rx_data50 rx_data51 rx_data52
+ rx_data53 rx_data54 rx_data55 rx_data56 rx_data57 rx_data58 rx_data59
+ rx_data60 rx_data61 rx_data62 rx_data63 rx_clk div_clk vdd vss

* ------------------------------------------------------------------------
* 2 GHz clocks
* ------------------------------------------------------------------------
* ckf clocks only the first rank, so it samples close to the centre of
* the incoming bits. ckb is ckf inverted through the heavy tree, which
* puts the rank 1 sample half a period plus the tree delay after rank 0
* and so tracks the rank 0 clock-to-Q at every corner.
* Each stage is m unit inverters, whose separate drains load the tree
* more than fingered devices would. ckf and ckb1 are six units wide,
* because at four and three the ck2g high phase died out before ckb at
* slow_cold.
xckf1       ck2g      ckf1      vdd vss  deser_inv  m=2
xckf2       ckf1      ckf       vdd vss  deser_inv  m=6
xckb1       ckf       ckb1      vdd vss  deser_inv  m=6
xckb2       ckb1      ckb2      vdd vss  deser_inv  m=16
xckb3       ckb2      ckb       vdd vss  deser_inv  m=50

* ------------------------------------------------------------------------
* Shift registers at 2 GHz, s<j>_0 the newest bit
* ------------------------------------------------------------------------
xs0_0       d0        ckf     s0_0        vdd vss  tspc_dff
xs0_1       s0_0      ckb     s0_1        vdd vss  tspc_dff
xs0_2       s0_1      ckb     s0_2        vdd vss  tspc_dff
xs0_3       s0_2      ckb     s0_3        vdd vss  tspc_dff
xs0_4       s0_3      ckb     s0_4        vdd vss  tspc_dff
xs0_5       s0_4      ckb     s0_5        vdd vss  tspc_dff
xs0_6       s0_5      ckb     s0_6        vdd vss  tspc_dff
xs0_7       s0_6      ckb     s0_7        vdd vss  tspc_dff
xs0_8       s0_7      ckb     s0_8        vdd vss  tspc_dff
xs1_0       d1        ckf     s1_0        vdd vss  tspc_dff
xs1_1       s1_0      ckb     s1_1        vdd vss  tspc_dff
xs1_2       s1_1      ckb     s1_2        vdd vss  tspc_dff
xs1_3       s1_2      ckb     s1_3        vdd vss  tspc_dff
xs1_4       s1_3      ckb     s1_4        vdd vss  tspc_dff
xs1_5       s1_4      ckb     s1_5        vdd vss  tspc_dff
xs1_6       s1_5      ckb     s1_6        vdd vss  tspc_dff
xs1_7       s1_6      ckb     s1_7        vdd vss  tspc_dff
xs1_8       s1_7      ckb     s1_8        vdd vss  tspc_dff
xs2_0       d2        ckf     s2_0        vdd vss  tspc_dff
xs2_1       s2_0      ckb     s2_1        vdd vss  tspc_dff
xs2_2       s2_1      ckb     s2_2        vdd vss  tspc_dff
xs2_3       s2_2      ckb     s2_3        vdd vss  tspc_dff
xs2_4       s2_3      ckb     s2_4        vdd vss  tspc_dff
xs2_5       s2_4      ckb     s2_5        vdd vss  tspc_dff
xs2_6       s2_5      ckb     s2_6        vdd vss  tspc_dff
xs2_7       s2_6      ckb     s2_7        vdd vss  tspc_dff
xs2_8       s2_7      ckb     s2_8        vdd vss  tspc_dff
xs3_0       d3        ckf     s3_0        vdd vss  tspc_dff
xs3_1       s3_0      ckb     s3_1        vdd vss  tspc_dff
xs3_2       s3_1      ckb     s3_2        vdd vss  tspc_dff
xs3_3       s3_2      ckb     s3_3        vdd vss  tspc_dff
xs3_4       s3_3      ckb     s3_4        vdd vss  tspc_dff
xs3_5       s3_4      ckb     s3_5        vdd vss  tspc_dff
xs3_6       s3_5      ckb     s3_6        vdd vss  tspc_dff
xs3_7       s3_6      ckb     s3_7        vdd vss  tspc_dff
xs3_8       s3_7      ckb     s3_8        vdd vss  tspc_dff
xs4_0       d4        ckf     s4_0        vdd vss  tspc_dff
xs4_1       s4_0      ckb     s4_1        vdd vss  tspc_dff
xs4_2       s4_1      ckb     s4_2        vdd vss  tspc_dff
xs4_3       s4_2      ckb     s4_3        vdd vss  tspc_dff
xs4_4       s4_3      ckb     s4_4        vdd vss  tspc_dff
xs4_5       s4_4      ckb     s4_5        vdd vss  tspc_dff
xs4_6       s4_5      ckb     s4_6        vdd vss  tspc_dff
xs4_7       s4_6      ckb     s4_7        vdd vss  tspc_dff
xs4_8       s4_7      ckb     s4_8        vdd vss  tspc_dff
xs5_0       d5        ckf     s5_0        vdd vss  tspc_dff
xs5_1       s5_0      ckb     s5_1        vdd vss  tspc_dff
xs5_2       s5_1      ckb     s5_2        vdd vss  tspc_dff
xs5_3       s5_2      ckb     s5_3        vdd vss  tspc_dff
xs5_4       s5_3      ckb     s5_4        vdd vss  tspc_dff
xs5_5       s5_4      ckb     s5_5        vdd vss  tspc_dff
xs5_6       s5_5      ckb     s5_6        vdd vss  tspc_dff
xs5_7       s5_6      ckb     s5_7        vdd vss  tspc_dff
xs5_8       s5_7      ckb     s5_8        vdd vss  tspc_dff
xs6_0       d6        ckf     s6_0        vdd vss  tspc_dff
xs6_1       s6_0      ckb     s6_1        vdd vss  tspc_dff
xs6_2       s6_1      ckb     s6_2        vdd vss  tspc_dff
xs6_3       s6_2      ckb     s6_3        vdd vss  tspc_dff
xs6_4       s6_3      ckb     s6_4        vdd vss  tspc_dff
xs6_5       s6_4      ckb     s6_5        vdd vss  tspc_dff
xs6_6       s6_5      ckb     s6_6        vdd vss  tspc_dff
xs6_7       s6_6      ckb     s6_7        vdd vss  tspc_dff
xs6_8       s6_7      ckb     s6_8        vdd vss  tspc_dff
xs7_0       d7        ckf     s7_0        vdd vss  tspc_dff
xs7_1       s7_0      ckb     s7_1        vdd vss  tspc_dff
xs7_2       s7_1      ckb     s7_2        vdd vss  tspc_dff
xs7_3       s7_2      ckb     s7_3        vdd vss  tspc_dff
xs7_4       s7_3      ckb     s7_4        vdd vss  tspc_dff
xs7_5       s7_4      ckb     s7_5        vdd vss  tspc_dff
xs7_6       s7_5      ckb     s7_6        vdd vss  tspc_dff
xs7_7       s7_6      ckb     s7_7        vdd vss  tspc_dff
xs7_8       s7_7      ckb     s7_8        vdd vss  tspc_dff

* ------------------------------------------------------------------------
* Word and count dividers, ripple /2 stages
* ------------------------------------------------------------------------
* The dividers take their own light branch of five inverters straight
* from ck2g, because the heavy ckf and ckb stages lose the clock above
* about 2.5 GHz in slow CMOS, while the count must run at the top band
* over 8 (3.2 GHz). Five stages keep ckd close to ckb in time, so div8
* changes near the middle of the ckb period that xsync samples it in.
xcd1        ck2g      cd1       vdd vss  deser_inv  m=1
xcd2        cd1       cd2       vdd vss  deser_inv  m=1
xcd3        cd2       cd3       vdd vss  deser_inv  m=2
xcd4        cd3       cd4       vdd vss  deser_inv  m=2
xckd        cd4       ckd       vdd vss  deser_inv  m=4
xt1         div2_n    ckd     div2        vdd vss  tspc_dff
xti1        div2      div2_n    vdd vss  deser_inv  m=1
xt2         div4_n    div2    div4        vdd vss  tspc_dff
xti2        div4      div4_n    vdd vss  deser_inv  m=1
xt3         div8_n    div4    div8        vdd vss  tspc_dff
xti3        div8      div8_n    vdd vss  deser_inv  m=1
xt4         div16_n   div8    div16       vdd vss  tspc_dff
xti4        div16     div16_n   vdd vss  deser_inv  m=1

* ------------------------------------------------------------------------
* Parallel capture at 250 MHz
* ------------------------------------------------------------------------
* Ranks 1 to 8 are captured because all of them shift on ckb. div8 is
* taken back onto ckb and the capture clock has a tree like that of
* ckb, so the capture lands about half a period after the registers
* shift at every corner.
xsync       div8      ckb     word        vdd vss  tspc_dff
xcap1       word      cap1      vdd vss  deser_inv  m=2
xcap2       cap1      cap2      vdd vss  deser_inv  m=6
xcap3       cap2      cap3      vdd vss  deser_inv  m=18
xcap4       cap3      cap       vdd vss  deser_inv  m=50
xr0         s0_8      cap     rx_data0    vdd vss  tspc_dff
xr1         s1_8      cap     rx_data1    vdd vss  tspc_dff
xr2         s2_8      cap     rx_data2    vdd vss  tspc_dff
xr3         s3_8      cap     rx_data3    vdd vss  tspc_dff
xr4         s4_8      cap     rx_data4    vdd vss  tspc_dff
xr5         s5_8      cap     rx_data5    vdd vss  tspc_dff
xr6         s6_8      cap     rx_data6    vdd vss  tspc_dff
xr7         s7_8      cap     rx_data7    vdd vss  tspc_dff
xr8         s0_7      cap     rx_data8    vdd vss  tspc_dff
xr9         s1_7      cap     rx_data9    vdd vss  tspc_dff
xr10        s2_7      cap     rx_data10   vdd vss  tspc_dff
xr11        s3_7      cap     rx_data11   vdd vss  tspc_dff
xr12        s4_7      cap     rx_data12   vdd vss  tspc_dff
xr13        s5_7      cap     rx_data13   vdd vss  tspc_dff
xr14        s6_7      cap     rx_data14   vdd vss  tspc_dff
xr15        s7_7      cap     rx_data15   vdd vss  tspc_dff
xr16        s0_6      cap     rx_data16   vdd vss  tspc_dff
xr17        s1_6      cap     rx_data17   vdd vss  tspc_dff
xr18        s2_6      cap     rx_data18   vdd vss  tspc_dff
xr19        s3_6      cap     rx_data19   vdd vss  tspc_dff
xr20        s4_6      cap     rx_data20   vdd vss  tspc_dff
xr21        s5_6      cap     rx_data21   vdd vss  tspc_dff
xr22        s6_6      cap     rx_data22   vdd vss  tspc_dff
xr23        s7_6      cap     rx_data23   vdd vss  tspc_dff
xr24        s0_5      cap     rx_data24   vdd vss  tspc_dff
xr25        s1_5      cap     rx_data25   vdd vss  tspc_dff
xr26        s2_5      cap     rx_data26   vdd vss  tspc_dff
xr27        s3_5      cap     rx_data27   vdd vss  tspc_dff
xr28        s4_5      cap     rx_data28   vdd vss  tspc_dff
xr29        s5_5      cap     rx_data29   vdd vss  tspc_dff
xr30        s6_5      cap     rx_data30   vdd vss  tspc_dff
xr31        s7_5      cap     rx_data31   vdd vss  tspc_dff
xr32        s0_4      cap     rx_data32   vdd vss  tspc_dff
xr33        s1_4      cap     rx_data33   vdd vss  tspc_dff
xr34        s2_4      cap     rx_data34   vdd vss  tspc_dff
xr35        s3_4      cap     rx_data35   vdd vss  tspc_dff
xr36        s4_4      cap     rx_data36   vdd vss  tspc_dff
xr37        s5_4      cap     rx_data37   vdd vss  tspc_dff
xr38        s6_4      cap     rx_data38   vdd vss  tspc_dff
xr39        s7_4      cap     rx_data39   vdd vss  tspc_dff
xr40        s0_3      cap     rx_data40   vdd vss  tspc_dff
xr41        s1_3      cap     rx_data41   vdd vss  tspc_dff
xr42        s2_3      cap     rx_data42   vdd vss  tspc_dff
xr43        s3_3      cap     rx_data43   vdd vss  tspc_dff
xr44        s4_3      cap     rx_data44   vdd vss  tspc_dff
xr45        s5_3      cap     rx_data45   vdd vss  tspc_dff
xr46        s6_3      cap     rx_data46   vdd vss  tspc_dff
xr47        s7_3      cap     rx_data47   vdd vss  tspc_dff
xr48        s0_2      cap     rx_data48   vdd vss  tspc_dff
xr49        s1_2      cap     rx_data49   vdd vss  tspc_dff
xr50        s2_2      cap     rx_data50   vdd vss  tspc_dff
xr51        s3_2      cap     rx_data51   vdd vss  tspc_dff
xr52        s4_2      cap     rx_data52   vdd vss  tspc_dff
xr53        s5_2      cap     rx_data53   vdd vss  tspc_dff
xr54        s6_2      cap     rx_data54   vdd vss  tspc_dff
xr55        s7_2      cap     rx_data55   vdd vss  tspc_dff
xr56        s0_1      cap     rx_data56   vdd vss  tspc_dff
xr57        s1_1      cap     rx_data57   vdd vss  tspc_dff
xr58        s2_1      cap     rx_data58   vdd vss  tspc_dff
xr59        s3_1      cap     rx_data59   vdd vss  tspc_dff
xr60        s4_1      cap     rx_data60   vdd vss  tspc_dff
xr61        s5_1      cap     rx_data61   vdd vss  tspc_dff
xr62        s6_1      cap     rx_data62   vdd vss  tspc_dff
xr63        s7_1      cap     rx_data63   vdd vss  tspc_dff

* ------------------------------------------------------------------------
* Clock outputs
* ------------------------------------------------------------------------
* rx_clk is the inverse of the capture clock, so rx_data changes just
* after rx_clk falls.
xrx1        cap       rx_clk    vdd vss  deser_inv  m=3
xdv1        div16     div16_n   vdd vss  deser_inv  m=1
xdv2        div16_n   div_clk   vdd vss  deser_inv  m=3

* ------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------
xw_ckf       ckf       vss  cparasitic C=10f
xw_ckb       ckb       vss  cparasitic C=60f
xw_ckb2      ckb2      vss  cparasitic C=10f
xw_ckd       ckd       vss  cparasitic C=5f
xw_cap       cap       vss  cparasitic C=60f
xw_cap3      cap3      vss  cparasitic C=10f
xw_rx_clk    rx_clk    vss  cparasitic C=10f
xw_div_clk   div_clk   vss  cparasitic C=10f

.ends deser_1to8
